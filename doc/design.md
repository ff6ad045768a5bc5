# Design notes

Every analog block is a hand-written SPICE subcircuit on the kit's devices (cells/), sized from
gm/ID and delay tables swept by `make tables`. The IP's pins, registers, operating conditions and
results at every corner are in doc/datasheet.md, the design failures in doc/failures.md and the
long runs in doc/long-runs.md.

## Cells

The cells keep the plan's ports with two changes. vco carries the coil's centre tap (`ct`), since
the top-biased core's PMOS source feeds the off-cell coil. pw_pump and pw_core take clk_adc alone,
with no `clkb`: the pump makes both clock phases from it, because a complement from a kit inverter
lagged by 50-85 ps and offset the duty. The detector releases its reset on the reference's
falling edge, creg shorts its reference filter for about 250 ns after `en`, and the
corrector's pump sets its own current and trims its source to its sink through a replica. Its
replica amplifier and its idle follower each have an NMOS and a PMOS input pair, so both hold
from the lowest lock voltage (0.22 V at ff, 1.26 V, 125 C) to the highest (0.55 V at ss, 1.14 V,
125 C), and the fixed part of the source's bias is cut from the sink's own fingers.

## Results of the sign-off run of d17f674

These notes read the sign-off run of d17f674 (`bash .ci/run` on a clean clone with an empty HOME,
50 minutes on 8 cores). doc/datasheet.md holds the tables of the run of 29eac6d, whose figures are
the same but for ripple_dj and search_hold (doc/long-runs.md).

The typical corner settles with a static phase offset of about -20 ps, so lock_typical and
lock_corners stay open after three recorded attempts (doc/failures.md). The mismatch row of the
corrector was met on the schematic (1.32 %) and missed on the drawn block by one value, sample 3
at input duty 25 % (1.64 %). The block redrawn in wider fingers with its ring mended meets it at
1.437 % (sign-off run of 3052358, doc/failures.md). The duty error at fast, 0.56 % on the former schematic, is 0.09-0.10 % on the
extracted block. core_duty at the core bench's two other corners reads 0.51-0.60 % (sf, 1.14 V,
-40 C) and 0.41-0.51 % (fs, 1.14 V, 125 C); the configuration signs off (SIGNOFF PASS pw_core).
The model's pump currents are the DC sweep scaled by the charge a pulse delivers (6-7 % less than
DC at every corner). The jitter is an estimate from .noise and the impulse
sensitivity function at typical. With the tail's gate filter near 170 kHz and the varactor taps
filtered near 70 kHz, the oscillator alone reads -115.06 dBc/Hz at 1 MHz against a -110 dBc/Hz
budget and jitter_fs 484.4 fs (model bench at typical in the sign-off run of 5adaeaa, whose pw_rise
carried a re-arm since taken out; an estimate
from .noise and the ISF; -105.4 dBc/Hz and 562.7 fs before). The stretch rows are printed and gate nothing: the duty error reached 0.81 % at
slow against 0.5 % (0.510 % at typical on the redrawn block, run of 3052358), and the jitter
stretch row (1.2 ps) is met. The project's own rows hold the
design review's fixes at every corner: the detector's wide flag on a leading and a lagging divider,
creg's rejection (14.0-18.3 dB at 20 MHz), dropout (109-113 mV), start-up (73-121 ns) and
load-step droop (16.7-25.1 mV), and no miscount of the dividers when the corrector is enabled
(vddr droops 13.4 / 16.1 / 12.4 mV). vctrl held at vmid with the detector disabled (search_hold)
reads 0.10 / 1.94 / 0.90 mV. Power at slow and fast (8.05 and 10.86 mW) is printed by the same
runs; its row is held at typical.

## The closed-loop run

The whole transistor IP (about a thousand PSP devices) took 86.5 minutes on one core for the 2 us
locking run at typical (`make loop-full`, doc/long-runs.md), so CI uses the two-run form at every
corner. The settling run keeps the transistor reference buffer, detector, pump, filter, bias and
regulator, and replaces the oscillator and dividers by behavioural views fitted at that corner
(model/spice/). It starts from the preset band and vctrl with a 300 ps phase error at the first
compared reference edge, runs 3 us, and gives lock_error_ps over its last 64 reference cycles and
lock_drift_ps, the phase error's move across them. The second run is the whole transistor IP
started in lock with the same 300 ps phase step for ten reference cycles, its oscillator's slow
nodes at the levels the bench read. It gives count_error (cycles counted between divider edges
and, per reference cycle, between gates placed midway between oscillator edges, the worse of the
two), correction_sign and power_mw. The band and the oscillator fit come from transistor runs of
the oscillator made by the same bench at the same corner. The oscillator's varactor gates settle
for about 60 ns after a start, so a 120 ns run reads their settled levels first and every later
oscillator run starts from them.

The bench then runs the C++ model from each run's measured start, with parameters from its own
block runs at that corner (the lock band's fit, the pump's currents against vctrl, the detector's
delays and lock pulse, the dividers' delay and the filter's values from an AC run). model_error_pct
is the worse of the two gaps, as a percentage of the 300 ps step. Against the settling run both
responses are taken relative to their own settled value over the last 64 cycles, so the
transistors' static offset (about -20 ps at typical), which the model does not carry, does not
count. Against the ten-cycle run nothing is removed.

## The model

The model (model/, C++17) is event-driven. Reference, divider and detector edges are events, and
between them vctrl follows the exact solution of the R-C1-C2 filter under the pump's constant
current, while the oscillator's phase integrates the fitted f(band, vctrl). Between a band's
table points f is a cubic whose slope (Kvco) is continuous at the points, taken from the parabola
through each point and its neighbours, so a quadratic table gives its own derivative. The Verilated
controller runs inside it. Its parameters come from block runs that the model bench makes at
the same corner: the 16-band tuning table (one ngspice process a band, each point a fresh 20 ns run
from the settled levels of one 240 ns start run, long enough for the start-up at slow), the pump's
up and down currents against vctrl, the detector's delays, lock pulse, wide-flag thresholds and the
flag's two sampling delays (after ref and after div), the dividers' delays,
creg's start-up, the corrector's settling and the filter. The bench prints the cold start (power-up
to locked and settled, band search included) and the crossover and phase margin of the fitted
linear loop at the cold start's lock point, with the detector's sampling delay, and at both ends of
the control window. The block fits run as parallel one-thread ngspice processes, at most four at
once.

The pump bench computes the same linear loop's crossover at its own lock point (row
loop_crossover). It finds the lock band as the controller does and reads f(vctrl) at the five
window points, which also serve the spur. Beside that it runs the model's pump and filter fits. The
lock voltage is where f(vctrl), taken as straight between the points, reaches 4.0 GHz, and
`copwcl_model crossover` gives the crossover there from the pump, filter and that band's points
alone. The detector's delay moves only the phase, so no margin is printed. The bench reads
1.461 / 1.529 / 1.180 MHz at typical / slow / fast against the model bench's 1.445 / 1.508 /
1.169 in the sign-off run of 3052358 (`signoff sim` runs of the pump bench, model from schematic
block runs). The row lets the pump_half_current fault be caught by a bench of about 10
CPU-minutes a corner instead of the model bench's 20-25.

The jitter estimate is made at typical. The oscillator's impulse sensitivity function comes from
25 small charge kicks in one transient, and its device noise from .noise at 16 points of the cycle.
The pump, the filter resistor, the reference buffer, div's edge to the detector (div4's output
stage and the inv_2 and inv_4 that carry it onto vdda) and creg's noise on the dividers and the
sampling path come from .noise. The model shapes each by the fitted loop and integrates 10 kHz to
50 MHz on the sampling edge.

The detector and the stages that make the sampling edge are in as edges. Each stage is simulated
twice: switching, for its 10-50 % time, and held at mid-swing with its input settled, for the
pulling devices' current and their noise current from .noise. The variances of the stages that an
edge passes are added.

- Detector: the up and dn paths from the kit flip-flop's clock input to the pump gate, eight
  stages each. Both edges of a reference period enter as reference phase at the detector.
- Sampling path: cml2cmos, both tspc_div2, pw_fall and pw_ctrl in pw_core, and clkbuf (16 stages
  from the divider's crossing to clk_adc falling). Their noise enters directly on the sampling
  edge, white up to 250 MHz.
- cml_div2: its output is differential, so its edge is the output noise voltage at the crossing
  (.noise with the clock held at its crossing) over the differential slope from the switching run.
  Both latches then sit at their balance point, which only stands in for the slave's state as its
  output crosses.

The figures below are an estimate from simulated sensitivities and device noise (model bench at
typical in the sign-off run of d17f674, schematic but for pw_core, which is extracted).

| source | edge (fs rms) | jitter, 10 kHz-50 MHz (fs) |
|---|---|---|
| oscillator | | 340 |
| pump | | 299 |
| filter resistor | | 181 |
| creg on the dividers (shared) | | 208 |
| creg on the sampling path | | 225 |
| reference buffer | 30 | 7 |
| div4 output stage | 119 | 26 |
| detector, per edge and path | 255 | 80 |
| cml_div2 | 68 | 30 |
| cml2cmos | 163 | 73 |
| tspc_div2, both | 148 | 66 |
| pw_core, falling-edge path (extracted) | 140 | 62 |
| clkbuf | 59 | 26 |
| every source | | 595 |

Still out of the estimate:
- the detector's reset path, which ends the up and dn pulses together;
- refbuf's first stage and div4's flip-flops, of which only the output stages are in;
- the dividers before tap on div's edges: they also clock div4, but only their share on the
  sampling edge is entered.

## The pulsewidth core's layout

pw_core is the IP's one drawn block: pw_fall, pw_delay, pw_rise, pw_ctrl and pw_pump, 112 devices
(five of them MIM capacitors) in 103.9 x 149.4 um (15,523 um2). `make layout` runs layout/pw_core.py, which
takes the kit's own PCells (nmos, pmos, rppd, rhigh, cmim) from KLayout's python and places and
wires them with gdstk into build/gds/pw_core.gds. The GDS is never committed.

![pw_core](../plots/layout.png)

- Devices stand in rows, each pair of rows facing a routing channel. Stubs from the row below run
  on Metal2 and stubs from the row above on Metal4, and the channel's tracks run on Metal3, so the
  two rows never block each other and tracks are shared along the channel. Nets that leave their
  channel reach vertical Metal2 spines on the block's left edge; dn and rdn pass straight up on
  Metal4 between two neighbouring channels.
- The sampling-edge path (pw_fall, pw_ctrl, pw_rise, C1 and the delay stage) has the bottom pair
  to itself, in signal order, on a 1.0 um track pitch.
- The PMOS halves of the pump's replica amplifier and idle follower, with their NMOS mirrors,
  have a pair of rows of their own between the bias rows and the switches.
- Matched devices are split into equal parts and interleaved: the pump's source with its replica
  (five parts of two fingers each), the sink with its replica (common centroid over two rows), the
  delay stage's mirror, both followers' pairs and loads, and both replica
  amplifier pairs. The kit's rules ask
  for no dummy devices, and none are drawn.
- The four large capacitors (4, 2 and twice 0.98 pF, 5,373 um2 of MIM) lie over the rows in two
  columns; their plates reach the spines on Metal4 along bands where the rows use neither Metal3
  nor Metal4. C1 (12 fF) stands in the path's row beside the delay stage.
- vddr and vss reach every row on a 0.5 um Metal1 rail over a tap from 2 um Metal2 spines; the core
  draws 0.50-0.59 mA (corrector bench, extracted, sign-off run of 79dfc91).
- Ports: en and vc on their Metal2 spines, vddr and vss on theirs, and in, out and clk on their
  Metal3 tracks in the channel that uses them.

`signoff/pw_core.toml` checks the GDS with the kit's KLayout deck, matches it with Magic and
netgen against the six schematic files, extracts its capacitance, and runs the bench `core` on the
extraction at five corners. `signoff/copwcl.toml` gives pw_core the same layout, so the corrector,
enable, loop and ripple benches and the model bench's sampling-path jitter all simulate the
extracted block. The netlist they simulate is Magic's flat extraction (`signoff extract`, in
`make layout`) with each group of parallel gate fingers written as one instance with m set to
its finger count and the fingers' mean junction areas (scripts/merge_fingers.py, named by the
configurations' `extracted` key): 105 instances for Magic's 189 fingers, every wire capacitance as
extracted. One corrector run takes about 40 % less CPU and reads the same figures within its
numerical spread (doc/long-runs.md). The kit draws a threshold step of spread 1/sqrt(m l w) for a
merged instance, as for the mean of its fingers, but draws its length and width steps once for
the group, so the merged netlist carries slightly more mismatch than finger by finger. The drawn wire proved two to four times the schematic's wire-load estimates on the
rising-edge path, which took C1, the delay stage's degeneration, two devices of pw_rise and the
pump's clock-phase inverters to new sizes (doc/failures.md).

## The controller's layout

The controller goes through the kit's stock OpenROAD flow (`make flow`, bench `flow`), configured
and constrained in flow/, whose notes give the clocks, port budgets, crossing bounds and flow
settings. The bench times the routed block at the slow and fast Liberty corners, one corner an
openroad session, with a 5 % derate. In a `make flow` run of 91a6d90, with the sequencer's
acquisition time-out in (the routed layout with the flow's RCX), the router left no violation, setup
and hold slack read 0.949 and 0.299 ns at slow (1.08 V, 125 C) and 1.176 and 0.094 ns at fast
(1.32 V, -40 C), and the run took 3.6 minutes on 2 cores. Both corners read the flow's one RCX
extraction. At a placement density of 0.6 the router had spent fifteen passes on one Metal3
spacing violation on the controller before the time-out (9.9 CPU-minutes for the flow, 16.9
minutes in the sign-off run of 86d764e); at 0.5 the same controller finished in five passes with
no violation, 6.3 CPU-minutes and 5.5 minutes alone on 2 cores (`python3 scripts/flow_bench.py` on
a copy of 09707b1 with the density set to 0.5), so the flow places at 0.5. On 7b5014f (time-out
in, density 0.5) the flow bench routed in four passes with no violation, with slack of 0.935 /
0.298 ns (setup / hold) at slow and 1.174 / 0.095 ns at fast, in 4.8 CPU-minutes and 3.3 minutes
on 2 cores alone. The flow's own
`make lvs` fails as installed and is not used.

## Bring-up code

fw/ holds the C bring-up code, which starts the block through the registers alone. The datasheet
gives its sequence and result codes. It is built with gcc into the logic bench, which runs it
against the model with the Verilated controller as the bringup_* cases, and `make test` runs the
same cases with a scripted bus as well.

Two RTL findings came up while the code was run against the model, and are not mended:
- After a loss of reference with the block then switched off, STATUS.ref_lost and lol stay set,
  because the watchdog clears only on a divider edge and the divider stops with the oscillator.
  In the bringup_ref_lost case STATUS read 0x82 2 us after the reference returned, with CTRL at
  0x00.
- No logic bench case catches lock declared after two exact windows instead of four, or loss of
  lock acted on after a single off window (both tried as patches on copies).
