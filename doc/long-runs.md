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

The table is from one `bash .ci/run` of 29eac6d on a clean clone with an empty HOME and nothing
beside it, on 8 cores, read by `python3 scripts/bench_minutes.py` from its run folders. A run's
minutes span from the command line signoff wrote at its start to the last file written. A command
bench prints its own CPU-minutes (its process and every ngspice run it waited for). A deck is one
ngspice thread, so its wall minutes are given, which overstate its CPU when 10-20 processes share
the 8 cores. The oscillator bench alone took 1.45 minutes at typical on this machine, as in the
d17f674 column of the earlier tables, so the machine is about as fast as the one of those runs.

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 36.4-37.8 | 92.4 | 60 |
| model | 3 | 13.9-29.9 | 75.5 | 45 |
| ripple | 1 | 32.6 | 25.6 | 60 |
| pump | 3 | 7.6-8.3 | 30.1 | 40 |
| corrector | 69 | 2.0-5.9 | 197.0 (wall) | 15 |
| enable | 3 | 5.7-6.4 | 18.4 (wall) | 25 |
| detector | 3 | 3.0-3.2 | 9.3 (wall) | 15 |
| divider | 3 | 2.7-3.0 | 8.6 (wall) | 15 |
| oscillator | 3 | 1.9-2.6 | 7.1 (wall) | 12 |
| regulator | 3 | 0.1 | 0.3 (wall) | 3 |
| logic | 1 | under 0.1 | under 0.1 | 3 |
| flow | 1 | 11.2 | 7.1 | 20 |
| fault pump_half_current (model) | 3 | 8.7-16.8 | 80.2 | 45 |
| fault div4_feedback (divider) | 3 | 4.3-4.6 | 13.3 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | 0.1 | under 0.1 | 3 |
| pw_core: core | 15 | 1.9-6.0 | 65.9 (wall) | 15 |

The run took 72.1 minutes and 517 CPU-minutes in all (user and system time of every process,
`/usr/bin/time` around `.ci/run`): about 3 for the build and tests, 54.2 for copwcl's rows
(3250 s), 16.9 for its faults (1013 s), and pw_core's run beside copwcl's rows with two jobs
(34.2 minutes for its 15 core runs). Every figure is the one of the run of e8d0d66 (which the run
of 88d0168 repeated) except two, whose benches' steps changed: ripple_dj reads 13.70 ps against
13.71 (5 ps largest step, below) and search_hold 0.1045 / 1.95 / 0.8972 mV against 0.1044 / 1.943
/ 0.8975 mV (the detector's 1.2 us hold run at a 200 ps largest step, where 50, 100 and 200 ps
read within 0.01 mV of one another in no one direction).

The targets are missed:

- CPU: 517 CPU-minutes against 300, so 217 over. The run of 88d0168 was about 460.
- Wall: 72 minutes against 40 on 8 cores, so 32 over, and as long as the run of 88d0168 (71).
- No bench over 20 minutes a corner: the loop bench took 36-38 minutes, the model bench 30 at
  typical and the ripple bench 33. Alone on this machine (other runs at a load of 6-11) they took
  16-17, 5-13 and 20.

The sign-off run is bound by its CPU, and the changes mostly moved work in time rather than
removing it. The oscillator fit's runs, the loop bench's settling and ten-cycle runs and its
block fits, the model bench's bands, block fits and jitter runs, and the pump bench's deck now run
as parallel one-thread ngspice processes, at most four a bench. That cut the loop bench at typical
from 28.4 to 16-17 minutes and the model bench from 25.3 to 5-13 on a machine with spare cores,
and shortened the faults from 23 to 17 minutes, where cores are free. While copwcl's rows run, 15
to 25 processes already share the cores, so the fit that takes 5 minutes alone took 15 there. What
was measured and not taken (sections below), so each figure would stay within its spread:

- The band table from one run a band with vctrl stepped: the varactor gates relax with a 61 ns
  time constant after a step, so each point would need about 180 ns against its 20 ns.
- The corrector at a 40 ps step and with a shorter window: the step is set by the truncation
  error, and the duty rings until about 400 ns after the enable. The 84 corrector and core runs
  are 40 % of the run's CPU.
- The settling run at a larger step or shorter than 3 us, and the fit's lock-band run at 100 ns.

Two steps were raised where the figures hold (the ripple bench's to 5 ps, saving 13 CPU-minutes,
and the detector's hold run to 200 ps, saving about 0.6 a corner). The rest of the CPU comes from
the design's own time constants (the oscillator's slow nodes, the loop's 3 us settling, the
corrector's ring), so the next cuts come with the repairs of those blocks.

### The run of b6be585, with the crossing rows

The pump, bias and divider-bench repairs added four benches' worth of rows: pump_offset (12 runs),
bias_start (12), and the detector and divider at -40 and 125 C (6 more runs each). One `bash
.ci/run` of b6be585 on a clean clone with an empty HOME and nothing beside it took 73.9 minutes and
536 CPU-minutes in all (`/usr/bin/time`): 59.4 minutes for copwcl's rows and 13.4 for its faults,
with pw_core's run beside them. For its first 15 minutes two one-thread ngspice runs of a cell
check ran beside it. Read by `scripts/bench_minutes.py`:

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 39.8-41.5 | 98.7 | 60 |
| model | 3 | 15.4-32.3 | 77.4 | 45 |
| ripple | 1 | 35.6 | 27.3 | 60 |
| pump | 3 | 7.6-8.4 | 30.1 | 40 |
| corrector | 69 | 2.0-6.7 | 208.3 (wall) | 15 |
| enable | 3 | 5.5-6.2 | 17.9 (wall) | 25 |
| detector | 9 | 2.1-3.0 | 22.0 (wall) | 15 |
| divider | 9 | 1.3-1.6 | 13.0 (wall) | 15 |
| pump_offset | 12 | 0.4-0.5 | 5.3 (wall) | 5 |
| bias_start | 12 | under 0.1 | 0.6 (wall) | 1 |
| oscillator | 3 | 2.6-2.8 | 8.0 (wall) | 12 |
| regulator | 3 | 0.1 | 0.3 (wall) | 3 |
| flow | 1 | 12.9 | 7.2 | 20 |
| logic | 1 | under 0.1 | under 0.1 | 3 |
| fault pump_half_current (model) | 3 | 7.2-13.3 | 66.7 | 45 |
| fault div4_feedback (divider) | 3 | 2.2-2.6 | 7.3 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | under 0.1 | under 0.1 | 3 |
| pw_core: core | 15 | 2.4-7.4 | 72.3 (wall) | 15 |

The new rows cost about 25 CPU-minutes (pump_offset 5.3, bias_start 0.6, and 12 detector and
divider runs of 1.2-1.6 CPU-minutes alone), within the 60 allowed for them. The detector's
wide-flag runs at a 50 ps step and the divider bench's shorter run (120 ns, 1.15 against 2.03
CPU-minutes a run) paid for part of it. The targets are still missed, by more than before: 536
CPU-minutes against 300, 73.9 minutes against 45, and the loop (40-42), model (32 at typical) and
ripple (36) benches over 20 minutes a corner under a sign-off run's load. The levers named above
still stand: the corrector's ring sets its window, and the 84 corrector and core runs are again
about 40 % of the run.

### The run of 3052358, with pw_core redrawn

pw_core was redrawn in wider fingers (146 extracted devices against 208) with the corrector's ring
mended, so the corrector and core benches run 350 and 340 ns and the model's corrector fit 300 ns
(section "Corrector and core benches" below). One `bash .ci/run` of 3052358 on a clean clone with
an empty HOME and nothing beside it took 68.3 minutes and 495 CPU-minutes in all
(`/usr/bin/time`): 51.8 minutes for copwcl's rows and 15.2 for its faults, with pw_core's run
(21.5 minutes) beside the rows. Nothing else ran beside it. Read by `scripts/bench_minutes.py`:

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 39.1-40.5 | 107.9 | 60 |
| model | 3 | 14.1-31.8 | 77.3 | 45 |
| ripple | 1 | 33.4 | 26.9 | 60 |
| pump | 3 | 6.9-8.5 | 29.7 | 40 |
| corrector | 69 | 1.3-4.2 | 148.4 (wall) | 15 |
| enable | 3 | 4.5-5.0 | 14.2 (wall) | 25 |
| detector | 9 | 2.1-2.8 | 21.4 (wall) | 15 |
| divider | 9 | 1.7-2.2 | 17.5 (wall) | 15 |
| pump_offset | 12 | 0.6-0.8 | 7.7 (wall) | 5 |
| bias_start | 12 | under 0.1 | 0.8 (wall) | 1 |
| oscillator | 3 | 2.2-2.7 | 7.4 (wall) | 12 |
| regulator | 3 | 0.1 | 0.4 (wall) | 3 |
| flow | 1 | 10.7 | 6.9 | 20 |
| logic | 1 | under 0.1 | under 0.1 | 3 |
| fault pump_half_current (model) | 3 | 8.4-15.1 | 75.1 | 45 |
| fault div4_feedback (divider) | 3 | 2.9-3.0 | 9.0 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | under 0.1 | under 0.1 | 3 |
| pw_core: core | 15 | 1.9-3.6 | 40.9 (wall) | 15 |

The corrector's 69 runs took 148 wall-minutes against 208 and the core's 15 took 41 against 72,
and the whole run 41 CPU-minutes and 5.6 minutes less than that of b6be585. The loop bench (108
against 99) and the model-row fault (75 against 67) took more, although only their fit of the
corrector changed, so a bench's CPU under a sign-off run's load carries about 10 % of spread. The
targets are still missed: 495 CPU-minutes against 300, 68.3 minutes against 40 (45 with the
crossing rows), and the loop (39-41), model (32 at typical) and ripple (33) benches over 20
minutes a corner. Their time-outs stand at 1.4-1.8 times their runs here, since three times the
loop bench's run would reach CI's own 120 minutes.

Every figure of the README's table is that of the run of b6be585 within its spread except those
of the corrector's rows, whose block changed: duty 0.51 % worst (typical, input duty 25 %; 0.81 %
at slow before), duty_mismatch 1.437 % (1.639 %, now met), settle 165.7 ns (285.7), core_duty
0.510 % (0.948), ripple_dj 13.14 ps (13.68), power 9.989 mW (10.05) and model_agreement 10.2 %
(11.2). The fast corner's duty error rose from 0.10 to 0.35 % (doc/failures.md). jitter reads
562.7 fs (563.2).

A second `bash .ci/run`, of 0b9eacc (3052358 with docs only after it) on a clean clone with
../shared beside it and an empty HOME, took 55.8 minutes and 403 CPU-minutes: 42.5 for copwcl's
rows and 12.2 for its faults, with the lock check passed. Every figure equals that of the run of
3052358. Its benches took less throughout (loop 31.7-32.4 minutes a corner and 86.6 CPU-minutes,
model 63.4, corrector 119.6 wall-minutes, model-row fault 58.2), so two runs of the same commit on
this machine differ by about a fifth in CPU; the targets are missed in both.

### The run of b19c5c8, with the model-row fault on the pump bench

The model-row fault now fails loop_crossover on the pump bench (below), the detector and enable
benches take larger steps, and two jitter noise runs end earlier. One `bash .ci/run` of b19c5c8
on a clean clone with an empty HOME and nothing beside the clone took 71.8 minutes and 413
CPU-minutes (`/usr/bin/time`). It failed. The model bench at typical had not finished its jitter
runs when its 45-minute time-out came: its block fits ended at 23.9 minutes, against about 11
minutes for the whole bench on a machine at a load of 5. Other simulations ran beside this run
for most of its length (three to seven one-thread ngspice processes of the settling-run and
model-bench measurements below), so every bench in it ran slower than in the runs above, and the
CPU-minutes of the run are its own processes only. Every other row gave its figure. Each worst
figure of the README's table that the run gave is that of the run of 3052358 (lock_error_ps
15.59 / 23.23 / 9.382 ps, power 9.989 mW, model_agreement 10.2 %, duty_mismatch 1.437 %,
ripple_dj 13.14 ps among them). The detector and enable rows moved within the spreads measured
below (search_hold 2.240 mV, enable_droop 14.10 mV), and the new loop_crossover row reads
1.180 MHz at worst (fast). Read by `scripts/bench_minutes.py` with the timed-out
run left out:

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 52.4-54.2 | 102.7 | 60 (now 90) |
| model | 2 of 3 | 23.6-25.0 | 40.9 | 45 (now 90) |
| ripple | 1 | 47.6 | 25.8 | 60 (now 90) |
| pump | 3 | 7.9-8.7 | 32.9 | 40 |
| corrector | 69 | 1.1-7.8 | 174.2 (wall) | 15 |
| enable | 3 | 4.8-4.9 | 14.5 (wall) | 25 |
| detector | 9 | 1.7-2.7 | 19.6 (wall) | 15 |
| divider | 9 | 1.5-2.0 | 15.7 (wall) | 15 |
| pump_offset | 12 | 0.4-0.6 | 6.0 (wall) | 5 |
| bias_start | 12 | under 0.1 | 0.7 (wall) | 1 |
| oscillator | 3 | 2.1-2.8 | 7.0 (wall) | 12 |
| regulator | 3 | 0.1 | 0.3 (wall) | 3 |
| flow | 1 | 15.9 | 6.9 | 20 |
| logic | 1 | under 0.1 | under 0.1 | 3 |
| fault pump_half_current (pump) | 3 | 5.0-5.8 | 29.5 | 40 |
| fault div4_feedback (divider) | 3 | 1.4-1.5 | 4.4 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | under 0.1 | under 0.1 | 3 |
| pw_core: core | 15 | 3.0-7.7 | 66.6 (wall) | 15 |

The faults took 5.8 minutes against 12.2-15.2 in the runs of 3052358 and 0b9eacc, and their
model-row fault 29.5 CPU-minutes against 58.2-75.1. The model, loop and ripple benches' time-outs
are now 90 minutes, about three times their 32-40 minutes a corner in those runs, so that a loaded
or slower machine does not cut a run that would finish. No whole sign-off run was made with them. The model bench was run
again at typical alone, by `signoff sim` on a clean clone of 270ece8 with an empty HOME: it
finished in 10.6 minutes and 27.5 CPU-minutes, with coldstart_us 8.454, bandwidth_mhz 1.445 and
jitter_fs 562.7 (model; the jitter an estimate from .noise and the ISF), the figures of the run of
3052358.

The targets are still missed, by more than the cuts:

- CPU: about 413 CPU-minutes against 300 in this run, and 403-495 in the two runs before it.
  The cuts of this landing save about 35 CPU-minutes in the faults and about 4 in the detector,
  enable and noise runs, against a spread of about a fifth between two runs of one commit.
- Wall: 71.8 minutes against 40, with other work beside it; 55.8-68.3 in the runs before.
- No bench over 20 minutes a corner: the loop bench took 52-54 minutes here and 32-40 before,
  the model bench at typical over 45, and the ripple bench 48.

The run is bound by its CPU. What is left is the design's own work: the 84 corrector and core
runs on the extracted pw_core (about a third of the run), the loop bench's 3 us settling run,
whose cost the detector's and pump's edges set (breakpoint windows saved 26-32 % of its
iterations but moved lock_error_ps at slow by 0.86 ps, below), and the model bench's band table
(30 % of that bench at typical). The 60 mismatch samples would cost about a third as much in a
bench of their own that starts at the corner's lock voltage, which only a change of the locked
duty_mismatch row can bring.

### The run of 5adaeaa, with the merged extraction and the oscillator's new rows

One `bash .ci/run` of 5adaeaa on a clean clone with ../shared beside it and an empty HOME, on 8
cores with nothing else running, took 64.7 minutes and 471 CPU-minutes (`/usr/bin/time`). It
failed on two items, both since changed:

- duty_mismatch read 1.8905 % (input duty 75 %, sample 16) against 1.5. The run carried a re-arm
  in pw_rise for the stuck-low latch, merged in that commit without the mismatch samples being
  run on it. It was taken out in 50b4de0 (doc/failures.md, "Corrector's stuck-low latch"). The
  merged extraction without it read 1.4495 % (above).
- pw_core's fault layout_shared_track gave no catch, because `make layout` now extracts and the
  extraction itself refuses a layout that fails LVS, so the fault's build stopped before the LVS
  check. The fault now builds the GDS alone, and `signoff run signoff/pw_core.toml --only
  lvs,faults` on a clean clone of 50b4de0 catches it in LVS. The whole `signoff run signoff/pw_core.toml`
  on a clean clone of ca77549 ends SIGNOFF PASS in about 1.5 minutes on 8 cores.

No whole run of 50b4de0 was made. Every other row gave its figure, and each miss besides
duty_mismatch stands in signoff/pending. Read by `scripts/bench_minutes.py`:

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 39.3-41.6 | 103.3 | 90 |
| model | 3 | 15.3-33.6 | 81.9 | 90 |
| ripple | 1 | 33.8 | 26.0 | 90 |
| pump | 3 | 9.7-10.4 | 37.3 | 40 |
| corrector | 75 | 0.9-2.8 | 119.7 (wall) | 15 |
| oscillator | 9 | 4.4-7.5 | 49.7 (wall) | 15 |
| enable | 3 | 4.0-4.5 | 12.6 (wall) | 25 |
| detector | 9 | 1.9-2.4 | 20.0 (wall) | 15 |
| divider | 9 | 1.5-1.9 | 15.4 (wall) | 15 |
| pump_offset | 12 | 0.5-0.8 | 6.6 (wall) | 5 |
| bias_start | 12 | under 0.1 | 0.8 (wall) | 1 |
| regulator | 3 | 0.1 | 0.3 (wall) | 3 |
| flow | 1 | 14.9 | 10.7 | 20 |
| logic | 1 | 0.1 | under 0.1 | 3 |
| fault pump_half_current (pump) | 3 | 6.8-7.6 | 36.7 | 40 |
| fault div4_feedback (divider) | 3 | 1.7-2.0 | 5.4 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | 0.1 | under 0.1 | 3 |
| pw_core: core | 20 | 1.2-2.4 | 35.2 (wall) | 15 |
| pw_core: core_latch and its fault | 10 | 1.1-2.2 | 18.4 (wall) | 15 |

The merged extraction cut the corrector's runs to 119.7 wall-minutes for 75 runs (148-208 for 69
before) and the core's to 1.2-2.4 minutes a run. The oscillator's new rows (pushing, taps and the
window's Kvco at -40 and 125 C) took about 42 wall-minutes of runs more: nine runs of 4.4-7.5 minutes
against three of about 2.5. The latched-start rows and their fault, since taken out, cost about 18.
The targets are missed: 471 CPU-minutes against 300, 64.7 minutes against 40 (45 with the
crossing rows), and the loop (39-42), model (34 at typical) and ripple (34) benches over 20 minutes
a corner. The run is bound by its CPU. What was measured and not taken is above; the mismatch
samples started at the lock voltage (`make mismatch-lock`) would save about 17 CPU-minutes, but the
locked duty_mismatch row names the corrector bench. The README's table is still that of the run
of 3052358, since the run of 5adaeaa carried a design since changed.

### The run of 79dfc91, with the pump's complementary amplifiers

One `bash .ci/run` of 79dfc91 on a clean clone with an empty HOME and ../shared copied beside it,
on 8 cores with nothing else running, passed (exit 0) in 97.9 minutes: copwcl signed off OPEN,
every failing row on signoff/pending (duty_mismatch, osc_kvco_window, static_offset), its three
faults caught, and pw_core SIGNOFF PASS. Read by `scripts/bench_minutes.py` (CPU-minutes, or
wall-minutes where marked):

| bench | runs | minutes a run | minutes in all | the run of 37423c1 |
|---|---|---|---|---|
| loop | 3 | 57.2-59.2 | 147.2 | 86.2 |
| model | 3 | 26.9-48.2 | 125.6 | 71.0 |
| ripple | 1 | 40.3 | 29.0 | 16.4 |
| pump | 3 | 11.5-13.0 | 53.5 | 26.3 |
| corrector | 75 | 1.5-6.8 | 207.5 (wall) | 100.5 (wall), 69 runs |
| oscillator | 9 | 7.2-14.7 | 88.8 (wall) | 50.3 (wall) |
| enable | 3 | 7.8-8.8 | 25.3 (wall) | 13.5 (wall) |
| detector | 9 | 3.7-4.5 | 35.7 (wall) | 18.9 (wall) |
| divider | 9 | 2.9-3.5 | 28.6 (wall) | 14.4 (wall) |
| flow | 1 | 14.3 | 9.3 | 5.3 |
| fault pump_half_current (pump) | 3 | 7.2-8.1 | 48.5 | 25.5 |
| pw_core: core | 15 | 2.4-4.8 | 55.7 (wall) | 27.2 (wall) |
| pw_core: core_latch | 5 | 3.8-5.0 | 21.8 (wall) | 12.8 (wall) |

- The pump bench and its fault, which simulate no part of pw_core, took 2.0 and 1.9 times their
  CPU of the run of 37423c1, and the flow 1.75 times, so this machine ran about half as fast as
  that one. The benches with pw_core grew by the same factor (loop 1.7, model 1.8, core 2.0), so
  the larger extraction (107 instances for 212 fingers against 89 for 148) adds little beside it.
  The six new corrector runs of duty_fast_hot and settle_fast_hot took 2.3-4.1 wall-minutes each.
- The run misses the targets by more than before on this machine: 97.9 minutes against 45, and
  the loop, model and ripple benches over 20 minutes a corner. The loop bench's runs took 57-59
  minutes against its 105-minute time-out.

### The run of 37423c1, with the acquisition time-out and pw_core's latch mended

One `bash .ci/run` of 37423c1 on a clean clone with an empty HOME and ../shared copied beside it,
on 8 cores with nothing else running, passed (exit 0) in 53.4 minutes and 404 CPU-minutes
(`/usr/bin/time`): copwcl signed off OPEN, every failing row on signoff/pending (duty_mismatch,
osc_kvco_window, static_offset), its three faults caught, and pw_core SIGNOFF PASS with the new
latched-start rows and their fault. Read by `scripts/bench_minutes.py`:

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 32.6-34.4 | 86.2 | 105 |
| model | 3 | 14.9-27.5 | 71.0 | 90 |
| ripple | 1 | 22.8 | 16.4 | 90 |
| pump | 3 | 5.5-6.3 | 26.3 | 40 |
| corrector | 69 | 0.9-3.1 | 100.5 (wall) | 15 |
| oscillator | 9 | 4.6-7.3 | 50.3 (wall) | 25 |
| enable | 3 | 4.3-4.8 | 13.5 (wall) | 25 |
| detector | 9 | 2.0-2.3 | 18.9 (wall) | 15 |
| divider | 9 | 1.4-1.7 | 14.4 (wall) | 15 |
| pump_offset | 12 | 0.5-0.7 | 7.4 (wall) | 5 |
| bias_start | 12 | 0.1-0.2 | 1.5 (wall) | 1 |
| regulator | 15 | 0.1 | 1.8 (wall) | 3 |
| flow | 1 | 8.7 | 5.3 | 45 |
| logic | 1 | 0.1 | 0.1 | 3 |
| fault pump_half_current (pump) | 3 | 3.9-4.1 | 25.5 | 40 |
| fault div4_feedback (divider) | 3 | 1.7-1.9 | 5.2 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | 0.1 | 0.1 | 3 |
| pw_core: core | 15 | 1.1-2.2 | 27.2 (wall) | 15 |
| pw_core: core_latch | 5 | 2.1-3.2 | 12.8 (wall) | 15 |
| pw_core fault pw_rise_no_hold (core_latch) | 5 | 1.1-2.1 | 9.3 (wall) | 15 |

- The flow bench took 8.7 minutes and 5.3 CPU-minutes against 16.9 and 9.8, since at a placement
  density of 0.5 the router converges in four passes (doc/design.md). A slower machine had cut
  the bench at its old 20-minute time-out; it is now 45.
- The pump bench and its fault took 26.3 and 25.5 CPU-minutes against 29.3 and 32.5 (its held
  copies in a DC deck of their own, its oscillator fit at the window's five points, the detector
  fit's shorter search).
- pw_core gained the latched-start runs and their fault (22 wall-minutes of short runs), the
  corrector bench now runs on the redrawn block, and the pump fits the rails; the CPU is 2 minutes
  over the run of 86d764e in all.

The targets are still missed by as much as before: 404 CPU-minutes against 300, 53.4 minutes
against 40 (and the 45 that the crossing rows allow), and the loop (33-34 minutes), model (27.5 at
typical) and ripple (22.8) benches over 20 minutes a corner under the run's load. The levers
measured and not taken are in the section on the model and pump benches' runs.

Every figure of the README's table agrees with the run of 86d764e within its spread except these,
each explained: logic_bench now misses no case (the acquisition time-out), duty_mismatch reads
2.240 % against 1.491 % (a new draw of the kit's mismatch on the redrawn pw_core, pending, see
doc/failures.md), duty 0.639 % and settle 189.7 ns at slow (0.527 % and 177.7 ns) and core_duty
0.452 % (0.510 %) on the same redraw, and the flow's slack within 6 ps on the new placement.
The jitter estimate reads 520.6 fs with div's edge as three stages (model bench at typical,
schematic but for the extracted pw_core, an estimate from simulated sensitivities and device
noise).

### The run of 86d764e, with the faster oscillator fits

One `bash .ci/run` of 86d764e on a clean clone with an empty HOME and nothing beside it, on 8
cores with nothing else running, took 53.6 minutes and 402 CPU-minutes (`/usr/bin/time`): 46.4
minutes for copwcl's rows, 5.5 for its faults, and pw_core's run beside them (15.3 minutes for its
15 core runs). Every row passed or stood in signoff/pending except the fault
count_sync_no_falling, whose logic_bench row already failed on the listed case divider_limit_typ;
the fault now stands in signoff/pending as signoff asks, and no circuit changed for it. Read by
`scripts/bench_minutes.py`:

| bench | runs | minutes a run | CPU-minutes in all | time-out (minutes) |
|---|---|---|---|---|
| loop | 3 | 31.9-34.0 | 86.9 | 90 |
| model | 3 | 17.2-27.1 | 73.6 | 90 |
| ripple | 1 | 23.0 | 15.7 | 90 |
| pump | 3 | 6.3-7.0 | 29.3 | 40 |
| corrector | 69 | 0.9-2.9 | 89.4 (wall) | 15 |
| oscillator | 9 | 4.0-7.1 | 46.1 (wall) | 15 |
| enable | 3 | 3.6-4.7 | 12.7 (wall) | 25 |
| detector | 9 | 2.0-2.6 | 19.2 (wall) | 15 |
| divider | 9 | 1.4-1.6 | 13.5 (wall) | 15 |
| pump_offset | 12 | 0.4-0.6 | 6.1 (wall) | 5 |
| bias_start | 12 | 0.1 | 1.3 (wall) | 1 |
| regulator | 15 | 0.1 | 1.6 (wall) | 3 |
| flow | 1 | 16.9 | 9.8 | 20 |
| logic | 1 | 0.1 | 0.1 | 3 |
| fault pump_half_current (pump) | 3 | 5.2-5.4 | 32.5 | 40 |
| fault div4_feedback (divider) | 3 | 1.7-1.8 | 5.2 (wall) | 15 |
| fault count_sync_no_falling (logic) | 1 | 0.1 | 0.1 | 3 |
| pw_core: core | 15 | 1.4-2.4 | 28.3 (wall) | 15 |

Against the run of 5adaeaa the CPU fell by 69 minutes (471 to 402) and the wall time by 11
(64.7 to 53.6), although the run gained the divider's range sweep, the bias power-down copy and
the regulator's temperature and supply ends. The cuts come from the design:

- The varactor gates' bias resistors went from 30 to 7.5 kOhm, so the gates settle in about 15 ns
  and every oscillator fit's long runs are 120 and 80 ns (300 and 200 before) and the model's start
  run 240 ns. Alone at typical the loop bench took 22.1 CPU-minutes against 25.5 and the pump
  bench 7.5 against about 10; in this run the loop bench took 86.9 CPU-minutes against 103.3, the
  pump bench 29.3 against 37.3 and the model-row fault 32.5 against 36.7.
- The ripple bench's window is one ripple period (two before), and its fit is shorter: 15.7
  CPU-minutes and 23.0 minutes against 26.0 and 33.8.
- The corrector's 69 runs took 89.4 wall-minutes against 119.7 for 75, since the re-arm's
  temperature-end rows are no longer in the run and its runs shared the machine with fewer
  processes.

The targets are still missed: 402 CPU-minutes against 300 (102 over), 53.6 minutes against 40
(13.6 over, 8.6 over the 45 that the crossing rows allow), and the loop (32-34 minutes), model
(27 at typical) and ripple (23) benches over 20 minutes a corner under the run's load. Alone they
take 13-15, 12 and 7 minutes. The run is bound by its CPU: sharing 8 cores among 20-30 ngspice
processes also raised each bench's CPU by about a quarter over its figure alone (the model bench
at slow 19.8 against 15.7 CPU-minutes). The largest items left are the loop bench's 3 us
settling runs (about 10 CPU-minutes a corner alone), the model bench's band table (16 bands of
five 20 ns points, about 9.5 a corner) and the 60 mismatch samples of duty_mismatch (about 45).

Figures that moved against the README's earlier table, and why (each from this run, schematic
blocks with the extracted pw_core, jitter and phase noise as estimates):

- lock_typical and lock_corners: div now reaches the detector through two inverters on vdda, and
  the loop settles within a few ps of zero offset (doc/failures.md, fifth attempt).
- jitter 520.6 fs (484.4 in the run of 5adaeaa). By source (scripts/plot_noise.py on both runs'
  noise files) the oscillator's share rose from 125 to 145 fs, since the faster varactor gates
  pass more of the tail's noise (-113.84 dBc/Hz at 1 MHz against -115.06), and creg's noise shared
  by the oscillator and the dividers from 208 to 250 fs on the regulator's drive-mirror repair;
  creg's output noise on the sampling edge went from 225 to 232 fs and the pump's from 269 to
  272 fs.
- ripple_dj 6.6 ps on the regulator's drive-mirror repair and the new cml2cmos (13.7 before).
- power 10.75 mW at typical: cml2cmos's NMOS gain stages draw 0.6-1.3 mA more from vddr.

### Where a run's CPU goes

One extracted core run at typical (the core bench's deck from a sign-off run folder, alone, 140 s)
was profiled with `perf record`: 62 % of its samples are in the PSP model's evaluation
(psp103.osdi eval_0) and about 80 % in the model with its libm calls, and under 10 % in ngspice's
own solver and stepping. A run's cost is therefore its device count times its time points.

Sharing the cores costs little. Eight copies of that run at once took 151 s of CPU each (140 s
alone) and sixteen copies, twice the cores, 160 s each. The sign-off run's CPU is its work, and the
wall minutes follow from it on 8 cores.

Magic's extraction writes one device per gate finger, while a schematic device with ng fingers is
one PSP instance. The drawn pw_core had 208 devices against its schematic's 100 instances, and the
corrector bench on the schematic pw_core ran in 62-68 s against 140 s on the extraction.

### The model-row fault on the pump bench

The specification asks that one of the circuit faults move a row of the model. The fault
pump_half_current failed loop_bandwidth, so the sign-off run made the whole model bench again at
three corners (band table, every block fit, cold start) for one figure: 58-75 CPU-minutes in the
runs above. It now fails loop_crossover, which the pump bench prints from the model's pump and
filter fits and its own lock band (doc/design.md). The fits run after the pump deck, beside the
oscillator fit, so the bench still holds four ngspice processes at most. The locked loop_bandwidth
row stays on the model bench.

The table is from `signoff sim` runs of the pump bench, on a machine that other runs shared at a
load of 4-14. The run before the change is of 495edc5, and the runs after it are of 495edc5 with
the change. crossover_mhz comes from the model, with parameters from schematic block runs.

| run | corner | crossover_mhz | CPU-minutes | minutes |
|---|---|---|---|---|
| before | typical | | 8.9 | 5.7 |
| after | typical | 1.461 | 9.7 | 5.1 |
| after | slow | 1.529 | 9.3 | 4.9 |
| after | fast | 1.180 | 9.5 | 5.2 |
| fault | typical | 0.909 | 9.4 | 5.4 |
| fault | slow | 0.956 | 9.0 | 4.7 |
| fault | fast | 0.753 | 9.6 | 5.4 |

The three fit runs took 58 s together at typical, one process after the pump deck, and add no
wall time, since the oscillator fit is the longer chain (5 minutes against 3). The fault's three
runs take about 30 CPU-minutes against the model bench's 58-75.

The fault rows are from a copy of the project with tests/faults/pump_half_current.patch applied,
and every corner is below the row's 1.0 MHz. The slow corner is caught by only 4 %, and the model
bench agrees there: on the same copy it read bandwidth_mhz = 0.942 at slow (its cold start locked
on band 5 at 0.646 V, where the pump bench's search took band 4 at 0.575 V) in 14.5 CPU-minutes.

### The model bench at typical

The model bench at typical is the block fits, the cold start and the jitter estimate. We read the
CPU of every ngspice process from /proc during a `signoff sim` of the model bench at typical of
495edc5, beside other work at a load of about 5 on the 8 cores:

| part | runs | CPU (s) |
|---|---|---|
| fit, long oscillator run | 1 | 135.7 |
| fit, band table | 16 | 503.8 |
| fit, detector (16 transients) | 1 | 134.7 |
| fit, corrector on the extracted pw_core | 1 | 58.0 |
| fit, pump charge | 1 | 53.4 |
| fit, divider | 1 | 37.9 |
| fit, pump DC, preset, creg, filter | 4 | 5.7 |
| jitter, levels run | 1 | 155.6 |
| jitter, ISF runs | 2 | 400.0 |
| jitter, oscillator .noise | 4 | 35.5 |
| jitter, pump noise | 1 | 37.9 |
| jitter, edge noise | 1 | 42.0 |
| jitter, path switching | 1 | 50.0 |
| jitter, detector switching | 1 | 25.2 |
| jitter, held stages, filter and creg noise | 3 | 4.9 |
| all ngspice processes | | 1680 |

The fits take 55 % of the bench at typical and the band table alone 30 %. At the slow and fast
corners the bench is the fits alone, 15.6 and 16.0 CPU-minutes.

The pump-noise transient now ends at 20 ns (its pulses are read after the clock edge at 18 ns)
and the edge-noise transient at 4 ns (the divider edge comes at 2.85 ns). Their outputs are
bit-identical to those of the longer runs, and the two decks took 24.9 and 27.0 s against 37.3
and 42.1 s, run side by side with the old decks. That saves about 27 CPU-seconds, at typical only.

Measured and not taken:

- vddr forced at the level creg gave in the fit's long run, in place of creg, in the levels run
  and both ISF runs: 145.3 and 176.0 s against 186.5 and 233.3 s, with jitter_fs 562.728 against
  562.734 fs. It would put an ideal source where creg supplies cml2cmos and the dividers in the
  sensitivity runs, so it was left. In the detector and pump-charge fits it also moved the
  divider edge by 0.33 and 0.6 ps, against 0.02 and 0.03 ps at half the step.
- ISF step 1.25 ps (200 steps a cycle): isf_gamma_max 0.7049 against 0.7119 (0.7149 at 0.5 ps)
  and jitter_fs 562.655 against 562.734 fs, beyond the halved step's move.
- The levels run started from the fit's settled band-8 levels and run 200 ns: jitter_fs 563.604
  fs, 0.87 fs off.
- The band table's points stop at 20 ns while the last edge read comes by 15.4 to 17.6 ns, and no
  earlier stop holds at every corner.

### The model and pump benches' runs cut

The detector fit now finds each wide-flag threshold by a search that starts at 240 ps and
brackets the flag's change on the bisection's own 20 ps grid (8-10 runs in place of 14). The pump
bench runs its two held pump copies in a DC deck of their own (benches/pump_dc.sp), so its two
lock transients carry only the chain under test, and its oscillator fit's points are the five
window points, so two short runs at vmid plus and minus 0.15 V are gone. We measured each
ngspice run's CPU (user and system, `/usr/bin/time` in a wrapper on the path) in `signoff sim`
runs of both benches before (09707b1) and after (0d43d7a) the change, with at most two of
these runs at a time and other work at a load of 6-11 on the 8 cores, so a run's CPU carries
about 10 % of spread:

| bench, part | slow before (s) | slow after (s) | typical before (s) | typical after (s) |
|---|---|---|---|---|
| model, detector fit | 180.1 | 109.6 | 142.4 | 58.1 |
| model, band table and start run | 786.7 | 708.1 | 746.2 | 729.8 |
| model, other fits | 182.9 | 153.7 | 145.8 | 147.0 |
| model, jitter runs | | | 650.3 | 641.2 |
| model, bench's cpu_minutes | 19.4 min | 16.7 min | 28.9 min | 26.9 min |
| pump, lock deck (DC deck after) | 164.6 | 100.1 | 136.6 | 96.9 |
| pump, oscillator runs | 282.6 | 233.1 | 274.7 | 255.0 |
| pump, pump and filter fits | 70.5 | 63.6 | 59.9 | 68.2 |
| pump, bench's cpu_minutes | 8.7 min | 7.1 min | 8.4 min | 7.4 min |

Only the detector fit and the pump bench's lock deck and oscillator runs changed, so the other
rows show the load's spread. With the same cuts at the fast corner and in the model-row fault's
three pump runs, the sign-off run saves about 4 CPU-minutes on the model bench and about 9 on the
pump bench and its fault, against the 102 it is over. Every figure both benches print, and every
fitted parameter of the model bench, is that of the run before, except in the pump bench's held
copies and lock runs: match_pct 3.37565 against 3.37566 % (slow) and 2.72842 against 2.72843 %
(typical), and at typical charge_lock_fc 0.19249 against 0.19203 fC and static_offset_ps 8.554
against 8.558, the lock run's numerical spread. The fast corner was not run.

Measured and not taken, since they move figures beyond their spread:

- The band table and the pump bench's short runs kicked from both sides to the start run's swing
  (8 mA a side for 50 ps at slow) and read over edges 12 to 36 in 12 ns runs (section "Oscillator's
  slow nodes and the band table"). The 16 band runs then took 347 s of CPU against 641 s at slow (schematic, d852979), and
  the pump bench 5.7 CPU-minutes against 8.7 with the cuts above (050268d), but the
  model's cold start at slow locked on band 5 at 0.649 V instead of band 4 at 0.580 V (bandwidth_mhz 1.599 against
  1.549), and the pump bench's f(vctrl) moved by up to 2.5 MHz and crossover_mhz by -0.7 %.
- The pump charge fit at a 10 ps step moved its up pulse current by -0.13 %, and read at the third
  reference edge (21.6 ns runs) by +0.02 %, against 0.01 % between 5 and 2.5 ps.

## Settling run: start and step size

The loop bench places the settling run's start at the first compared reference edge and reads
the placement back. With the resized filter the start error read 299.8 / 300.1 / 299.7 ps at
typical / slow / fast for 300 ps (`signoff sim` of the loop bench at each corner). The step check
was run once at each corner on the earlier filter (6.5 kOhm, 63 pF, 4.5 pF), with the 2 us
settling run repeated at half the largest step (`scripts/loop.py --part settle --step-check`):
lock_error_ps moved by -0.36 / -0.63 / -0.24 ps, under the 1 ps asked.

We checked whether the 3 us run and its 20 ps step are more than the row needs, at typical on the
resized filter (copies of a `signoff sim` run folder, schematic):

| largest step | 20 ps (kept) | 30 ps | 40 ps |
|---|---|---|---|
| lock_error_ps | 20.24 | 20.30 | 20.96 |
| settle_start_error_ps | 299.8 | 306.6 | 303.2 |
| model_error_settle_pct | 1.82 | 2.54 | 2.66 |
| CPU of the run | 11.7 min | 9.3 min | 8.5 min |

- 40 ps moves lock_error_ps by 0.72 ps, more than the half-step check's spread.
- 30 ps saves a fifth of the run, since the edges set the step more often than the cap does
  (at 20 ps, 16,844 accepted and 1,464 rejected points in 300 ns, 90 % of the time in device
  loads; KLU made no difference). It was not taken.
- Cut at earlier cycles, the same run reads 20.83 ps at 2.44 us, 20.48 at 2.65 us and 20.32 at
  2.85 us. The loop is still settling onto its -20 ps offset until about 2.8 us, so the run keeps
  its 3 us.

We then tried to keep the fine step only round the edges and let it grow between them. ngspice's
largest step cannot change during a run, so the windows were made of breakpoints. Pulse sources
that drive nothing, moved onto the placed reference by the control section, put a corner every
100 ps round each reference edge (and every 50 ps before the placement), with 200 ps as the
largest step elsewhere. After a breakpoint
ngspice cuts the step to a tenth of the gap to the next one and doubles it from there, so a
100 ps spacing holds the step to about 40 ps at four points a gap. Window A spans 750 ps before
to 750 ps after the reference edge, window B 750 ps before to 1550 ps after. The decks were run
alone with `ngspice -b` in copies of the run folders (schematic, settling run only): at typical
the deck of a `signoff sim` run of the loop bench, at slow and fast those of
`scripts/loop.py --part settle` in the set-up of a `signoff sim` run, all on commit 495edc5. The
record column compares each run's phase errors with the 20 ps run's, cycle by cycle.

| corner | step | lock_error_ps | lock_drift_ps | start error (ps) | record, rms / largest (ps) | Newton iterations |
|---|---|---|---|---|---|---|
| typical | 20 ps (kept) | 15.59 | 0.20 | 299.4 | | 500,585 |
| typical | 10 ps | 14.70 | 0.11 | 300.0 | 0.89 / 2.2 | 777,588 |
| typical | window A | 15.45 | 0.10 | 298.8 | 0.98 / 3.2 | 346,820 |
| typical | window B | 15.01 | 0.12 | 298.8 | 1.20 / 3.8 | 362,320 |
| slow | 20 ps (kept) | 23.23 | 1.64 | 300.1 | | 491,729 |
| slow | 10 ps | 22.90 | 1.69 | 299.8 | 0.54 / 1.9 | 776,421 |
| slow | 30 ps | 25.15 | 1.97 | 300.5 | 1.63 / 4.3 | 411,451 |
| slow | window A | 24.09 | 1.31 | 299.7 | 1.45 / 4.5 | 345,282 |
| slow | window B | 22.58 | 1.14 | 299.7 | 1.87 / 4.8 | 362,090 |
| fast | 20 ps (kept) | 9.38 | -0.01 | 300.0 | | 520,405 |
| fast | 10 ps | 9.05 | -0.01 | 299.8 | 0.36 / 1.7 | 784,360 |
| fast | 30 ps | 9.22 | 0.00 | 297.9 | 0.41 / 2.2 | 435,565 |
| fast | window A | 8.95 | -0.01 | 300.9 | 0.57 / 2.1 | 352,159 |
| fast | window B | 8.95 | -0.01 | 300.9 | 0.57 / 2.2 | 378,045 |

The load on the machine changed from 1 to 20 during these runs, so the CPU of a run ranged from
1.2 to 1.7 ms an iteration and the iterations stand for it. Side by side at typical, the 20 ps
run took 704.8 s of CPU and window A 487.2 s. Neither window was taken:

- They save 26-32 % of the iterations, not half. The edges set most of the cost: with a 200 ps
  largest step and no windows the typical run still took 304,016 iterations and rejected 19,929
  points, against 11,912 at 20 ps, since trtol=1 holds the step fine over every edge and the
  larger steps between them need more iterations a point.
- Window B reads lock_error_ps within 0.32 ps of the 10 ps run at every corner, but its record
  departs from the 20 ps run's by more than the 10 ps run's does, lock_drift_ps at slow moves
  by -0.50 ps against +0.05 ps for the half step, and model_error_settle_pct at typical (read
  with that run's model parameters) is 2.06 against 1.73 at 20 ps and 1.59 at 10 ps. Window A
  moves slow's lock_error_ps by +0.86 ps.
- Slow's lock_error_ps is steep in the step (22.90, 23.23 and 25.15 ps at 10, 20 and 30 ps),
  since that loop still moves by 1.6 ps across its last 64 cycles.
- At typical, a largest step of 100 ps with no windows read 15.48 ps in 325,674 iterations, but
  its record departed from the 20 ps run's by up to 6.1 ps while the divider edge ran ahead of
  the reference's own breakpoints. 1 ns read 17.04 ps. With a window from 450 ps before to
  750 ps after the edge, a 50 ps spacing read 15.16 ps in 367,213 iterations, trtol=3 and 7
  read 17.16 and 19.74 ps, and windows taken away at 1.2 us left departures of 9.6-14 ps where
  the divider edge, 30 ps ahead of the reference, lost them.
- A pulse source whose first corner lies beyond the alter never takes its new delay, so such a
  source must start at time 0.

## Corrector and core benches: largest step and window

The corrector bench (450 ns) and the core bench (500 ns) cap ngspice's step at 30 ps. The duty
error was read at the typical corner, input duty 50 %, on the extracted pw_core, with the bench's
largest step set to 10, 20, 30 and 40 ps (copies of a `signoff sim` run folder, one run each):
0.406, 0.355, 0.278 and 0.431 %, and 0.378 % at 40 ps with trtol=1. The figure moves by up to
0.08 % from the 20 ps figure and in no one direction, so it carries about that much numerical
spread at any of these steps; settling read 153.5 ns at 10-30 ps and 151.5 ns at 40 ps. Gear integration
at 40 ps read 0.538 % and 207.6 ns, so the bench keeps trap. The sampling-switch load is
one instance of 16 parallel devices (m=16) rather than 16 instances, the same device and
junctions, which saves 15 model evaluations a step.

A second look asked whether a 40 ps step and a shorter window would cut the 69 corrector runs,
the largest share of the sign-off run's CPU. Neither does, and the bench is unchanged:

- The step is set by the truncation error, not by the cap. At 40 ps ngspice takes 2-10 % fewer
  iterations than at 30 ps (typical 25 / 50 / 75 %, slow, fast), and duty_error_pct moves by
  -0.016 / +0.149 / +0.084 / -0.087 / -0.005 %.
- The duty rings after it first enters 50 +- 1.5 %. At typical it enters about 153 ns after the
  enable, falls to about 48.7 % near 190-210 ns, comes back to 49.85 % near 290 ns and reaches its
  final value only near 380-400 ns. At slow it enters at 284 ns and is still creeping at 430 ns.
  Cut at the settling time plus a hold of 40 / 80 / 120 / 160 / 200 ns and 40 ns of measuring
  window, the recorded typical waveform reads 1.212 / 0.679 / 0.199 / 0.172 / 0.260 % against
  0.284 %. Only a 200 ns hold stays within the spread, and it saves 5-8 % at typical and nothing at
  slow. A stop on a steady 20-cycle mean fired at 390-400 ns in 4 of 10 cases and never in the rest.
- 90 % of a run is device evaluation, mostly the 215 transistors of the extracted pw_core. Saving
  only the vectors read changed nothing, and looser tolerances (trtol=14, reltol=2e-3) cut 9-22 %
  of the iterations but moved the duty by up to 0.1 % and, together, the settling to 211.6 ns.

The window is therefore set by the corrector loop's ring, which the corrector's repair over the
whole temperature range will change. Until then its runs cost what they did.

The ring came from the replica's capacitor, which went to ground, and from the pump's bias
starting only at the enable (doc/failures.md, "pw_core layout and extraction"). With both mended
and pw_core redrawn in wider fingers (146 extracted devices against 208), the loop settles within
0.08 % of its final duty by 147 ns after the enable at typical and 286 ns at slow. The corrector
bench now runs 350 ns and the core bench 340 ns, each measuring its last 40 ns, and the model's
corrector fit 300 ns. Runs of the same design to 450 ns, cut at 300, 320 and 450 ns, read 0.422 /
0.363 / 0.267 % at slow, 0.346 / 0.349 / 0.343 % at fast and 0.179 / 0.180 / 0.198 % at typical,
with the settling time the same at every stop. The 350 ns bench reads 0.315 % at slow, within
the 0.08 % spread of the 450 ns figure. One corrector run at typical takes 76.9 s of CPU alone against 121.6 s,
one core run 73.0 s against 115.1 s.

### Parallel fingers merged

Magic writes one device per gate finger, so the drawn pw_core extracts as 146 transistors, while
its schematic has 87 instances. `make layout` now passes the extraction through
`scripts/merge_fingers.py`, which joins the fingers of one drawn device (same model, gate, bulk,
width and length, and the same pair of source and drain nets) into one instance with `m` set to
the finger count and the fingers' mean junction areas and perimeters; the wire capacitances and
resistors of the extraction stay as they are. The kit's mismatch model then draws a group's length
and width steps once rather than once a finger, so the merged netlist carries slightly more
mismatch. LVS and the
extraction checks of `signoff run signoff/pw_core.toml --only lvs,pex` pass on it. The corrector
bench at typical, input duty 25 / 50 / 75 %, on 46fd93a (`signoff sim`, one run each):

| netlist | duty_error_pct | settle_ns | vc_end (V) | CPU of the three runs |
|---|---|---|---|---|
| a device per finger | 0.50966 / 0.18549 / 0.09745 | the same | 0.4405-0.4431 | 337.6 s |
| fingers merged | 0.51457 / 0.18548 / 0.097452 | the same | 0.4405-0.4431 | 203.2 s |

The 60 mismatch samples of duty_mismatch on the merged netlist (`signoff sim signoff/copwcl.toml
corrector --corner typ_1p20V_27C --at duty_in=25,50,75 --samples 20`, on 43397d1) read 1.4495 % at
worst (input duty 25 %, sample 18) against 1.437 % (sample 13) on the netlist with a device per
finger in the sign-off run of 3052358, and took 54.9 CPU-minutes for 63 runs (52 s a run).

### Mismatch samples started at the lock voltage (`make mismatch-lock`)

The corrector bench starts vc at pw_start's preset and spends its first 150-290 ns settling, which
every one of duty_mismatch's 60 samples repeats. The bench corrector_lock (benches/long.toml) is the
corrector bench with the same instances in the same order, so a sample draws the same devices,
started by `.ic` at the typical lock voltage (vc 0.4425 V) with the enable at 1 ns, and run to
250 ns with its last 40 ns measured. Both runs were made side by side on 43397d1, at typical with
20 samples at input duty 25, 50 and 75 % (run folders on the merged netlist):

| bench | worst duty error | CPU (user) | wall, side by side |
|---|---|---|---|
| corrector (the locked row's bench) | 1.4495 % (duty 25, sample 18) | 3271 s | 11.8 min |
| corrector_lock | 1.3725 % (duty 25, sample 18) | 2272 s | 9.9 min |

Sample by sample, corrector_lock minus corrector reads -0.011 +- 0.047 % at input duty 25 %,
-0.006 +- 0.032 % at 50 % and -0.013 +- 0.031 % at 75 % (mean and standard deviation over the 20
samples), and at most 0.084 % apart, within the bench's 0.08-0.1 % numerical spread measured
above; the same samples are the worst at each duty. The lock start saves 31 % of the samples' CPU,
not more, because vddr recovers slowly after the enable (creg 1.088 V at 25 ns, 1.094 V at 325 ns)
and the duty creeps by about 0.1 % over 130-230 ns. The locked duty_mismatch row names the
corrector bench, so the sign-off run keeps it there; corrector_lock stays a make target.

## Short deck benches: largest step

The detector, divider and enable benches capped ngspice's step more tightly than their figures
need. We raised the caps in commits 3778bef (detector) and 00771b2 (enable). The divider's
raise (84b901b) was measured and taken back, below.
The new decks were run by `signoff sim` of those commits at the three corners, at -40 and 125 C
of each where the rows use them (schematic). The old decks were run as copies of those run
folders with only the tran lines set back, and again at half the old caps (`ngspice -b`,
schematic). CPU is that of one run at typical and 27 C, with the old and new deck run side by
side so that both saw the same load (`/usr/bin/time`):

| bench | largest step, old | largest step, new | CPU a run, old | CPU a run, new | runs in a sign-off run |
|---|---|---|---|---|---|
| detector | 50 ps (wide flags), 200 ps (hold, to 1.2 us) | 100 ps, 500 ps (hold, to 1.152 us) | 93.3 s | 80.4 s | 9 |
| divider | 7 ps | 10 ps | 69.8 s | 58.6 s | 12, with the div4_feedback fault |
| enable | 10 ps | 12.5 ps | 176.4 s | 153.2 s | 3 |

The detector and enable caps save about 3.1 CPU-minutes of a sign-off run, under 1 %. Most points come from the
sources' edges rather than the cap, so larger caps save less. The detector's hold run took
13,964 points at 200 ps against the 6,000 that the cap alone gives, and 11,863 at 500 ps over
the same 1.2 us.

In the detector bench wide_lead, wide_lag and wide_aligned read 1, 1 and 0 at all seven points
with the old and new caps, and at the three points run at half the old caps. The hold run now
stops at 1.152 us, just after its window. vctrl_drift_mv reads:

| corner | temperature | old caps | new caps | half the old caps |
|---|---|---|---|---|
| typ_1p20V_27C | 27 C | 0.1575 | 0.1591 | 0.1575 |
| typ_1p20V_27C | -40 C | 0.3417 | 0.3392 | |
| typ_1p20V_27C | 125 C | 0.1901 | 0.1914 | |
| slow_1p14V_125C | 125 C | 2.2505 | 2.2401 | 2.2372 |
| slow_1p14V_125C | -40 C | 8.1150 | 8.1126 | 8.1149 |
| fast_1p26V_m40C | -40 C | 0.5762 | 0.5763 | |
| fast_1p26V_m40C | 125 C | 0.3920 | 0.3898 | |

At slow and 125 C the drift reads 2.2505, 2.2372, 2.2331, 2.2401 and 2.2344 mV with the hold
run's cap at 200, 100, 400, 500 and 1000 ps. It therefore carries about 0.017 mV of numerical
spread there, more than the 0.01 mV found before, and 500 ps moves it by less than halving
200 ps does.

In the divider bench count_ok reads 1 and fmax_ghz 2.8 GHz (2.2 GHz at slow and -40 C) at every
point with both caps. The stage delays move by up to 0.37 ps (cml2cmos at fast and 125 C) and
the 2 GHz duty by up to 0.04 %, while halving the old cap moves the delays by up to 0.11 ps
(typical, and slow at -40 C). With the div4_feedback patch applied to a copy, the new deck reads
count_ok 0 at typical. The divider bench nevertheless keeps its 7 ps cap. At 10 ps the
first stage's sweep, whose 2.2-2.8 GHz cycles decide whether the copy divides, gets 36-45 steps a
cycle, under the 50 a cycle of the fastest signal that frequency measurements need, and the
change saved about 2.2 CPU-minutes.

In the enable bench count_error reads 0 and recovery_ns moves by at most 0.002 ns:

| corner | droop_mv at 10 ps (old) | at 12.5 ps (new) | at 5 ps |
|---|---|---|---|
| typ_1p20V_27C | 11.8531 | 11.8573 | 11.8465 |
| slow_1p14V_125C | 14.1002 | 14.1036 | 14.0960 |
| fast_1p26V_m40C | 10.6189 | 10.6299 | 10.5969 |

A 20 ps cap read 11.8811 mV at typical, four times the move of the halved step, and was not
taken. Also measured and left:

- The oscillator bench's 37 runs of 10 ns take 2,031 points each at its 5 ps cap, 91.6 s of
  CPU a corner at typical. The cap gives the 50 steps a cycle at 4 GHz that its frequency rows
  need, and 20 periods after the 4 ns start-up reach 9.7 ns at 3.6 GHz.
- The pump_offset bench takes 20.2 s a run (typical, 125 C, 1.14 V), about 4 CPU-minutes for its
  12 runs. Its step and trtol were set against a 5 ps step, and each run ends with its window.
- trtol=1 in the detector bench took more points (2,763 against 2,157 in the first wide-flag run).
- Saving only the vectors that the divider bench reads took 68.3 s against 69.8-77.1 s with every
  vector, within the load's spread.
- The wide-flag runs read the flag over their last two of ten reference cycles, and the first
  pulse ends by 35.7 ns of a 45 ns run. Shorter runs would move those windows or save about 1 s.

## Oscillator's slow nodes and the band table

The varactor gates' bias resistors are now 7.5 kOhm (30 kOhm before), so the gates settle in
about 15 ns rather than 61 ns. A 300 ns run at band 8, 0.575 V, typical (the loop bench's start
run, ngspice alone) read 3942.2 / 3939.7 / 3939.6 MHz over 20-40 / 60-80 / 80-100 ns with the new
resistors against 3955.5 / 3945.5 / 3943.4 MHz with the old, and both drift by about 0.3 MHz every
100 ns after that as the tap filters recover the charge the gates drew. The loop and pump benches'
start run is therefore 120 ns and their lock-band run 80 ns, which took 68 and 46 s of CPU
against 164 and 111 s at typical, and the loop bench at typical took 22.1 CPU-minutes against
25.5 (each bench alone, `signoff sim`). The model bench's start run enables the oscillator, which
starts 86-139 ns after its enable (fast to slow), so it runs 240 ns. The paragraphs below were
measured with the 30 kOhm resistors.

Every fit starts with a long run whose settled levels start the short runs, and the loop
bench's fit adds a run at the lock band. Two ways to simulate less were measured at typical and
not taken:

- A vctrl step inside one run, from settled levels at 0.30 V to 0.4375 V: 0.81-0.83 of the
  frequency step comes at once, and the rest with a time constant of 61-63 ns (bands 0, 8 and
  15), since the step couples through the varactors onto the AC-coupled gates. A point within 1 %
  of its step would need about 180 ns against the 20 ns fresh runs, so the band table keeps one
  fresh run a point, now one ngspice process a band.
- A kick from both sides of the tank to its settled swing, so that a point reads edges 12 to 36
  of a 12 ns run: the frequency is within 0.5 MHz of its value at 30 ns from edge 8 on, where
  the 1 mA kick's growth takes about 30 cycles. At slow the table moved by -4.9 to +1.0 MHz and
  its residual against the start run from +3.90 to +1.24 MHz, and the cold start changed band
  (section "The model and pump benches' runs cut"), so the 20 ns points stay.
- A 100 ns lock-band run in place of 200 ns moved f0 by +1.2 MHz, Kvco from 558.3 to 559.7 MHz/V
  and the predicted lock voltage by -2.2 mV, since the slow nodes still drift 0.08 MHz every 10 ns
  at 200 ns.

The fresh 20 ns points read within +3.5 / +0.7 / -1.8 MHz of the settled frequency at 0.30 V
(bands 0, 8, 15), with slopes +2.6 / +0.4 / -1.0 % off. The model's growing gap of review K16 is
therefore more likely dynamic than a table error: about 0.82 of Kvco acts at once and the rest
after a few hundred ns, which at the 1.37 MHz crossover gives about 0.96 of Kvco and about 4 deg
less margin than the model's (an estimate from these runs, not a model run).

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

## Model against the run from lock over 20 cycles (`make loop-long`)

The loop bench compares the model's step with the whole transistor IP over ten reference cycles
from lock. `make loop-long` makes the same run over 20 cycles at typical, once at the band the
search finds and once with the band preset one code up, each started at its own band's lock
voltage with the 300 ps step, and compares the model's step with each. Both ran side by side on
commit 7f99517 (schematic, pw_core from its extraction, one ngspice process each), each in about
16 CPU-minutes: a 4.4 minute fit, a 7.2-7.4 minute 20-cycle run and the block fits.

The search found band 7, so the second run is at band 8. The model's gap in % of the step:

| cycle | band 7 (found), lock at 0.601 V | band 8 (one up), lock at 0.670 V |
|---|---|---|
| 5 | 9.7 | 11.7 |
| 10 | 16.6 | 22.1 |
| 15 | 19.5 | 27.5 |
| 18 | 20.0 | 28.7 |
| 20 | 20.1 | 28.9 |
| phase error at cycle 20, transistors / model | 68.7 / 8.4 ps | 98.4 / 11.6 ps |

The earlier record (design review row K16, with the 30 kOhm varactor gate resistors) found band 6
at typical. Its gap grew by about 1.2 points a cycle to 10.8-11.2 % at cycle 20, and with the band
one code up (band 7, lock at 0.615 V) it passed 20 % at cycle 12 and reached 26.2 % at cycle 20.
Now the gap grows by about 2 points a cycle at first and then levels off. At the found band it
passes 20 % at cycle 18 and is largest at cycle 19 (20.09 %, 20.08 % at cycle 20). One band up it
passes 20 % at cycle 9 and still grows by 0.04 points in the last cycle (28.92 % at cycle 20).

The transistors' phase falls more slowly than the model's. We read the cause from the runs'
printed figures, not from a model run. Against the fit's f(vctrl), the transistor oscillator runs
1.00 MHz low at the first compared cycle and 1.42 MHz low at cycle 20 (band 8: 0.58 MHz high, then
0.52 MHz low). The model's curve is moved onto the check point, which read 1.91 MHz above the fit
(3.76 MHz at band 8). The model's oscillator therefore runs about 3 MHz (band 8: about 4 MHz) above
the transistors', which is 6-8 ps of phase a reference cycle, or 2-2.7 points of the step. The
check point is a 20 ns run from the lock-band run's levels, and the fit's own osc_residual_mhz
(-4.06 and -3.90 MHz, the 80 ns lock-band run less the short run at the same point) is of that
size. Carrying that residual in the model's tuning was not tried here.

## Supply ripple on the sampling edge (bench `ripple`)

The ripple bench runs the whole transistor IP at the slow corner, started in lock with the
corrector settled, once with 12 mV peak at 20 MHz on vddc and once without, as two ngspice
processes, and takes the peak-to-peak of the difference in clk_adc's falling edges over two ripple
periods. Its `signoff sim` run at the slow corner read 13.04 ps (13.04 and 12.88 ps in the two
periods) against 15 ps, with 3.9 mV pp left on vddr, on the schematic pw_core. With the largest
step halved from 2.5 ps to 1.25 ps (`scripts/ripple.py --step-check`, run once, 61 minutes) it read
13.05 ps. On the extracted pw_core the bench reads 13.71 ps. There the largest step was raised
from 2.5 ps to 5 ps, measured through `signoff sim` with the step given on the command line:

| largest step | dj_pp_ps | per period | shift at cml2cmos / pw output (ps) | CPU of the bench |
|---|---|---|---|---|
| 2.5 ps | 13.709 | 13.71 / 13.53 | 5.342 / 11.17 | 34.7 min |
| 4 ps | 13.704 | 13.70 / 13.53 | 5.327 / 11.16 | 25.3 min |
| 5 ps (now) | 13.701 | 13.70 / 13.53 | 5.314 / 11.15 | 21.2 min |

The figure moves by 0.008 ps and each stage's shift by at most 0.03 ps. The stage shares below
are from the schematic run at 2.5 ps. The 20 MHz part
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

With creg's drive mirror mended (doc/failures.md) the bench at the specification's 20 MHz reads
**7.87 ps pp** (7.87 and 7.67 ps in the two periods, 13.70 ps before), with 2.13 mV pp left on vddr.
The stage shifts are 0.71 ps at the oscillator, 1.48 ps at cml_div2, 4.28 ps after cml2cmos,
4.99 ps at the tap and 6.51 ps at pw_core's output. This is one `signoff sim` run at the slow
corner of the bench's own command with `--workers 2` (scripts and cells as in 6a4277b, extracted
pw_core, schematics elsewhere): fit 6.0 minutes, the pair 5.8 minutes, 18.1 CPU-minutes in all.

The bench's window is now one ripple period after the 50 ns of settling, since the periods read
alike (13.72 and 13.58 ps, 13.723 over both, in the sign-off run of 5adaeaa; 7.87 and 7.67 ps
above). With the oscillator's faster varactor gates as well, the bench at slow reads **7.902 ps
pp** with 2.19 mV pp on vddr, in 6.8 minutes and 12.7 CPU-minutes (fit 2.6 minutes, the pair 4.2;
`signoff sim` of the bench alone on 76bab3f).

### Ripple at 5 MHz (`make ripple-5mhz`)

The ripple frequency and the number of periods in the window are arguments of the bench
(`scripts/ripple.py --ripple-mhz 5 --periods 1`), which `make ripple-5mhz` runs at the slow corner
outside CI. With creg's drive mirror mended, one run at 5 MHz with one 200 ns period read
**11.76 ps pp** on the sampling edge (19.8 ps before the repair), with 1.05 mV pp left on vddr from
24 mV pp on vddc. The stage shifts were 4.04 ps at the oscillator, 6.88 ps after cml2cmos, 8.72 ps at
the tap and 10.35 ps at pw_core's output. The run used the bench's command with `--workers 2`, at
commit 0405378, with the extracted pw_core and schematics elsewhere. Its fit took 6.2 minutes and
the two 283 ns runs about 10 minutes of wall time each, side by side. The bench then stopped on the
supply-tone fit, whose length check failed on a window of exactly one period, so the figures above
were read from that run's waves with the mended measurement of 6a4277b.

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
54 mV above vc and idle 23 mV, and the duty reads 51.63 %. Both were put down to the delay
stage's range over temperature, not the drawing. The ff case was the pump amplifiers' input range
and holds since (the corrector after the pump's complementary amplifiers, below); the ss case
stays under `crossings` in signoff/pending.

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

### After the pump, bias and divider-bench repairs

The pump (two complementary dump followers, sink cascodes from a diode of their own), bias (output
cascode from its own diode stack, start-up threshold between the starved and the running core) and
the divider and enable benches' drive (0.24 V a side through cml_div2's 800 Ohm loads) were mended
at their causes (doc/failures.md). `make crossings` was then run again for the benches of those
blocks on the merged tree: bias_start, pump_offset, detector and divider at the four crossings, the
pump bench at ff, 1.14 V, 125 C, and the enable bench at ss, 1.14 V, -40 C. The rows with `at`
points ran at -40 and 125 C (and 1.14 and 1.26 V) of each crossing's process and passives, so each
cell below is the worst of those points. The figures are schematic `signoff sim` runs.

| bench | row | limit | slow, 1.14 V, -40 C | fast, 1.14 V, 125 C | ss MOS, bcs RC, 1.14 V, 125 C | ff MOS, wcs RC, 1.26 V, -40 C |
|---|---|---|---|---|---|---|
| bias_start | bias_core_* | at least 6 uA | 9.52 | 12.44 | 12.36 | 9.62 |
| bias_start | bias_startup_* | at most 10 nA | 0.061 | 0.49 | 0.044 | 0.66 |
| pump_offset | static_offset | at most 10 ps | 57.9, missed | 42.5, missed | 66.3, missed | 49.1, missed |
| detector | search_hold | at most 10 mV | 8.12 | 0.89 | 0.69 | 2.25 |
| detector | wide flags | 1, 1, 0 | met | met | met | met |
| divider | divider_count | at least 1 | 1 | 1 | 1 | 1 |
| pump | spur | at most -42 dBc | not run | -71.55 | not run | not run |
| enable | enable_count | 0 | 117, missed | not run | not run | not run |

- bias no longer has a starved state: started from it by .ic, or after a 10 us supply ramp, the
  core runs at 23.6 uA at ss, bcs, 1.14 V, 125 C, and search_hold there reads 0.69 mV (185 mV
  before).
- The pump bench at ff, 1.14 V, 125 C reads a static offset of 6.9 ps at the lock voltage (68 ps
  before) with up and dn 6.0 % apart. The pump_offset bench, which holds vctrl at the window's ends,
  reads 42.5 ps there at 0.85 V, and its worst over the crossings is 66.3 ps (ss, bcs, 1.14 V,
  125 C, 0.30 V). The row static_offset stays pending (doc/failures.md).
- divider_count holds at every crossing at -40 and 125 C with the bench's new drive. The enable bench
  at ss, 1.14 V, -40 C miscounts 117 cycles: there vddr sits at about 0.995 V with the corrector on
  the same rail, and cml2cmos, which needs about 0.23 V a side at 1.026 V, no longer toggles at
  0.24 V (div rises 5 times in 260 ns). With the chain's failure to divide 4.1 GHz at ss, bcs,
  -40 C (doc/failures.md), this is cml2cmos's gain at ss and cold, listed under `crossings`.

The loop bench was run once at ff, 1.14 V, 125 C, outside CI (`signoff sim benches/crossings.toml
loop --corner fast_1p14V_125C`, schematic, 16.7 minutes, 27.3 CPU-minutes): lock band 9, lock at
0.587 V, lock_error_ps 10.18 with a static offset of +10.2 ps (the model's +11.6 ps), count_error 0,
model_agreement 13.3 %, 10.09 mW. Before the bias repair the same run's pump fit read 42 uA of up
current there (bias starved after the supply ramp) and the bench stopped.

### After the regulator repair

creg's drive mirror and integrator were mended (doc/failures.md), and the regulator bench now also
prints vddr's regulation error and the pass's Vds and Vdsat, with crossing rows at both temperature
and supply ends. Its `signoff sim` runs at typical, slow and fast and at the four crossings, each at
-40 and 125 C and 1.14 and 1.26 V (schematic, commit 84d15bb), give the worst of each row:

| row | limit | worst | where |
|---|---|---|---|
| rejection | at least 12 dB | 17.70 | ff, bcs, 1.14 V, 125 C |
| dropout | at most 140 mV | 135.4 | ss, bcs, 1.26 V, 125 C |
| startup | at most 300 ns | 171.3 | ss, wcs, 1.14 V, -40 C |
| droop | at most 30 mV | 25.45 | ss, wcs, 1.14 V, 125 C |
| regulation | -20 to +20 mV | -14.6 | ss, bcs, 1.14 V, 125 C |
| pass Vds less Vdsat | printed | -81.3 | ff, wcs, 1.14 V, 125 C |

The pass works in triode at 1.14 V at every corner, as the design review expects, and the 10.0 dB
at ff, 1.14 V, 125 C came from the lost regulation, which had left the pass 82 mV.

vddr now sits at its target, up to 40 mV lower than before at the hot corners, so the rail's users
were run again at the slow corner (`signoff sim signoff/copwcl.toml enable` and `divider`, creg as
in 84d15bb). The enable bench reads count_error 0 and a droop of 14.0 mV on a 1.019 V vddr, and the
divider bench counts right at 125 C (fmax 2.8 GHz, the top of its sweep) and at -40 C (2.2 GHz).

### After the cml2cmos repair

cml2cmos now has NMOS common-source stages with always-on PMOS loads and no keeper
(doc/failures.md), and the divider bench also sweeps a copy of cml_div2, cml2cmos and tspc_div2
from the tank's smallest swing, 4.0 to 5.0 GHz in 0.25 GHz steps (fmax_ghz, rows divider_range and
divider_range_temp_ends at 4.75 GHz). The figures below are schematic `signoff sim` runs of the
divider bench at each corner's own temperature and at -40 and 125 C (commit f0d1430), and of the
enable bench at its corner (extracted pw_core, commit b567ea6).

| corner | count_ok | fmax_ghz | duty_cml2cmos_pct | cml2cmos current (mA) | enable_count |
|---|---|---|---|---|---|
| typ_1p20V_27C | 1 | 5.0 | 50.9-51.7 | 0.86-0.88 | 0 |
| slow_1p14V_125C | 1 | 5.0 | 50.5-51.1 | 0.59-0.60 | 0 |
| fast_1p26V_m40C | 1 | 5.0 | 50.8-51.0 | 1.30-1.31 | 0 |
| slow_1p14V_m40C | 1 | 5.0 | 50.5-51.1 | 0.59-0.60 | 0 |
| fast_1p14V_125C | 1 | 5.0 | 49.8-50.5 | 0.95-0.99 | not run |
| slowmos_fastrc_1p14V_125C | 1 | 5.0 | 49.9-50.4 | 0.58-0.60 | not run |
| fastmos_slowrc_1p26V_m40C | 1 | 5.0 | 50.7-51.0 | 1.31-1.32 | not run |

- fmax_ghz reads 5.0, the top of the sweep, at every point, so the chain divides past the
  oscillator's highest band at vmid plus 5 % with at least 0.25 GHz to spare. At ss, bcs passives,
  1.14 V, -40 C it divided 4.0 but not 4.1 GHz before.
- The enable bench at ss, 1.14 V, -40 C counts right (count_error 0, droop 6.28 mV, vddr
  1.023 V), where it miscounted 117 cycles before. Its droop reads 10.65, 12.72 and 8.93 mV at
  typical, slow and fast. These runs start cml2cmos's output at 0 and count each division in
  input periods (doc/failures.md).
- The regulator bench at slow reads dropout 122.0 mV at 3 mA (129.0 mV at 1.26 V, 125 C) against
  140 mV. The bench has no load parameter, so a copy of its deck with 0.6 mA more drawn from vddr
  throughout (the whole of cml2cmos's current at slow, more than it added) read 123.1 mV and
  129.8 mV, rejection 17.4 dB (18.6 dB before) and regulation -11.1 mV. At ss, bcs passives,
  1.26 V, 125 C, the worst point of the dropout rows, it read 136.6 mV (135.4 mV without the added
  load), so creg keeps 3.4 mV of headroom there.
- The oscillator bench at typical, where cml2cmos loads cml_div2, reads fmin 3.6132 GHz, fmax
  4.4248 GHz, overlap 186.91 MHz and stress 1.3508 V at 27 C. The same deck with the old
  cml2cmos read 3.6132 GHz, 4.4245 GHz, 186.80 MHz and 1.3510 V, so the rows do not move. At
  -40 and 125 C osc_taps, osc_pushing and osc_kvco_window read 0.33-0.61 mV, -1.6 to +6.0 MHz/V
  and 33.9-72.5 % (osc_kvco_window stays pending).
- The model bench at typical (6006fc3, 10.4 minutes, 28.6 CPU-minutes on 4 processes) estimates
  the jitter at 521.98 fs (493 fs before) and cml2cmos's edge at 165.7 fs (162 fs before), from
  simulated sensitivities and device noise (doc/failures.md).

### div4 loaded as the detector's path

top/pll.sp drives the detector from div4 through an inv_2 and an inv_4 on vdda (div4's output
div_r, 6 fF, then div_l, 2 fF, then div, 20 fF). The divider and enable benches loaded div4 with a
kit flip-flop's clock pin on vddr and 12 fF, and now load it with the same two inverters, wires and
the detector's flip-flop clock pin on vdda. The figures are schematic `signoff sim` runs of both
benches with the new loads (pw_core extracted in the enable bench), at each corner's own temperature
and, for the divider bench, at -40 and 125 C.

| corner | count_ok | fmax_ghz | delay_div4_ps | duty_cml2cmos_pct | enable_count | droop_mv | recovery_ns |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 1 | 5.0 | 340.0-353.9 | 50.9-51.7 | 0 | 10.65 | 51.5 |
| slow_1p14V_125C | 1 | 5.0 | 500.4-541.3 | 50.5-51.1 | 0 | 12.72 | 70.1 |
| fast_1p26V_m40C | 1 | 5.0 | 239.9-240.5 | 50.8-51.0 | 0 | 8.93 | 30.1 |

- Every row of both benches holds (divider_count, divider_count_temp_ends, divider_range,
  divider_range_temp_ends, enable_count, enable_droop).
- At typical and 27 C div4's delay reads 348.8 ps against 353.6 ps with the old load (the old deck
  run the same way), since the inv_2 and 6 fF load div4 less than the flip-flop and 12 fF did. The
  enable bench's droop is that of the runs before to 0.01 mV.

### The corrector after the pump's complementary amplifiers

The corrector bench on the extracted pw_core with the pump's complementary replica amplifier and
idle follower and both clock phases two stages from clk_adc (doc/failures.md), input duty 50 %,
`signoff sim benches/crossings.toml corrector --at duty_in=50` at three crossing corners and
`signoff sim signoff/copwcl.toml corrector --at duty_in=50` at the sign-off corners. Each corner's
run also took 125 C at 1.14 and 1.26 V (the rows duty_fast_hot and settle_fast_hot add those
points). Duty minus 50 % and settling time:

| corner | at its own temperature and supply | 125 C, 1.14 V | 125 C, 1.26 V |
|---|---|---|---|
| typical (tt) | -0.75 %, 80 ns | -0.64 %, 88 ns | +0.04 %, 85 ns |
| slow (ss, wcs) | -0.32 %, 48 ns | the same corner | -0.95 %, 98 ns |
| fast (ff, bcs) | -0.06 %, 57 ns | +0.49 %, 71 ns | +0.89 %, 65 ns |
| ss, bcs, 1.14 V, 125 C | -0.20 %, 40 ns | the same corner | -0.52 %, 56 ns |
| ff, wcs, 1.26 V, -40 C | -0.28 %, 101 ns | +0.37 %, 125 ns | +0.78 %, 133 ns |
| ss, wcs, 1.14 V, -40 C | no figure: clk_adc at half the input rate (below) | -0.32 %, 48 ns | -0.95 %, 98 ns |

At 1.14 V and -40 C (`--at temp=-40 --at vdd=1.14`): ff with bcs passives reads -0.59 % and 61 ns,
ff with wcs passives -1.03 % and 99 ns, and ss with bcs passives locks at half the input rate like
ss with wcs passives (period 3.98 ns, 49.99 % duty, vc 0.462 V), so pw_measure gives no figure.

ff, bcs, 1.14 V, 125 C, the fast corner at 125 C and 1.14 V, now holds (1.73 % before). At ss,
1.14 V, -40 C the corrector still locks at half the input rate, the delay's range there.

## Corrector enable phases (`make enable-phases`)

The corrector bench at ss, wcs passives, 1.14 V, -40 C (benches/crossings.toml's
slow_1p14V_m40C), input duty 50 %, with its enable moved from 20 ns in steps of an eighth of the
input period (bench corrector_phase, the corrector deck with only the enable's time changed), on
the extracted pw_core with up2's hold (349b1f5). Eight runs, two at a time, took about 10 minutes.

| enable phase (eighths) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| clk_adc period at the end (ns) | 4.015 | 4.014 | 3.987 | 4.009 | 3.983 | 3.984 | 3.984 | 4.020 |
| duty over the last cycles (%) | 49.68 | 49.67 | 49.59 | 49.66 | 49.69 | 49.69 | 49.65 | 49.74 |

vc ends at 0.4889 V in every run, rep 53 mV below it. clk_adc toggles after every phase, so the
stuck-low state is gone, but at half the input rate. The target fails, since pw_measure finds no
sampling edge within a period of each input edge. Before the hold the corrector bench at that corner
left clk_adc low with vc at 1.03 V. The half-rate lock is the delay's range at ss and cold (the
drawn block's delay stays over half a period at any vc there) and stays under `crossings` in
signoff/pending.

With the pump's complementary amplifiers and both clock phases two stages from clk_adc, the
same eight runs (`make enable-phases`' command, extracted) end alike: clk_adc toggles at half the
input rate (period 4.000 ns) with 49.88-49.90 % duty, vc at 0.4887 V, rep 4.4 mV above it and idle
4.3 mV below it. The miss stays under `crossings` in signoff/pending.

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
