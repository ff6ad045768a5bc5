# Design review

The plan was reviewed twice by reading, before any circuit existed. The first round found R1 to
R10; a second reading found three more cases, C1 to C3. The first landing was then read as a
whole (L1 to L7), and the plan for the logic, model, layout and flow once more (N1 to N5). Each row names the test or run that shows
its fix, or says plainly that the part is not built yet. Figures are schematic, from the named bench
of `signoff/copwcl.toml` (or the configuration named) at the corner given.

| case | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | the pump ran during the band search, so vctrl moved 0.37 V and bands within five steps counted alike | high | pfd `en` holds both flip-flops reset, released on a reference edge; lf `preset` ties vctrl and the C1 node to vmid | detector bench: with `en` low and an 8 % frequency error vctrl stays within 0.10 / 1.94 / 0.90 mV (typical / slow / fast) of vmid over 1 us (row search_hold, at most 10 mV, every corner). In the model the controller holds lf_preset high and cp_en low through every search (logic bench, every cold-start case) |
| R2 | a count of divider edges is 31 MHz, so the band left the window over temperature | high | count 500 MHz edges (div4's q1 q0 read at both window ends); vmid from the bias block | `make ramp` (model with the controller, block fits at -40, 27 and 125 C): calibrated at -40 C to band 7, then ramped to 125 C and back at 1 C/us, vctrl stayed within 0.601-0.672 V with no loss of lock and no band change (docs/long-runs.md). Logic bench cases band_step_up and band_step_down (bands one step apart count apart, the nearer is chosen) and window_sweep (N2) |
| R3 | tank devices beyond the kit's 1.6 V limit, silently | high | top-biased core, AC-coupled varactor slices and divider inputs | oscillator bench prints vstress_v, held by row osc_stress: 1.339 / 1.285 / 1.376 V against 1.6 V (typical / slow / fast) |
| R4 | pw_fall fired on the input's falling edge | high | NOR of the inverted input and the delayed input, so the pulse starts at the rising edge | corrector bench prints edge_delay_ps: 440.8 / 620.2 / 314.2 ps from the input's rising edge (typical / slow / fast), spread over duty_in 25-75 % at most 0.2 ps against 5 ps |
| R5 | lock read coincident-edge counts, missed slips and locked on frequency alone | high | counts read on clk_ref's falling edge; lock needs four exact windows and `wide` low for 128 cycles | logic bench: slip_10mhz and slip_30mhz raise lol 0.216 and 0.136 us after the slip; the cold-start cases lock only after four exact windows and 256 cycles of `wide` low; stuck_high and stuck_low (C1) never lock |
| R6 | a lost reference stopped the controller's clock | medium | watchdog on div sets lol asynchronously; registers on the host's clock | logic bench case ref_stop: the reference stopped for 2 us sets lol and clears cp_en at once, and the controller searches again and relocks 7.44 us after the reference returns |
| R7 | supply-ripple jitter 26-38 ps pp against 15 | high | local rail vddr from creg (>= 12 dB at 20 MHz) for the CMOS sampling path | `make supply-sweep` (slow corner): 2.24 ps/mV for the path from vddc through creg at DC, about 0.45 ps/mV at 20 MHz with creg's rejection, so about 11 ps pp estimated for the ripple row (docs/long-runs.md); regulator bench rejection_db (row rejection, at least 12 dB): 16.6 / 14.0 / 18.3 dB. Ripple bench (whole transistor IP in lock at slow, 12 mV at 20 MHz on vddc): 13.71 ps pp against 15 (row ripple_dj, sign-off run of d17f674) |
| R8 | loop-gain spread gave 44-51 degrees and slow settling at the window edge | medium | Icp = Vref / R with an rppd of the filter's type; filter set from measured Kvco extremes | model bench at every corner: crossover and phase margin at the cold start's lock point and at both ends of the control window (bandwidth_mhz, phase_margin_deg, and the _low and _high figures); rows loop_bandwidth (1.0-2.2 MHz) and phase_margin (at least 50 deg). Figures in the README's results table |
| R9 | a 2 us transistor loop at each corner overruns CI | medium | time a 50 ns slice; two-run form where a corner takes over 30 minutes | `make slice`: a 50 ns slice of the whole transistor IP took 4.2 minutes at typical; `make loop-full`: the 2 us run took 86.5 minutes on one core (docs/long-runs.md). The loop bench uses the two-run form at every corner |
| R10 | the stated swing was unreachable and unsafe; no phase-noise margin | medium | swing set by I Rp and the stress limit; budget -110 dBc/Hz | oscillator bench prints amplitude_v: 0.317 V peak at typical (0.302 slow, 0.322 fast). The model bench's jitter estimate at typical (ISF from 25 kicks, .noise at 16 points of the cycle) puts the oscillator at -105.4 dBc/Hz at 1 MHz (sign-off run of d993b40), 4.6 dB above the -110 budget, mostly the tail's flicker noise through the ISF's DC term; the integrated jitter row is met at 595 fs, an estimate with the detector's and the sampling path's device noise in (docs/failures.md) |
| C1 | `wide` saw only a late divider edge: with the oscillator stuck 5 MHz high, lock was declared while the loop slipped | high | the pfd samples up after each reference edge and dn after each divider edge, and `wide` is either sample | detector bench: wide_lead and wide_lag are 1 and wide_aligned is 0 at every corner (rows wide_lead, wide_lag, wide_aligned). Logic bench cases stuck_high and stuck_low (oscillator 5 MHz off, vctrl without effect) never lock |
| C2 | the band search started before creg's slow reference had brought vddr up | high | creg shorts its reference filter with a start pulse of about 250 ns made inside the cell | regulator bench: vddr within 2 % 97 / 121 / 73 ns after `en` (row startup, at most 300 ns). The sequencer waits VDDR_WAIT (384 ns by default) before releasing the dividers; logic bench case vddr_late (creg start-up 330 ns) still locks |
| C3 | enabling the corrector drooped vddr under the feedback dividers | high | creg sized for the step: droop at most 30 mV, which costs the TSPC stages about 5 % of speed against a margin of over 40 % (they divide 2.8 GHz at every corner where 2.0 GHz is needed) | regulator bench droop_mv (row droop, at most 30 mV): 19.9 / 25.1 / 16.7 mV for a 0-2 mA step; enable bench (slow corner): no miscount at any corner (row enable_count), vddr droops 15.1 mV at slow when the corrector starts (row enable_droop, at most 30 mV); the dividers' slower edges then move div by up to 39 ps, a phase step the loop removes |

## Review of the first landing

The first landing's cells, benches and sign-off results were read again as a whole. Each row names
the run that shows its repair, or says what waits.

| case | failing case | severity | repair | test or run |
|---|---|---|---|---|
| L1 | Kvco of 379-618 MHz/V against 330 puts the crossover at 1.5-3.2 MHz, not about 1.5 | medium | locked rows loop_bandwidth (1.0-2.2 MHz) and phase_margin (at least 50 deg) from the model at every corner; re-centre the pump current and filter, or shrink the varactor | filter resized to 3.9 kOhm, 105 pF and 7.5 pF (R C1 kept at 410 ns). Model bench: crossover and margin at the lock point in the README's results table (rows loop_bandwidth and phase_margin, every corner) |
| L2 | CI took 62 minutes with a third of the benches, the loop bench queued behind 60 corrector samples | medium | the locked rows start with the loop bench; bench minutes tabled from a whole run | whole sign-off run, `bash .ci/run` on a clean clone of d993b40: 45 minutes on 8 cores with the model, ripple and logic benches added (about 330 CPU-minutes); bench minutes in docs/long-runs.md |
| L3 | static phase offset of -26 ps at typical and -32 ps at slow in the settling run | high | three attempts recorded; pending until the rest of the IP is built, then the pump's dump follower offset and equal up and dn loads | loop bench, 3 us settling run on the resized filter: 20.37 ps at typical (static offset about -20 ps), 14.63 ps at slow and 13.45 ps at fast (`signoff sim` runs of the loop bench at each corner); lock_typical and lock_corners stand in signoff/pending with the typical figure (docs/failures.md) |
| L4 | no run showed the whole transistor IP locking from the preset | medium | `make loop-full` once at typical, recorded with its plot | `make loop-full` on the resized filter (typical, 2 us, 100 minutes on one core): the whole transistor IP locks from the preset with count_error 0, correction sign +1 and 9.15 mW, and reads 26.37 ps over its last 64 cycles, still moving 3.4 ps after the corrector's start at 1 us. The model from the same start differs by 57 % of the step at cycle 11, from the oscillator's own start-up drift that this run carries and the model does not, and by under 10 % after cycle 100 (docs/long-runs.md, plots/lock_full.png) |
| L5 | worst of 20 corrector mismatch samples 1.54-1.60 % against 1.5 | medium | two more recorded attempts | second attempt (larger matched pairs, replica preset, both clock phases from clk_adc): worst of 20 samples 1.22 / 1.32 / 1.25 % at input duty 25 / 50 / 75 % (corrector bench, typical, row duty_mismatch); docs/failures.md |
| L6 | settling runs started 167 ps (slow) and 446 ps (fast) off where 300 ps was asked, and read the phase at a 50 ps largest step | medium | start placed within 300 +- 30 ps; lock_error_ps checked against a halved step | loop bench prints settle_start_error_ps: 299.8 / 300.1 / 299.7 ps (typical / slow / fast). With the largest step halved, lock_error_ps moved -0.36 / -0.63 / -0.24 ps (one-off `--step-check` runs of the 2 us settling run); the settling run is now 3 us and prints lock_drift_ps |
| L7 | the ten-cycle run was not in lock: its phase error grew from 44 to 334 ps, since the oscillator's varactor gates and bias ladder settle for about 150 ns after a start | high | slow nodes started at the settled values the bench reads at that corner; drift printed; cycles counted between reference edges too | loop bench, ten-cycle run on the whole transistor IP, now started in lock with the 300 ps step: the phase error falls from 296 to 175 ps at typical (288 to 187 slow, 298 to 185 fast), drift -1.4 / -1.4 / -1.0 MHz, count_error 0 counted both ways with a gate pair per reference cycle, correction_sign +1 (rows lock_count and lock_sign at every corner) |

## Review of the plan for the logic, model, layout and flow

| case | failing case | severity | fix | test or run |
|---|---|---|---|---|
| N1 | with the oscillator 5 MHz off, `wide` stays low for 142-160 cycles between slips, so 128 cycles of `wide` low would declare lock | high | lock needs `wide` low for 256 cycles; the model takes `wide`'s sampling delay from the detector bench | lock needs 256 cycles of `wide` low. The detector's flag trips at 160-320 ps (model bench's fit), so a 5 MHz slip keeps it low for only about 60 cycles; logic bench cases stuck_quiet_high and stuck_quiet_low (1.4 MHz, `wide` low for 192 cycles) never lock, and the planted 128-cycle bug is caught by them |
| N2 | a window end between q1 q0 wrapping and the div count stepping reads 4 counts low | high | each window end read on both clk_ref edges, the reading away from div's edge kept | logic bench case window_sweep: 1040 windows over 80 phases of the window end against div's edge, no miscount, with q1 q0 made by the model from the fitted divider delays; the planted bug that reads only the falling edge is caught by it |
| N3 | the core bench closed through one clkbuf stage would invert the duty loop | high | close through the whole clkbuf, which does not invert | bench `core` of signoff/pw_core.toml closes pw_core's output back as clk through the whole clkbuf into the sampling-switch load: core_duty 0.03-0.95 % at input duty 25, 50 and 75 % at the five corners (extracted, sign-off run of d17f674, which signs pw_core off) |
| N4 | the model agreement would partly compare the model with its own fit | medium | the model also against the ten-cycle transistor run started in lock with the 300 ps step; the worse gap counts | loop bench prints model_error_pct, the worse of the gap to the settling run (both sides relative to their own settled value) and to the ten-cycle run started in lock with the 300 ps step (nothing removed): 8.7 / 12.7 / 5.8 % at typical / slow / fast in the sign-off run of d17f674 (row model_agreement, at most 20 %) |
| N5 | band tables point by point, the ripple, layout and fault runs would take CI past 90 minutes | medium | band table in one ngspice process, the loop bench's model fits its lock band only, the model-row fault on a typical-only row | the band table is made in one ngspice process (12-15 minutes a corner), the loop bench's model fits only the pump, detector, divider and filter besides its own oscillator fit, and the ripple runs go two at once: the whole sign-off run took 44 minutes on 8 cores on the schematic pw_core and about 75 once pw_core was extracted (docs/long-runs.md). The faults run after every other check. The model-row fault (pump_half_current, row loop_bandwidth) reruns the model bench at the three corners, since no plausible slip took the typical-only jitter estimate over 1500 fs (best about 1150 fs in the model); signoff shares its jobs among the faults, so CI gives it one job over the core count and the three runs go at once: the faults took 23 minutes and the whole of CI 71 on 8 cores (`bash .ci/run` on a clean clone of 88d0168) |

## Review of the corners landing

The cells, RTL, model and sign-off results were read again after the logic, model and corners
landed, with short single-cell runs. None of these findings is mended yet. Each row says where its
failing case stands today, and the repair goes in with the part that it changes.

| case | failing case | severity | repair | test or run |
|---|---|---|---|---|
| K1 | the pump's dump follower sets the static phase offset (-24.5 ps at typical, -84 to -120 ps at ff, 1.14 V, 125 C) | high | follower with a 0.30-0.85 V input range and about ten times the output conductance | not mended: lock_typical and lock_corners stand in signoff/pending at 20.24 ps with three recorded attempts, and the pump's 68 ps offset at ff, 1.14 V, 125 C stands under `crossings` |
| K2 | the pump's sink reference cascode is in triode at ff, 1.14 V, 125 C (dn 159 uA against up 150 uA) | medium | cascode biased from its own long-channel diode | not mended: the crossing case stands under `crossings` in signoff/pending |
| K3 | bias falls into a starved state at ss, bcs, 125 C | high | cascode biased apart from the core, start-up threshold above the starved state | not mended: search_hold reads 185 mV there (`make crossings`), listed under `crossings` |
| K4 | creg's pass device is in triode, so rejection falls to 10 dB at ff, 1.14 V, 125 C | high | pass device and drop mended, rejection and regulation rows at the crossing temperatures | not mended: listed under `crossings` (rejection 10.0 dB against 12) |
| K5 | pw_delay's current follows vc minus VT, weakest at ss and cold: the corrector never settles at ss, 1.14 V, -40 C | high | starving current from a constant or PTAT source, rows at -40 and 125 C, mismatch rerun, layout redrawn | not mended: the drawn pw_core reads 7.42 % there and 1.63 % at ff, 1.14 V, 125 C (docs/long-runs.md), listed under `crossings` |
| K6 | cml2cmos stops at ss, -40 C in the divider bench but not alone on an ideal rail | medium | cause sought in the bench's vddr, drive and start state before resizing | not mended: divider_count at ss, 1.14 V, -40 C listed under `crossings` |
| K7 | the oscillator's tail noise through its gate filter (corner near 8 MHz): -105.4 against the -110 dBc/Hz budget | medium | gate filter corner near 200 kHz, start-up bypass, longer diode | not mended: the jitter row is met at 595 fs (model bench, typical, an estimate) with the oscillator at -105.4 dBc/Hz at 1 MHz |
| K8 | the oscillator's varactor taps follow vdda up to about 90 MHz (pushing of -463 MHz/V) | medium | taps from a quiet reference or filtered below 100 kHz, pushing printed by the oscillator bench | not mended |
| K9 | cell comments that the devices contradict (pump switch drop, creg's saturation, the follower's current) | low | comments state what the devices do at the worst corner | not mended |
| K10 | one misread q sample drops lock, since q steps every 2 ns near clk_ref's falling edge in lock | high | q read where it is stable, loss immune to one boundary misread, a case flipping single q readings | not mended |
| K11 | CTRL crosses to clk_ref bit by bit, so a write can pass through a mix of old and new bits | high | CTRL crossed as one word, staggered-bit cases both ways | not mended |
| K12 | COUNT_L and COUNT_H can come from two counts (511 then 512 reads 767) | medium | COUNT_H latched on the COUNT_L read, a case reading across an update | not mended |
| K13 | the Icarus reset test passes only because the bench's divider steps the div-domain registers | medium | reset asserted at 1 ns, the bench's divider held in reset, run past lock, RTL mended where x remains | not mended |
| K14 | the model's Kvco steps at a fit breakpoint (530 to 599 MHz/V at 0.575 V) | medium | slope continuous at the breakpoints | not mended |
| K15 | supply ripple below 20 MHz: 19.8 ps pp at 5 MHz on the slow corner | high | creg's rejection over 1-50 MHz or the path's sensitivity, a 5 MHz row of the ripple bench | not mended: the ripple row at 20 MHz is met at 13.71 ps pp |
| K16 | the model's tuning misses the oscillator's slow settling, so the gap grows about 1.2 points a cycle | medium | f(band, vctrl) fitted from settled runs, comparison over at least 20 cycles, a one-band-off start kept as a case | not mended: model_agreement reads 8.7 / 12.7 / 5.8 % over the ten-cycle run |
