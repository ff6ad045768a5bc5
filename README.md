# copwcl

copwcl is the sampling-clock IP of a 500 MS/s pipelined ADC on IHP SG13G2. An integer-N
charge-pump PLL locks a 4.0 GHz LC oscillator to a 125 MHz reference (N = 32), and a single-edge
pulsewidth control loop gives the converter a 50 % clock at 500 MHz. The ADC samples on the falling
edge of that clock, which a falling-edge differentiator fires a fixed delay after the divider's
rising edge, so the sampling edge carries the PLL's jitter once. The corrector moves only the rising
edge. The IP runs from 1.2 V +- 5 % over -40 to 125 C, untrimmed.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (cells/), sized from
gm/ID and delay tables swept by `make tables`.

## Block diagram

```
ref_in 125 MHz                                      coil (pi model, Q 10, off-cell)
  |                                                    |
refbuf -> pfd -up/dn-> cp -> lf --vctrl--> vco 4.0 GHz, 16 bands (vdda)
           ^  en, wide                         | differential
           | div 125 MHz                   cml_div2 (vddc) -> cml2cmos -> tspc_div2 (2 GHz in)
         div4 <------- tspc_div2 (1 GHz in) <------------------------------+
         q1 q0 (to the controller)  |
                                    +-> 500 MHz tap -> pw_core + pw_start -> clkbuf -> clk_adc
                                                          ^ clk_adc fed back to the pump
creg: vddc -> vddr (cml2cmos, both tspc_div2, div4, pw_*, clkbuf)   bias: pump, CML, vco, vmid
controller (rtl/): ref_in, div, q1 q0, wide in; band, enables, cp_en, lf_preset, div_rst_n, pw_en out;
                   host registers on clk_host
```

The cells keep the plan's ports with two changes. vco carries the coil's centre tap (`ct`), since
the top-biased core's PMOS source feeds the off-cell coil. pw_pump and pw_core take clk_adc alone,
with no `clkb`: the pump makes both clock phases from it, because a complement from a kit inverter
lagged by 50-85 ps and offset the duty. The detector releases its reset on
the reference's falling edge, creg shorts its reference filter for about 250 ns after `en`, and the
corrector's pump sets its own current and trims its source to its sink through a replica.

## Results

Every figure below comes from one whole sign-off run, `bash .ci/run` on a clean clone of commit
d17f674 with an empty HOME (50 minutes on 8 cores), from the bench named in the row. The last
column says whether it is the model, the schematic, or the extracted layout of pw_core with the
rest of the IP as schematic. Corners: typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, wcs
passives), fast (ff, 1.26 V, -40 C, bcs passives).

| row | limit | typical | slow | fast | bench | from |
|---|---|---|---|---|---|---|
| osc_low: lowest band frequency | <= 3.9 GHz | 3.620 | 3.509 | 3.730 | oscillator | schematic |
| osc_high: highest band frequency | >= 4.1 GHz | 4.424 | 4.313 | 4.521 | oscillator | schematic |
| osc_overlap: adjacent bands | >= 1 MHz | 180.7 | 156.4 | 203.5 | oscillator | schematic |
| osc_stress: any tank device pair | <= 1.6 V | 1.339 | 1.285 | 1.376 | oscillator | schematic |
| spur | <= -42 dBc | -69.6 | -68.1 | -72.1 | pump | schematic |
| duty, input duty 25 / 50 / 75 % | <= 1.5 % | 0.28-0.43 | 0.72-0.81 | 0.09-0.10 | corrector | extracted pw_core |
| duty_mismatch, worst of 20 samples at input duty 25 / 50 / 75 % | <= 1.5 % | 1.64 / 1.46 / 1.46 (open) | | | corrector | extracted pw_core |
| settle after enable | <= 400 ns | 153.5 | 280-286 | 151.4 | corrector | extracted pw_core |
| core_duty, pw_core alone, input duty 25 / 50 / 75 % | <= 1.5 % | 0.31-0.46 | 0.78-0.95 | 0.03-0.10 | core (signoff/pw_core.toml) | extracted pw_core |
| lock_typical, lock_corners | <= 20 ps | 20.24 | 14.59 | 13.45 | loop (settling run, 3 us) | schematic |
| lock_count | 0 cycles | 0 | 0 | 0 | loop (ten cycles) | extracted pw_core |
| lock_sign | +1 | +1 | +1 | +1 | loop (ten cycles) | extracted pw_core |
| power in lock, whole IP | <= 36 mW | 9.45 | 8.05 | 10.86 | loop (ten cycles) | extracted pw_core |
| model_agreement | <= 20 % of step | 8.7 | 12.7 | 5.8 | loop | model against transistors |
| ripple_dj, 12 mV at 20 MHz on vddc | <= 15 ps pp |  | 13.71 |  | ripple | extracted pw_core |
| coldstart, band search included | <= 20 us | 8.65 | 8.35 | 8.74 | model | model |
| loop_bandwidth at the lock point | 1.0-2.2 MHz | 1.37 | 1.44 | 1.11 | model | model |
| phase_margin at the lock point | >= 50 deg | 58.7 | 58.3 | 56.1 | model | model |
| jitter, 10 kHz-50 MHz (estimate) | <= 1500 fs | 595 |  |  | model | model, estimate, extracted pw_core on the sampling edge |
| logic_bench failures / logic_cases / logic_reset unknown outputs | 0 / >= 6 / 0 | 0 / 18 / 0 | | | logic | RTL |

The typical corner settles with a static phase offset of about -20 ps, so lock_typical and
lock_corners stay open after three recorded attempts (docs/failures.md). The mismatch row of the
corrector was met on the schematic (1.32 %) and is missed on the drawn block by one value: sample 3
at input duty 25 % (1.64 %); the same sample reads 1.46 % at 50 and 75 %, and the other 19 stay
under 1.5 %. A third attempt, switches four times wider, reached 1.51 % and moved slow and fast to
1.30-1.35 %, so it was not kept; the row stands in signoff/pending after three attempts
(docs/failures.md). The duty error at fast, 0.56 % on the former schematic, is 0.09-0.10 % on the
extracted block. core_duty at the core bench's two other corners reads 0.51-0.60 % (sf, 1.14 V,
-40 C) and 0.41-0.51 % (fs, 1.14 V, 125 C); the configuration signs off (SIGNOFF PASS pw_core). The model's pump currents are the DC sweep scaled by the charge a pulse delivers
(6-7 % less than DC at every corner). The jitter is an estimate from .noise and the impulse
sensitivity function at typical, and the oscillator alone reads -105.4 dBc/Hz at 1 MHz against a
-110 dBc/Hz budget. The stretch rows are printed and gate nothing: the duty error reaches 0.81 % at
slow against 0.5 %, and the jitter stretch row (1.2 ps) is met. The project's own rows hold the
design review's fixes at every corner: the detector's wide flag on a leading and a lagging divider,
creg's rejection (14.0-18.3 dB at 20 MHz), dropout (109-113 mV), start-up (73-121 ns) and
load-step droop (16.7-25.1 mV), and no miscount of the dividers when the corrector is enabled
(vddr droops 13.4 / 16.1 / 12.4 mV). vctrl held at vmid with the detector disabled (search_hold)
reads 0.10 / 1.94 / 0.90 mV. Power at slow and fast (8.05 and 10.86 mW) is printed by the same
runs; its row is held at typical.

![Oscillator bands](plots/tuning.png) ![Settling from the preset](plots/lock.png)
![Whole transistor loop](plots/lock_full.png) ![Phase noise by source](plots/phase_noise.png)

The plots are made by `make plots` (scripts/plots.py and scripts/plot_noise.py) from the oscillator
runs at the three corners, the typical settling run, the model bench's typical run and, when its
waveforms are there, the whole transistor run of `make loop-full`, and the layout from
build/gds/pw_core.gds (scripts/plot_layout.py). The tuning and settling plots were drawn from the
sign-off run of d49807e, the whole-loop plot from the `make loop-full` run of docs/long-runs.md
(schematic pw_core), the phase noise from the model bench's typical run in the sign-off run of
d993b40, and the layout from commit 55a3f3d.

Rows that are not met and the parts not built yet (the controller's OpenROAD flow, the C bring-up
code, the datasheet and the four faults) stand in `signoff/pending` with their figures and
reasons, with the crossing-corner cases that are not mended. CI prints that list.

## Set-up and run

```
make          # installs what it needs, builds the model and the layout, runs the loop bench at typical (about 30 min)
make test     # the project's own tests: measurements, scripts, the model and the RTL
```

`make` shows each stage of the loop bench as it starts and ends, then the bench's rows as signoff
judged them and, for a row not met, its reason from `signoff/pending`. It exits 0 when every run
completed and every figure was printed, and non-zero when a simulation failed or a figure is
missing. Both commands need `signoff`, ngspice 45, Verilator, Icarus Verilog, g++ and the IHP
SG13G2 kit under `$PDK_ROOT`; the layout needs KLayout's python with its klayout module at
`$PYTHON_EXE`, and `make layout` installs gdstk there from PyPI when it is missing. `.ci/run`
installs the tools that are missing, builds the model and the layout, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints `signoff/pending`.

Longer runs are make targets whose results are recorded in docs/long-runs.md: `make loop-full`
(the whole transistor loop at typical), `make ramp` (the temperature ramp after calibration),
`make crossings` (each block's shortest bench at the crossing corners), `make slice`,
`make supply-sweep`, `make cases` (the logic bench's plant files from a fit run) and `make plots`.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs; it is installed on the
project's machines, not in this repository. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
`signoff/copwcl.toml` includes the locked rows (`signoff/copwcl.limits.toml`), lists the leaf cells
and defines the benches. `signoff/pw_core.toml` (kind analog, with `signoff/pw_core.limits.toml`)
signs off the drawn pw_core alone: DRC, LVS, extraction and its core_duty row at five corners.

| bench | what it runs |
|---|---|
| oscillator | vco, coil and cml_div2 loaded by cml2cmos, every band at vctrl 0.30 and 0.85 V |
| pump | the oscillator's largest gain at the lock band, then refbuf, pfd, cp, lf and bias in lock: spur |
| detector | the pfd's wide flag on a leading and a lagging divider, and vctrl held while disabled |
| corrector | creg, pw_core (extracted), pw_start, clkbuf and the sampling-switch load at input duty 25, 50, 75 % |
| divider | cml2cmos, both tspc_div2 and div4 on creg's rail: division, speed, delays |
| regulator | creg: ripple rejection at 20 MHz, dropout, start-up, load-step droop |
| enable | the divider chain and the corrector on one creg rail while the corrector is enabled |
| model | every block at that corner for the model's parameters, then the model with the Verilated controller: cold start, loop bandwidth and phase margin; at typical the jitter estimate |
| loop | the closed loop at one corner: settling from the preset, ten cycles on transistors, and the model on both starts |
| ripple | the whole transistor IP in lock at slow, with and without 12 mV at 20 MHz on vddc |
| logic | the Verilator bench of the controller around the model (tests/cases), and the Icarus reset test |
| core (signoff/pw_core.toml) | pw_core alone on vddr, its output closed back as clk through clkbuf into the sampling-switch load, input duty 25, 50, 75 %, at five corners |

## The pulsewidth core's layout

pw_core is the IP's one drawn block: pw_fall, pw_delay, pw_rise, pw_ctrl and pw_pump, 99 devices and
five MIM capacitors in 107.5 x 115.5 um (12,417 um2). `make layout` runs layout/pw_core.py, which
takes the kit's own PCells (nmos, pmos, rppd, rhigh, cmim) from KLayout's python and places and
wires them with gdstk into build/gds/pw_core.gds. The GDS is never committed.

![pw_core](plots/layout.png)

- Devices stand in rows, each pair of rows facing a routing channel. Stubs from the row below run
  on Metal2 and stubs from the row above on Metal4, and the channel's tracks run on Metal3, so the
  two rows never block each other and tracks are shared along the channel. Nets that leave their
  channel reach vertical Metal2 spines on the block's left edge; dn and rdn pass straight up on
  Metal4 between two neighbouring channels.
- The sampling-edge path (pw_fall, pw_ctrl, pw_rise, C1 and the delay stage) has the bottom pair
  to itself, in signal order, on a 1.0 um track pitch.
- Matched devices are split into equal parts and interleaved: the pump's source with its replica
  (ABBA twice), the sink with its replica (common centroid over two rows), the delay stage's
  mirror, the idle follower's pair and load, and the replica amplifier's pair. The kit's rules ask
  for no dummy devices, and none are drawn.
- The four large capacitors (4, 2 and twice 1.95 pF, 6,670 um2 of MIM) lie over the rows in two
  columns; their plates reach the spines on Metal4 along bands where the rows use neither Metal3
  nor Metal4. C1 (12 fF) stands in the path's row beside the delay stage.
- vddr and vss reach every row on a 0.5 um Metal1 rail over a tap from 2 um Metal2 spines; the core
  draws 0.47-0.52 mA (corrector bench, extracted, sign-off run of d17f674).
- Ports: en and vc on their Metal2 spines, vddr and vss on theirs, and in, out and clk on their
  Metal3 tracks in the channel that uses them.

`signoff/pw_core.toml` checks the GDS with the kit's KLayout deck, matches it with Magic and
netgen against the six schematic files, extracts its capacitance, and runs the bench `core` on the
extraction at five corners. `signoff/copwcl.toml` gives pw_core the same layout, so the corrector,
enable, loop and ripple benches and the model bench's sampling-path jitter all simulate the
extracted block. The drawn wire proved two to four times the schematic's wire-load estimates on the
rising-edge path, which took C1, the delay stage's degeneration, two devices of pw_rise and the
pump's clock-phase inverters to new sizes (docs/failures.md).

## Controller and registers

The controller (rtl/, SystemVerilog) runs on clk_ref. Its edge count and reference watchdog run on
div, and its registers on the host's clock. The host reaches the controller through 8-bit registers on `clk_host` (50 MHz). A write takes
effect at the rising edge of `clk_host` while `sel` and `we` are high. Reads are combinational:
`rdata` shows the addressed register while `sel` is high and `we` low, and is 0x00 otherwise.
The registers accept writes from the third rising edge of `clk_host` after `rst_n` rises.

| addr | name | bits | field | reset | access |
|---|---|---|---|---|---|
| 0x0 | CTRL | [0] | auto: the sequencer runs the whole start alone | 1 | rw |
| | | [1] | bias_en (when auto is 0) | 0 | rw |
| | | [2] | vco_en (when auto is 0) | 0 | rw |
| | | [3] | creg_en (when auto is 0) | 0 | rw |
| | | [4] | search: writing 1 starts a band search | 0 | w, reads 0 |
| | | [5] | pw_req: corrector enable request | 0 | rw |
| | | [6] | band_ovr: use BAND, no search | 0 | rw |
| | | [7] | a write with this bit set is ignored | 0 | reads 0 |
| 0x1 | BAND | [3:0] | band override; a write above 15 is ignored | 0x8 | rw |
| 0x2 | STATUS | [0] | locked | 0 | ro |
| | | [1] | lol | 0 | ro |
| | | [2] | settled | 0 | ro |
| | | [3] | cal_fail | 0 | ro |
| | | [4] | vddr_ok | 0 | ro |
| | | [5] | search_busy | 0 | ro |
| | | [6] | search_done | 0 | ro |
| | | [7] | ref_lost | 0 | ro |
| 0x3 | RESULT | [3:0] | band in use | 0x0 | ro |
| 0x4 | VDDR_WAIT | [7:0] | wait for vddr after creg_en, in 8 clk_ref cycles | 0x06 | rw |
| 0x5 | SETTLE_WAIT | [7:0] | settled after pw_en, in 8 clk_ref cycles | 0x08 | rw |
| 0x6 | COUNT_L | [7:0] | last window count, low byte | 0x00 | ro |
| 0x7 | COUNT_H | [1:0] | last window count, high bits | 0x00 | ro |
| 0x8 | ID | [7:0] | block identifier | 0xC5 | ro |

Writes to a read-only address or to 0x9-0xF change nothing, and those addresses read 0x00.
The band output resets to 0, and a search starts from 8.

With auto set (the reset value), the sequencer raises bias_en, then vco_en and creg_en 32 reference
cycles later. After VDDR_WAIT it sets vddr_ok, releases div_rst_n and runs the band search with
lf_preset high and cp_en low. It then opens the preset, enables the pump and waits for lock.
pw_en follows locked, and settled comes SETTLE_WAIT later. We keep pw_en asserted with auto set
even when pw_req is 0.

With auto clear, bias_en, vco_en and creg_en follow CTRL. vddr_ok counts from creg_en, and a write
of CTRL.search starts the search once bias_en, vco_en, creg_en and vddr_ok are all set. pw_en then
needs pw_req. Clearing any of the three enables returns the sequencer to its off state.

- COUNT holds the 500 MHz edges counted in the last 128 reference cycles (512 at 4.000 GHz, one
  count is 7.8 MHz). It comes from each search window, and in tracking from every fourth 32-cycle
  lock window.
- A search picks the band nearest 512 counts. If that band is more than 8 counts away, cal_fail is
  set, the band is kept and the loop is never closed. A new CTRL.search write tries again.
- lol is set by two lock windows in a row off by one count or more, by `wide` high for 8 cycles
  running, or at once by the reference watchdog, and stays set until the next lock. Each of these
  starts a new search.
- ref_lost is set when div sees no clk_ref edge for 16 of its cycles. locked, settled and cp_en
  clear at once, and the controller restarts with a search two clk_ref edges after the reference
  returns. STATUS stays readable because the registers run on clk_host.
- With band_ovr set the band follows BAND at once and a search only presets the filter. Clearing
  band_ovr keeps the band until the next search.
- Fields reach the clk_ref domain within four reference cycles of the write, and status reaches
  the host within four clk_host cycles. Multi-bit fields cross whole, never as a mix of old and
  new bits.

## The closed-loop run

The whole transistor IP (about a thousand PSP devices) took 86.5 minutes on one core for the 2 us
locking run at typical (`make loop-full`, docs/long-runs.md), so CI uses the two-run form at every
corner. The settling run keeps the transistor reference buffer, detector, pump, filter, bias and
regulator, and replaces the oscillator and dividers by behavioural views fitted at that corner
(model/spice/). It starts from the preset band and vctrl with a 300 ps phase error at the first
compared reference edge, runs 3 us, and gives lock_error_ps over its last 64 reference cycles and
lock_drift_ps, the phase error's move across them. The second run is the whole transistor IP
started in lock with the same 300 ps phase step for ten reference cycles, its oscillator's slow
nodes at the levels the bench read. It gives count_error (cycles counted between divider edges
and, per reference cycle, between gates placed midway between oscillator edges, the worse of the
two), correction_sign and power_mw. The band and the oscillator fit come from transistor runs of
the oscillator made by the same bench at the same corner. The oscillator's varactor gates and bias
ladder settle for about 150 ns after a start, so a 300 ns run reads their settled levels first and
every later oscillator run starts from them.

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
current, while the oscillator's phase integrates the fitted f(band, vctrl). The Verilated
controller runs inside it. Its parameters come from block runs that the model bench makes at
the same corner: the 16-band tuning table in one ngspice process, the pump's up and down currents
against vctrl, the detector's delays, lock pulse and wide-flag thresholds, the dividers' delays,
creg's start-up, the corrector's settling and the filter. The bench prints the cold start (power-up
to locked and settled, band search included) and the crossover and phase margin of the fitted
linear loop at the cold start's lock point, with the detector's sampling delay, and at both ends of
the control window.

The jitter estimate is made at typical. The oscillator's impulse sensitivity function comes from
25 small charge kicks in one transient, and its device noise from .noise at 16 points of the cycle.
The pump, the filter resistor, the reference buffer, div4 and creg's noise on the dividers and the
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
typical in the sign-off run of the results above, schematic but for pw_core, which is extracted).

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

## Repository

| folder | contents |
|---|---|
| cells/ | one leaf block a file |
| top/ | the levels above the leaves and the coil's pi model, included by the benches |
| benches/ | ngspice decks of the benches, and the configuration of the long runs |
| rtl/ | the controller, one module a file |
| tb/ | the logic bench around the model, the Icarus reset test and a directed controller bench |
| model/ | the C++ loop model; model/spice/ holds the behavioural oscillator and divider of the settling run |
| scripts/ | the loop, model and ripple benches, block fits, jitter estimate, measurements, tables, plots |
| layout/ | pw_core's layout script |
| signoff/ | the sign-off configurations, the locked rows and the pending list |
| tests/ | tests of the project's own measurements, scripts, model and RTL; tests/cases holds the logic bench's cases |
| docs/ | design failures and the design review table |
| plots/ | PNG plots made by `make plots` (scripts/plots.py, scripts/plot_noise.py, scripts/plot_layout.py) |
