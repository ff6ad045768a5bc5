# Long runs

These runs are too long for CI or serve the design rather than the sign-off, so they are make
targets. Their results are recorded here with the run that made them. All are schematic ngspice
runs with the kit's models.

## Slice of the whole transistor loop (`make slice`)

The whole IP (every analog block as transistors, the sampling-switch load, the controller's levels
as sources) was simulated for 50 ns at the typical corner, at a 5 ps maximum step, with one ngspice
thread: 4.2 minutes, after a 4.7 minute oscillator fit (`make slice`). That is about 5 s of CPU
a nanosecond, and put a 2 us locking run near three hours a corner. The whole run below took
86.5 minutes on a less loaded machine, still over the 30 minutes a corner that the sign-off
allows, so the loop bench uses the specification's two-run form at every corner, the typical one
included.

## Bench minutes in the sign-off run

From the run folders of two whole sign-off runs (`bash .ci/run` on a clean clone with an empty
HOME, 8 cores), read as the span of each run folder's file times. pw_core is extracted in every
bench that holds it. The locked rows start with the loop, ripple and model benches, so the long
runs start at once.

| bench | runs | minutes a run, d17f674 | minutes a run, 55a3f3d | parts |
|---|---|---|---|---|
| loop | 3 | 26.7-28.1 | 40.1-43.5 | fit 5.9-6.6, settling (3 us) 11.3-11.9, ten cycles 5.4-5.8, model with its block fits 3.9-4.1 |
| model | 3 | 17.5-26.0 | 24.1-36.9 | block fits, at typical the jitter runs |
| ripple | 1 | 19.7 | 31.3 | fit, then the two whole-IP runs at once (two processes) |
| pump | 3 | 8.1-8.9 | 10.0-11.5 | oscillator fit, gain at the lock band, detector and pump in lock |
| enable | 3 | 3.2-3.7 | 4.3-4.9 | |
| detector | 3 | 2.4-2.5 | 3.1-3.4 | |
| divider | 3 | 1.9-2.0 | 2.6-2.9 | |
| oscillator | 3 | 1.4-1.6 | 2.0-2.2 | |
| corrector | 69 | 1.6-2.2 | 2.7-4.4 | 9 corner runs, 60 mismatch samples |
| regulator | 3 | 0.1 | 0.1 | |
| logic | 1 | under 0.1 | under 0.1 | 18 cases and the reset test |
| flow | 1 | 4.2 (run of e8d0d66) | | the stock OpenROAD flow on 2 cores, then timing at slow and fast |

The run of d17f674 took 50 minutes in all: 45 for `signoff run signoff/copwcl.toml` (about 340
CPU-minutes) and 4 for `signoff run signoff/pw_core.toml` (layout checks, extraction and 15 core
runs). The run of 55a3f3d took about 75 minutes (71 for copwcl, about 580 CPU-minutes), and the
project's CI passed the landing of 07310a0 in 93 minutes. Benches that did not change between the
two runs ran 25-35 % faster in the second, so most of the difference is the machine's load; the
corrector's runs fell by 46 %, and the rest of that is its 30 ps step and the one-instance switch
load (below). Scaled by that share alone, the first run's load would give about 75 minutes for
the whole of CI (an estimate, not a run); the CI machine of the landing of 07310a0 ran slower than
that.

The run of e8d0d66, the first with the flow bench and the four faults, took 83 minutes (4959 s):
45 for the rows of copwcl, 33 for its three faults and 4 for pw_core with its layout fault. The
logic bench there ran 29 cases in under 0.1 minute. The faults start only after every row is done,
and signoff split the 8 jobs two to a fault. The model-row fault (pump_half_current) therefore ran
its model bench at typical and slow together (24 and 16 minutes) and at fast after slow (17.5
minutes), while the logic and divider faults were over within 4 minutes. CI now gives signoff one
job over the core count, so each fault gets three jobs and the model-row fault's three corners run
at once. The run of 88d0168 did so: 71 minutes in all (4267 s), with 44 for the rows of copwcl,
23 for its faults and 4 for pw_core, and every figure the same as in the run of e8d0d66.

The extracted block has a device for every finger and about 500 wiring capacitors, which doubled
the corrector's runs against the schematic pw_core of d993b40 (330 CPU-minutes for that whole run).

## Settling run: start and step size

The loop bench places the settling run's start at the first compared reference edge and reads
the placement back. With the resized filter the start error read 299.8 / 300.1 / 299.7 ps at
typical / slow / fast for 300 ps (`signoff sim` of the loop bench at each corner). The step check
was run once at each corner on the earlier filter (6.5 kOhm, 63 pF, 4.5 pF), with the 2 us
settling run repeated at half the largest step (`scripts/loop.py --part settle --step-check`):
lock_error_ps moved by -0.36 / -0.63 / -0.24 ps, under the 1 ps asked. It was not run again on the
resized filter.

## Corrector and core benches: largest step

The corrector bench (450 ns) and the core bench (500 ns) cap ngspice's step at 30 ps. The duty
error was read at the typical corner, input duty 50 %, on the extracted pw_core, with the bench's
largest step set to 10, 20, 30 and 40 ps (copies of a `signoff sim` run folder, one run each):
0.406, 0.355, 0.278 and 0.431 %, and 0.378 % at 40 ps with trtol=1. The figure moves by up to
0.08 % from the 20 ps figure and in no one direction, so it carries about that much numerical
spread at any of these steps; settling read 153.5 ns at 10-30 ps and 151.5 ns at 40 ps. Gear integration
at 40 ps read 0.538 % and 207.6 ns, so the bench keeps trap. At slow and fast, 40 ps moved the figure by
+0.04 % from 20 ps. The 30 ps run took 103 s against 198 s at 10 ps, the four runs sharing the machine at once. The sampling-switch load is
one instance of 16 parallel devices (m=16) rather than 16 instances, the same device and
junctions, which saves 15 model evaluations a step.

## Whole transistor loop (`make loop-full`)

The whole transistor IP ran at the typical corner from the preset band and vctrl, the corrector
enabled at 1 us, for 2 us (`make loop-full`). The latest run is on the cells of commit ac91c98
with the resized filter (3.9 kOhm, 105 pF, 7.5 pF), the cells of this landing apart from the
enable bench. It took 100.4 minutes on one core on a loaded machine after a 6.6 minute
oscillator fit, so at 30 minutes a corner the sign-off keeps the two-run form. The first run, on
the first corrector pump and filter (commit 03b19cd), is in the second column.

| figure | resized filter | first filter and pump |
|---|---|---|
| lock band, fitted Kvco | 6, 558 MHz/V | 7, 560 MHz/V |
| start error at the detector | 320.2 ps | 360.1 ps |
| correction sign | +1 | +1 |
| lock_error_ps, last 64 reference cycles | 26.37 ps | 18.17 ps |
| move of the phase error across those cycles | 3.4 ps | about 7 ps |
| count_error over the same cycles | 0 | 0 |
| power in lock, 1.2 V | 9.15 mW | 9.11 mW |

Neither figure is settled. The phase error swings to -335 ps by cycle 20 and comes back to
-30 ps by cycle 110. The corrector's start at 1 us then moves it by about 12 ps, and it
ends at -23 ps, still moving by 3.4 ps across the last 64 cycles. The settling run of the loop bench
gives about -20 ps of static offset at this corner.

The model was run from the same start (`copwcl_model step` with the typical corner's block fit,
band 6, both filter nodes at vmid and the measured 320.2 ps). Its gap to this run is 57 % of the
step, at cycle 11: the transistor loop's phase falls by about 65 ps a cycle at first against the
model's 25 ps. The difference is 0.5 % of frequency, the oscillator's own start-up. This run starts
its oscillator at time 0 and releases the loop at 40 ns, while the varactor gates and bias ladder
settle for about 150 ns with the frequency falling by about 37 MHz. The model and the loop bench's
runs start from the settled levels. After cycle 100 the gap is below 10 %. The comparison the
sign-off holds (model_agreement) is made against the loop bench's runs, which start settled.
plots/lock_full.png shows the run.

## Supply ripple on the sampling edge (bench `ripple`)

The ripple bench runs the whole transistor IP at the slow corner, started in lock with the
corrector settled, once with 12 mV peak at 20 MHz on vddc and once without, as two ngspice
processes, and takes the peak-to-peak of the difference in clk_adc's falling edges over two ripple
periods. Its `signoff sim` run at the slow corner read 13.04 ps (13.04 and 12.88 ps in the two
periods) against 15 ps, with 3.9 mV pp left on vddr. With the largest step halved from 2.5 ps to
1.25 ps (`scripts/ripple.py --step-check`, run once, 61 minutes) it read 13.05 ps. The 20 MHz part
of each node's edge shift gives each stage's share:

| stage | ps pp at 20 MHz |
|---|---|
| oscillator and loop | 0.76 |
| cml_div2 (on vddc) | 1.33 |
| cml2cmos | 4.48 |
| tspc_div2, first | 1.09 |
| tspc_div2, second | 1.92 |
| pw_fall and pw_ctrl | 2.82 |
| clkbuf | 2.48 |
| at clk_adc | 13.0 |

cml2cmos takes more than the supply sweep's 1.9 ps. Its CML inputs carry 17.5 mV pp of vddc's
ripple in their common mode, which creg does not filter; this was read from the run and not
tested further. The DC sweep below had estimated about 11 ps.

## Supply sweep of the sampling path (`make supply-sweep`)

A DC sweep of vddc from 1.116 to 1.164 V at the slow corner (ss, 125 C), with creg making vddr
into a 1 kOhm path load; the stages run on a forced vddr for their own sensitivity
(`make supply-sweep`). creg follows vddc fully at DC (0.98 mV/mV), since its reference is
vddc low-passed.

| stage | delay (ps) | ps/mV on vddr | ps/mV on vddc through creg |
|---|---|---|---|
| cml2cmos | 264.8 | -0.494 | -0.484 |
| tspc_div2, first | 147.8 | -0.312 | -0.306 |
| tspc_div2, second | 191.8 | -0.416 | -0.407 |
| pw_fall | 152.8 | -0.362 | -0.355 |
| clkbuf | 321.8 | -0.699 | -0.685 |
| sum | 1079.0 | -2.28 | -2.24 |

pw_ctrl is not in the sweep, since its second input comes from pw_rise inside the corrector loop.
With creg's 14.0 dB rejection at 20 MHz at the slow corner (regulator bench), the path's sensitivity
at 20 MHz is about 0.45 ps/mV, or about 11 ps pp for the 24 mV pp of the ripple row. This is an
estimate from a DC sweep and a rejection figure, not the ripple row's measurement, which needs the
ripple bench.

## Device tables (`make tables`)

scripts/tables.py sweeps sg13_lv_nmos and sg13_lv_pmos (gm/ID, ID/W, fT, gm/gds against length)
and an inverter's delay against supply and load at the three corners, in about two minutes. At the
slow corner an inverter's d ln(t)/dV is -1.7 /V at 1.14 V and 20 fF, which sets the supply budget
above.

## Crossing corners (`make crossings`)

The sign-off corners pair slow with hot and fast with cold. The specification's ranges (1.14 to
1.26 V, -40 to 125 C) also allow slow and cold, fast and hot at low supply, and transistors and
passives at opposite corners, so each block's shortest bench was run once at four such crossings
(benches/crossings.toml, `make crossings`). The corrector ran at an input duty of 50 % with no
mismatch samples, and the loop bench was not run. The figures are schematic `signoff sim` runs of
each bench, made one by one with the commands of `make crossings` before the enable-bench mend below, with the loop filter at 3.9 kOhm, 105 pF and 7.5 pF. The 28 runs took
93 minutes of run time.

| bench | row | limit | slow, 1.14 V, -40 C | fast, 1.14 V, 125 C | ss MOS, bcs RC, 1.14 V, 125 C | ff MOS, wcs RC, 1.26 V, -40 C |
|---|---|---|---|---|---|---|
| oscillator | osc_low | at most 3.9 GHz | 3.517 | 3.739 | 3.788 | 3.463 |
| oscillator | osc_high | at least 4.1 GHz | 4.322 | 4.529 | 4.592 | 4.258 |
| oscillator | osc_overlap | at least 1 MHz | 154 | 195 | 182 | 179 |
| oscillator | osc_stress | at most 1.6 V | 1.335 | 1.244 | 1.304 | 1.359 |
| detector | search_hold | at most 10 mV | 17.5, missed | 6.1 | 270.4, missed | 2.0 |
| detector | wide_lead, wide_lag, wide_aligned | 1, 1, 0 | met | met | met | met |
| divider | divider_count | at least 1 | no output, missed | 1 | 1 | 1 |
| regulator | rejection | at least 12 dB | 18.3 | 10.0, missed | 12.5 | 19.2 |
| regulator | dropout | at most 140 mV | 123 | 82 | 113 | 108 |
| regulator | startup | at most 300 ns | 154 | 74 | 84 | 106 |
| regulator | droop | at most 30 mV | 21.7 | 27.7 | 24.2 | 18.2 |
| corrector | duty | at most 1.5 % | 5.38, missed | 0.85 | 0.77 | 0.46 |
| corrector | settle | at most 400 ns | never settles, missed | 105 | 168 | 183 |
| corrector, drawn pw_core (extracted) | duty | at most 1.5 % | 7.42, missed | 1.63, missed | 0.09 | 0.29 |
| corrector, drawn pw_core (extracted) | settle | at most 400 ns | never settles, missed | never settles, missed | 146 | 247 |
| enable | enable_count, enable_droop | 0, at most 30 mV | no operating point | 0, 20.5 | 0, 15.8 | no operating point |
| pump | spur | at most -42 dBc | no operating point | -63.6 | -64.1 | -69.3 |

The two rows marked drawn pw_core were run again on the extracted block of this layout, with the
corrector bench's 30 ps step, by `make crossings`' command for the corrector alone (four runs). At
ss, 1.14 V and -40 C vc runs to 1.03 V, the top of its range, and the duty stays at 42.6 %. At
ff, 1.14 V and 125 C vc settles at 0.26 V, where the replica amplifier has lost its tail: rep sits
54 mV above vc and idle 23 mV, and the duty reads 51.63 %. Both are the delay stage's range over
temperature, not the drawing, and stay under `crossings` in signoff/pending.

What broke, and what was done:

- bias has a second, starved operating point at ss and 125 C with bcs passives (vmid 0.21 V,
  53 uA of pump current), which a supply ramp also reached at ff, 1.14 V and 125 C. The start-up's
  hold-off device takes its gate from nc, whose two states lie only 0.12 V apart, and at 125 C it
  leaks enough to keep the start-up from injecting. Taking its gate from vtop (0.64-0.71 V running,
  0.2 V starved) with a weak 1/2 um device put vmid right at ten corners in copies of the cells, and
  let the pump bench run at slow and cold (-65.4 dBc). In the whole sign-off run, though, the loop
  bench's ten-cycle run at typical then failed to converge right after its placement stop (twice,
  at 26 ns and, with the stop moved to a quiet reference phase, at 24 ns), and it ran with the old
  bias. The mend was taken back and the starved state is listed.
- The enable bench found no operating point at -40 C, because the dividers' dynamic nodes have no
  defined state. It now starts them at 0, as the loop decks do.
- Not mended, and listed in signoff/pending under `crossings`:
  - bias's starved state, above.
  - cml2cmos stops toggling at ss and -40 C, where vddr is 1.02 V. Input inverters three times
    wider made the divider bench count at that crossing (in a copy), but the stage feeds the
    supply-ripple path, whose row has 2 ps of margin, so the change waits for a ripple run.
  - The corrector's control voltage runs to the top of its range at ss and -40 C (duty 44.6 %),
    since the delay cell's temperature compensation takes the slow corner as hot. A 15 fF delay
    capacitor in place of 24 fF met duty and settle at every corner and crossing tried in a copy
    (1.0-1.2 % at the slow ones), but the mismatch row was not run on it.
  - creg's rejection at 20 MHz falls to 10.0 dB at ff, 1.14 V and 125 C (9.3 dB at 1.26 V). Only
    more decoupling was tried (1400 pF gives 14.6 dB); the mechanism was not isolated.
  - The pump bench at ff, 1.14 V and 125 C reads up 149 uA against down 158 uA and a static offset
    of 68 ps, so lock_corners would likely miss at that crossing. The loop bench was not run there.
- search_hold at ss and -40 C: vmid is 0.64 V there and the bench starts the filter at 0.575 V.
  The 150 ns preset, with C1 now 105 pF, left 15-17 mV. With every device of the vmid follower
  doubled (the mend of the search_hold row at slow, doc/failures.md) the detector bench reads
  7.28 mV there (`signoff sim benches/crossings.toml detector`). At ss with bcs passives and 125 C
  it reads 185 mV, from the bias's starved state above.

## Temperature ramp after calibration (`make ramp`)

The band found at -40 C must hold lock up to 125 C and back without a new search (design review
R2). `make ramp` fits the blocks at the typical process at -40, 27 and 125 C (`signoff sim` of
scripts/fit.py, three runs of 14-17 minutes) and then runs the model with the controller: a cold
start at -40 C, then a ramp to 125 C and back at 1 C/us, the band tables interpolated in
temperature. One run of `make ramp` (model) gave:

| figure | value |
|---|---|
| band calibrated at -40 C | 7 |
| vctrl over the ramp (window 0.30-0.85 V) | 0.601-0.672 V |
| loss-of-lock events | 0 |
| band changes | 0 |
