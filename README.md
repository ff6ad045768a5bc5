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
```

The cells keep the plan's ports with two changes. vco carries the coil's centre tap (`ct`), since
the top-biased core's PMOS source feeds the off-cell coil. pw_pump and pw_core take clk_adc alone,
with no `clkb`: the pump makes both clock phases from it, because a complement from a kit inverter
lagged by 50-85 ps and offset the duty. The detector releases its reset on
the reference's falling edge, creg shorts its reference filter for about 250 ns after `en`, and the
corrector's pump sets its own current and trims its source to its sink through a replica.

## Results

All figures are schematic (no layout is extracted yet). Unless a row says otherwise they come from
one whole sign-off run, `bash .ci/run` on a clean clone of commit a70f409 with an empty HOME
(27 minutes on 8 cores). The bench named in each row made the figure. Corners: typical (tt,
1.20 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives).

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| osc_low: lowest band frequency | <= 3.9 GHz | 3.620 | 3.509 | 3.730 | oscillator |
| osc_high: highest band frequency | >= 4.1 GHz | 4.424 | 4.313 | 4.521 | oscillator |
| osc_overlap: adjacent bands | >= 1 MHz | 180.7 | 156.4 | 203.5 | oscillator |
| osc_stress: any tank device pair | <= 1.6 V | 1.339 | 1.285 | 1.376 | oscillator |
| spur, at the largest Kvco (598 / 577 / 606 MHz/V) | <= -42 dBc | -65.3 | -63.8 | -67.7 | pump |
| duty, input duty 25 / 50 / 75 % | <= 1.5 % | 0.51-0.60 | 0.49-0.50 | 0.07-0.13 | corrector |
| duty_mismatch, worst of 20 samples at input duty 25 / 50 / 75 % | <= 1.5 % | 1.22 / 1.32 / 1.25 | | | corrector |
| settle after enable | <= 400 ns | 171-173 | 106 | 137 | corrector |
| lock_typical, lock_corners | <= 20 ps | 21.46, open | 15.51 | 14.31 | loop (settling run, 3 us) |
| lock_count | 0 cycles | 0 | 0 | 0 | loop (ten cycles) |
| lock_sign | +1 | +1 | +1 | +1 | loop (ten cycles) |
| power in lock, whole IP | <= 36 mW | 9.15 | 7.78 | 10.52 | loop (ten cycles) |
| whole transistor loop from the preset, 2 us | | 18.17 ps, still drifting; 0 cycles; +1; 9.11 mW | | | `make loop-full` (docs/long-runs.md) |
| jitter, coldstart, loop_bandwidth, phase_margin, ripple_dj, model_agreement | | not built | | | model, ripple |
| logic and flow rows | | not built | | | logic, flow |

The typical corner settles with a static phase offset of about -21 ps, so lock_typical and
lock_corners stay open after three recorded attempts (docs/failures.md). The stretch rows are
printed and gate nothing: the duty error is 0.60 % at typical and 0.50 % at slow against 0.5 %,
and the jitter stretch row waits for the model. The project's own rows hold the design review's
fixes at every corner: the detector's wide flag on a leading and a lagging divider, vctrl within
3.8 mV of vmid with the detector disabled (at most 10), creg's rejection (14.0-18.3 dB at 20 MHz),
dropout (109-113 mV), start-up (73-121 ns) and load-step droop (16.7-25.1 mV), and no miscount of
the dividers when the corrector is enabled (vddr droops 15.1 mV at slow, 11.7 typical, 11.0 fast,
against 30 mV).

![Oscillator bands](plots/tuning.png) ![Settling from the preset](plots/lock.png)
![Whole transistor loop](plots/lock_full.png)

The plots are made by `make plots` (scripts/plots.py) from the oscillator runs at the three corners,
the typical settling run and, when its waveforms are there, the whole transistor run of
`make loop-full`. The ones committed were drawn from the sign-off run above and the
`make loop-full` run of docs/long-runs.md.

Rows that are not met, and the parts not built yet (the C++ loop model, the ripple bench, the
controller's SystemVerilog and its flow, the pw_core layout, the C bring-up code, the datasheet and
the four faults), stand in `signoff/pending` with their figures and reasons. CI prints that list.

## Set-up and run

```
make          # installs the Python packages it needs, then runs the closed loop at the typical corner
make test     # the project's own tests (measurements, table and sweep scripts)
```

`make` needs `signoff`, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the
rest, runs `make test`, then `signoff run` on every configuration in signoff/, and prints
`signoff/pending`.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs; it is installed on the
project's machines, not in this repository. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
`signoff/copwcl.toml` includes the locked rows (`signoff/copwcl.limits.toml`), lists the leaf cells
and defines the benches.

| bench | what it runs |
|---|---|
| oscillator | vco, coil and cml_div2 loaded by cml2cmos, every band at vctrl 0.30 and 0.85 V |
| pump | the oscillator's largest gain at the lock band, then refbuf, pfd, cp, lf and bias in lock: spur |
| detector | the pfd's wide flag on a leading and a lagging divider, and vctrl held while disabled |
| corrector | creg, pw_core, pw_start, clkbuf and the sampling-switch load at input duty 25, 50, 75 % |
| divider | cml2cmos, both tspc_div2 and div4 on creg's rail: division, speed, delays |
| regulator | creg: ripple rejection at 20 MHz, dropout, start-up, load-step droop |
| enable | the divider chain and the corrector on one creg rail while the corrector is enabled |
| loop | the closed loop at one corner: settling from the preset, then ten cycles on transistors |

## The closed-loop run

The whole transistor IP (about a thousand PSP devices) took 86.5 minutes on one core for the 2 us
locking run at typical (`make loop-full`, docs/long-runs.md), so CI uses the two-run form at every
corner. The settling run keeps the transistor reference buffer, detector, pump, filter, bias and
regulator, and replaces the oscillator and dividers by behavioural views fitted at that corner
(model/spice/). It starts from the preset band and vctrl with a 300 ps phase error at the first
compared reference edge, runs 3 us, and gives lock_error_ps over its last 64 reference cycles and
lock_drift_ps, the phase error's move across them. The second run is the whole transistor IP
started in lock with a 30 ps phase error for ten reference cycles. It gives count_error (cycles
counted between divider edges and between reference-timed gates, the worse of the two),
correction_sign and power_mw. The band and the oscillator fit come from transistor runs of the
oscillator made by the same bench at the same corner. The oscillator's varactor gates and bias
ladder settle for about 150 ns after a start, so a 300 ns run reads their settled levels first and
every later oscillator run starts from them.

## Repository

| folder | contents |
|---|---|
| cells/ | one leaf block a file |
| top/ | the levels above the leaves and the coil's pi model, included by the benches |
| benches/ | ngspice decks of the benches, and the configuration of the long runs |
| scripts/ | the loop bench, measurements, the device tables, the supply sweep, plots |
| model/spice/ | behavioural oscillator and divider views fitted by the loop bench |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| tests/ | tests of the project's own measurements and scripts |
| docs/ | design failures and the design review table |
| plots/ | PNG plots made by `make plots` (scripts/plots.py) |
