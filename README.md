# copwcl

copwcl is the sampling-clock IP of a 500 MS/s pipelined ADC on IHP SG13G2. An integer-N
charge-pump PLL locks a 4.0 GHz LC oscillator to a 125 MHz reference (N = 32), and a single-edge
pulsewidth control loop gives the converter a 50 % clock at 500 MHz. The ADC samples on the falling
edge of that clock, which a falling-edge differentiator fires a fixed delay after the divider's
rising edge, so the sampling edge carries the PLL's jitter once. The corrector moves only the rising
edge. The IP runs from 1.2 V +- 5 % over -40 to 125 C, untrimmed.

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

## Results

<!-- BEGIN results: written by make datasheet (scripts/datasheet.py), edit doc/datasheet.in.md instead -->
Worst figure of each row of the specification over every corner, from the sign-off run of 79dfc91.
Every corner, the project's own rows and the stretch rows are in doc/datasheet.md.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| osc_low | <= 3.9 GHz | 3.719 | fast_1p26V_m40C | schematic | met |
| osc_high | >= 4.1 GHz | 4.31 | slow_1p14V_125C | schematic | met |
| osc_overlap | >= 1 MHz | 159.3 | slow_1p14V_125C | schematic | met |
| osc_stress | <= 1.6 V | 1.375 | fast_1p26V_m40C | schematic | met |
| spur | <= -42 dBc | -69.5 | slow_1p14V_125C | schematic | met |
| coldstart | <= 20 us | 8.726 | fast_1p26V_m40C | model | met |
| loop_bandwidth | 1 to 2.2 MHz | 1.076 | fast_1p26V_m40C | model | met |
| phase_margin | >= 50 deg | 55.78 | fast_1p26V_m40C | model | met |
| jitter | <= 1500 fs rms | 520.6 | typ_1p20V_27C | model, estimate (extracted pw_core on the sampling path) | met |
| duty | <= 1.5 % | 0.7697 | typ_1p20V_27C, duty_in=75 | extracted pw_core, rest schematic | met |
| duty_mismatch | <= 1.5 % | 3.454 | typ_1p20V_27C, duty_in=25, sample 19 | extracted pw_core, rest schematic | open, missed |
| settle | <= 400 ns | 79.51 | typ_1p20V_27C, duty_in=75 | extracted pw_core, rest schematic | met |
| ripple_dj | <= 15 ps pp | 6.671 | slow_1p14V_125C | extracted pw_core, rest schematic | met |
| lock_typical | <= 20 ps | 1.284 | typ_1p20V_27C | schematic, settling run | met |
| lock_corners | <= 20 ps | 9.808 | slow_1p14V_125C | schematic, settling run | met |
| lock_count | <= 0 cycles | 0 | typ_1p20V_27C | extracted pw_core, rest schematic | met |
| lock_sign | >= 1 | 1 | typ_1p20V_27C | extracted pw_core, rest schematic | met |
| power | <= 36 mW | 10.89 | typ_1p20V_27C | extracted pw_core, rest schematic | met |
| model_agreement | <= 20 % of step | 16 | typ_1p20V_27C | model against transistors | met |
| logic_bench | <= 0 | 0 | typ_1p20V_27C | RTL | met |
| logic_cases | >= 6 | 35 | typ_1p20V_27C | RTL | met |
| logic_reset | <= 0 | 0 | typ_1p20V_27C | RTL | met |
| flow_route | <= 0 | 0 | typ_1p20V_27C | layout of the controller (OpenROAD) | met |
| flow_setup_slow | >= 0 ns | 0.9347 | typ_1p20V_27C | layout of the controller (OpenROAD) | met |
| flow_hold_slow | >= 0 ns | 0.2984 | typ_1p20V_27C | layout of the controller (OpenROAD) | met |
| flow_setup_fast | >= 0 ns | 1.174 | typ_1p20V_27C | layout of the controller (OpenROAD) | met |
| flow_hold_fast | >= 0 ns | 0.095 | typ_1p20V_27C | layout of the controller (OpenROAD) | met |
| core_duty | <= 1.5 % | 0.8581 | fs_1p14V_125C, duty_in=75 | extracted pw_core | met |
<!-- END results -->

Rows that are not met stand in `signoff/pending` with their best figures and reasons, with the
crossing-corner cases that are not mended yet, and CI prints that list. The pins, registers,
bring-up code and operating conditions are in doc/datasheet.md, and the design notes (cells, the
closed-loop run, the model and its jitter sources, both layouts) in doc/design.md.

## Set-up and run

```
make          # installs what it needs, builds the model and the layout, runs the loop bench at typical (about 20 min on 8 cores)
make test     # the project's own tests: measurements, scripts, the model and the RTL
```

`make` shows each stage of the loop bench as it starts and ends (the oscillator fit, then the
settling run, the ten-cycle run and the model's block fits side by side, then the model
comparison), and the bench's minutes at the end. On 8 cores the bench took 12.8 minutes at typical,
2.5 for the fit and 10.3 for the settling run after it, with the pump and oscillator benches sharing
the machine (a `signoff sim` run of the loop bench at typical on 3a23419, 22.1 CPU-minutes). It then shows the bench's rows as signoff
judged them and, for a row not met, its reason from `signoff/pending`. It exits 0 when every run
completed and every figure was printed, and non-zero when a simulation failed or a figure is
missing. Both commands need `signoff`, ngspice 45, Verilator, Icarus Verilog, gcc, g++ and the IHP
SG13G2 kit under `$PDK_ROOT`, and the sign-off run's flow bench needs yosys, openroad and the
stock OpenROAD flow scripts at `$FLOW_HOME`; the layout needs KLayout's python with its klayout module at
`$PYTHON_EXE`, and `make layout` installs gdstk there from PyPI when it is missing. `.ci/run`
installs the tools that are missing, builds the model and the layout, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints `signoff/pending`.

`make datasheet RUN=build/signoff RUN_NAME="sign-off run of <commit>"` writes doc/datasheet.md
and the results table above from the run folders of a whole sign-off run (scripts/datasheet.py,
with the hand-written part in doc/datasheet.in.md). The plots are not redrawn by it.

Longer runs are make targets whose results are recorded in doc/long-runs.md: `make loop-full`
(the whole transistor loop at typical), `make loop-long` (the model against the run from lock over
20 cycles, at the found band and one band up), `make ramp` (the temperature ramp after calibration),
`make crossings` (each block's shortest bench at the crossing corners), `make slice`,
`make supply-sweep`, `make cases` (the logic bench's plant files from a fit run) and `make plots`.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs; it is installed on the
project's machines, not in this repository. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
`signoff/copwcl.toml` includes the locked rows (`signoff/copwcl.limits.toml`), lists the leaf cells
and defines the benches. `signoff/pw_core.toml` (kind analog, with `signoff/pw_core.limits.toml`)
signs off the drawn pw_core alone: DRC, LVS, extraction, its core_duty row at five corners, and
the latched-start rows of the core_latch bench, which starts the block with out and C1 low, rise
high and vc at vddr.

Five slips a designer could make are planted as faults, each a patch under tests/faults/ that the
sign-off run applies to a copy of the project. Each must turn its item from pass to fail:

| fault | slip | item it fails |
|---|---|---|
| pump_half_current | the pump's source and sink arrays drawn with half their fingers | loop_crossover (pump bench, model): 0.909 / 0.956 / 0.753 MHz at typical / slow / fast |
| count_sync_no_falling | count_sync's second synchroniser clocked on clk_ref's rising edge, the one coincident with div's | logic_bench: the window_sweep case misses |
| div4_feedback | div4's second flip-flop fed from q0b, so the chain divides by 8 | divider_count at every corner |
| layout_shared_track | layout/pw_core.py reuses a Metal3 track without moving its end, so two nets share it | LVS of pw_core (signoff/pw_core.toml) |
| pw_rise_no_hold | pw_rise's d2 drawn as a plain inverter of d1, so up2's low pulse ends whatever out does | latch_first_edge of pw_core: clk never rises after the latched start |

The figures are from `signoff sim` runs on patched copies (schematic, and the model from schematic
block runs). We found no single plausible circuit slip that takes the jitter estimate over its
1500 fs row, since the best tried (creg's reference capacitor on the wrong node) reached about
1150 fs in the model. The model-row fault therefore aims at loop_crossover, the fitted linear
loop's crossover that the pump bench computes at its lock point from its own pump and filter fits.
It costs about 7.5 CPU-minutes a corner alone, where the model bench behind loop_bandwidth costs 15-29.

## Repository

| folder | contents |
|---|---|
| cells/ | one leaf block a file |
| top/ | the levels above the leaves and the coil's pi model, included by the benches |
| benches/ | ngspice decks of the benches, and the configuration of the long runs |
| rtl/ | the controller, one module a file |
| fw/ | the C bring-up code, which starts the block through its registers |
| flow/ | the controller's OpenROAD flow: configuration, constraints and notes |
| tb/ | the logic bench around the model, the Icarus reset test and a directed controller bench |
| model/ | the C++ loop model; model/spice/ holds the behavioural oscillator and divider of the settling run |
| scripts/ | the loop, model and ripple benches, block fits, jitter estimate, measurements, tables, plots |
| layout/ | pw_core's layout script |
| signoff/ | the sign-off configurations, the locked rows and the pending list |
| tests/ | tests of the project's own measurements, scripts, model, RTL and bring-up code; tests/cases holds the logic bench's cases, tests/faults the planted faults |
| doc/ | the datasheet (generated) and its hand-written part, design notes, design failures, long runs and the design review table |
| plots/ | PNG plots made by `make plots` (scripts/plots.py, scripts/plot_noise.py, scripts/plot_layout.py) |
