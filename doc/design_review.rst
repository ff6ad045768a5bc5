Design review
=============

The plan was reviewed twice by reading, before any circuit existed. The first round found R1 to
R10; a second reading found three more cases, C1 to C3. The first landing was then read as a
whole (L1 to L7), the plan for the logic, model, layout and flow once more (N1 to N5), the corners
landing (K1 to K16), the planned repairs (P1 to P5), the layout and flow landing (Q1 to Q3) and the
plan for holdover and a 1 GHz output (M1 to M5). Each row names the test or run that shows its fix,
or says plainly that the part is not built yet. Figures are schematic, from the named bench
of ``signoff/copwcl.toml`` (or the configuration named) at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - R1
     - the pump ran during the band search, so vctrl moved 0.37 V and bands within five steps counted alike
     - high
     - pfd ``en`` holds both flip-flops reset, released on a reference edge; lf ``preset`` ties vctrl and the C1 node to vmid
     - detector bench: with ``en`` low and an 8 % frequency error vctrl stays within 0.10 / 1.94 / 0.90 mV (typical / slow / fast) of vmid over 1 us (row search_hold, at most 10 mV, every corner). In the model the controller holds lf_preset high and cp_en low through every search (logic bench, every cold-start case)
   * - R2
     - a count of divider edges is 31 MHz, so the band left the window over temperature
     - high
     - count 500 MHz edges (div4's q1 q0 read at both window ends); vmid from the bias block
     - ``make ramp`` (model with the controller, block fits at -40, 27 and 125 C): calibrated at -40 C to band 7, then ramped to 125 C and back at 1 C/us, vctrl stayed within 0.601-0.672 V with no loss of lock and no band change (doc/long-runs.md). Logic bench cases band_step_up and band_step_down (bands one step apart count apart, the nearer is chosen) and window_sweep (N2)
   * - R3
     - tank devices beyond the kit's 1.6 V limit, silently
     - high
     - top-biased core, AC-coupled varactor slices and divider inputs
     - oscillator bench prints vstress_v, held by row osc_stress: 1.339 / 1.285 / 1.376 V against 1.6 V (typical / slow / fast)
   * - R4
     - pw_fall fired on the input's falling edge
     - high
     - NOR of the inverted input and the delayed input, so the pulse starts at the rising edge
     - corrector bench prints edge_delay_ps: 440.8 / 620.2 / 314.2 ps from the input's rising edge (typical / slow / fast), spread over duty_in 25-75 % at most 0.2 ps against 5 ps
   * - R5
     - lock read coincident-edge counts, missed slips and locked on frequency alone
     - high
     - counts read on clk_ref's falling edge; lock needs four exact windows and ``wide`` low for 128 cycles
     - logic bench: slip_10mhz and slip_30mhz raise lol 0.216 and 0.136 us after the slip; the cold-start cases lock only after four exact windows and 256 cycles of ``wide`` low; stuck_high and stuck_low (C1) never lock
   * - R6
     - a lost reference stopped the controller's clock
     - medium
     - watchdog on div sets lol asynchronously; registers on the host's clock
     - logic bench case ref_stop: the reference stopped for 2 us sets lol and clears cp_en at once, and the controller searches again and relocks 7.44 us after the reference returns
   * - R7
     - supply-ripple jitter 26-38 ps pp against 15
     - high
     - local rail vddr from creg (>= 12 dB at 20 MHz) for the CMOS sampling path
     - ``make supply-sweep`` (slow corner): 2.24 ps/mV for the path from vddc through creg at DC, about 0.45 ps/mV at 20 MHz with creg's rejection, so about 11 ps pp estimated for the ripple row (doc/long-runs.md); regulator bench rejection_db (row rejection, at least 12 dB): 16.6 / 14.0 / 18.3 dB. Ripple bench (whole transistor IP in lock at slow, 12 mV at 20 MHz on vddc): 13.71 ps pp against 15 (row ripple_dj, sign-off run of d17f674)
   * - R8
     - loop-gain spread gave 44-51 degrees and slow settling at the window edge
     - medium
     - Icp = Vref / R with an rppd of the filter's type; filter set from measured Kvco extremes
     - model bench at every corner: crossover and phase margin at the cold start's lock point and at both ends of the control window (bandwidth_mhz, phase_margin_deg, and the _low and _high figures); rows loop_bandwidth (1.0-2.2 MHz) and phase_margin (at least 50 deg). Figures in the README's results table
   * - R9
     - a 2 us transistor loop at each corner overruns CI
     - medium
     - time a 50 ns slice; two-run form where a corner takes over 30 minutes
     - ``make slice``: a 50 ns slice of the whole transistor IP took 4.2 minutes at typical; ``make loop-full``: the 2 us run took 86.5 minutes on one core (doc/long-runs.md). The loop bench uses the two-run form at every corner
   * - R10
     - the stated swing was unreachable and unsafe; no phase-noise margin
     - medium
     - swing set by I Rp and the stress limit; budget -110 dBc/Hz
     - oscillator bench prints amplitude_v: 0.317 V peak at typical (0.302 slow, 0.322 fast). The model bench's jitter estimate at typical (ISF from 25 kicks, .noise at 16 points of the cycle) puts the oscillator at -105.4 dBc/Hz at 1 MHz (sign-off run of d993b40), 4.6 dB above the -110 budget, mostly the tail's flicker noise through the ISF's DC term; the integrated jitter row is met at 595 fs, an estimate with the detector's and the sampling path's device noise in (doc/failures.md)
   * - C1
     - ``wide`` saw only a late divider edge: with the oscillator stuck 5 MHz high, lock was declared while the loop slipped
     - high
     - the pfd samples up after each reference edge and dn after each divider edge, and ``wide`` is either sample
     - detector bench: wide_lead and wide_lag are 1 and wide_aligned is 0 at every corner (rows wide_lead, wide_lag, wide_aligned). Logic bench cases stuck_high and stuck_low (oscillator 5 MHz off, vctrl without effect) never lock
   * - C2
     - the band search started before creg's slow reference had brought vddr up
     - high
     - creg shorts its reference filter with a start pulse of about 250 ns made inside the cell
     - regulator bench: vddr within 2 % 97 / 121 / 73 ns after ``en`` (row startup, at most 300 ns). The sequencer waits VDDR_WAIT (384 ns by default) before releasing the dividers; logic bench case vddr_late (creg start-up 330 ns) still locks
   * - C3
     - enabling the corrector drooped vddr under the feedback dividers
     - high
     - creg sized for the step: droop at most 30 mV, which costs the TSPC stages about 5 % of speed against a margin of over 40 % (they divide 2.8 GHz at every corner where 2.0 GHz is needed)
     - regulator bench droop_mv (row droop, at most 30 mV): 19.9 / 25.1 / 16.7 mV for a 0-2 mA step; enable bench (slow corner): no miscount at any corner (row enable_count), vddr droops 15.1 mV at slow when the corrector starts (row enable_droop, at most 30 mV); the dividers' slower edges then move div by up to 39 ps, a phase step the loop removes

Review of the first landing
---------------------------

The first landing's cells, benches and sign-off results were read again as a whole. Each row names
the run that shows its repair, or says what waits.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - L1
     - Kvco of 379-618 MHz/V against 330 puts the crossover at 1.5-3.2 MHz, not about 1.5
     - medium
     - locked rows loop_bandwidth (1.0-2.2 MHz) and phase_margin (at least 50 deg) from the model at every corner; re-centre the pump current and filter, or shrink the varactor
     - filter resized to 3.9 kOhm, 105 pF and 7.5 pF (R C1 kept at 410 ns). Model bench: crossover and margin at the lock point in the README's results table (rows loop_bandwidth and phase_margin, every corner)
   * - L2
     - CI took 62 minutes with a third of the benches, the loop bench queued behind 60 corrector samples
     - medium
     - the locked rows start with the loop bench; bench minutes tabled from a whole run
     - whole sign-off run, ``bash .ci/run`` on a clean clone of d993b40: 45 minutes on 8 cores with the model, ripple and logic benches added (about 330 CPU-minutes); bench minutes in doc/long-runs.md
   * - L3
     - static phase offset of -26 ps at typical and -32 ps at slow in the settling run
     - high
     - three attempts recorded; pending until the rest of the IP is built, then the pump's dump follower offset and equal up and dn loads
     - loop bench, 3 us settling run on the resized filter: 20.37 ps at typical (static offset about -20 ps), 14.63 ps at slow and 13.45 ps at fast (``signoff sim`` runs of the loop bench at each corner); lock_typical and lock_corners stand in signoff/pending with the typical figure (doc/failures.md)
   * - L4
     - no run showed the whole transistor IP locking from the preset
     - medium
     - ``make loop-full`` once at typical, recorded with its plot
     - ``make loop-full`` on the resized filter (typical, 2 us, 100 minutes on one core): the whole transistor IP locks from the preset with count_error 0, correction sign +1 and 9.15 mW, and reads 26.37 ps over its last 64 cycles, still moving 3.4 ps after the corrector's start at 1 us. The model from the same start differs by 57 % of the step at cycle 11, from the oscillator's own start-up drift that this run carries and the model does not, and by under 10 % after cycle 100 (doc/long-runs.md, plots/lock_full.png)
   * - L5
     - worst of 20 corrector mismatch samples 1.54-1.60 % against 1.5
     - medium
     - two more recorded attempts
     - second attempt (larger matched pairs, replica preset, both clock phases from clk_adc): worst of 20 samples 1.22 / 1.32 / 1.25 % at input duty 25 / 50 / 75 % on the schematic; missed on the drawn block (1.64 %) and met at the fourth attempt, pw_core redrawn in wider fingers with the replica's capacitor on vc: 1.437 / 1.276 / 1.249 % (corrector bench, extracted pw_core, typical, row duty_mismatch, sign-off run of 3052358); doc/failures.md
   * - L6
     - settling runs started 167 ps (slow) and 446 ps (fast) off where 300 ps was asked, and read the phase at a 50 ps largest step
     - medium
     - start placed within 300 +- 30 ps; lock_error_ps checked against a halved step
     - loop bench prints settle_start_error_ps: 299.8 / 300.1 / 299.7 ps (typical / slow / fast). With the largest step halved, lock_error_ps moved -0.36 / -0.63 / -0.24 ps (one-off ``--step-check`` runs of the 2 us settling run); the settling run is now 3 us and prints lock_drift_ps
   * - L7
     - the ten-cycle run was not in lock: its phase error grew from 44 to 334 ps, since the oscillator's varactor gates and bias ladder settle for about 150 ns after a start
     - high
     - slow nodes started at the settled values the bench reads at that corner; drift printed; cycles counted between reference edges too
     - loop bench, ten-cycle run on the whole transistor IP, now started in lock with the 300 ps step: the phase error falls from 296 to 175 ps at typical (288 to 187 slow, 298 to 185 fast), drift -1.4 / -1.4 / -1.0 MHz, count_error 0 counted both ways with a gate pair per reference cycle, correction_sign +1 (rows lock_count and lock_sign at every corner)

Review of the plan for the logic, model, layout and flow
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - N1
     - with the oscillator 5 MHz off, ``wide`` stays low for 142-160 cycles between slips, so 128 cycles of ``wide`` low would declare lock
     - high
     - lock needs ``wide`` low for 256 cycles; the model takes ``wide``'s two sampling delays (after ref and after div) from the detector bench
     - lock needs 256 cycles of ``wide`` low. The detector's flag trips at 160-320 ps (model bench's fit), so a 5 MHz slip keeps it low for only about 60 cycles; logic bench cases stuck_quiet_high and stuck_quiet_low (1.4 MHz, ``wide`` low for 192 cycles) never lock, and the planted 128-cycle bug is caught by them
   * - N2
     - a window end between q1 q0 wrapping and the div count stepping reads 4 counts low
     - high
     - each window end read on both clk_ref edges, the reading away from div's edge kept
     - logic bench case window_sweep: 80 runs, each with the window ends at another phase against div's edge (100 ps apart), read COUNT 1040 times during their searches, which covers 240 distinct search windows (about three a run), with no miscount; q1 q0 come from the model's fitted divider delays. The case covers the search's readings of both clk_ref edges, not the lock windows. The planted bug that reads only the falling edge is caught by it
   * - N3
     - the core bench closed through one clkbuf stage would invert the duty loop
     - high
     - close through the whole clkbuf, which does not invert
     - bench ``core`` of signoff/pw_core.toml closes pw_core's output back as clk through the whole clkbuf into the sampling-switch load: core_duty 0.03-0.95 % at input duty 25, 50 and 75 % at the five corners (extracted, sign-off run of d17f674, which signs pw_core off)
   * - N4
     - the model agreement would partly compare the model with its own fit
     - medium
     - the model also against the ten-cycle transistor run started in lock with the 300 ps step; the worse gap counts
     - loop bench prints model_error_pct, the worse of the gap to the settling run (both sides relative to their own settled value) and to the ten-cycle run started in lock with the 300 ps step (nothing removed): 8.7 / 12.7 / 5.8 % at typical / slow / fast in the sign-off run of d17f674 (row model_agreement, at most 20 %)
   * - N5
     - band tables point by point, the ripple, layout and fault runs would take CI past 90 minutes
     - medium
     - band table in one ngspice process, the loop bench's model fits its lock band only, the model-row fault on a short bench's row
     - the band table is made in one ngspice process (12-15 minutes a corner), the loop bench's model fits only the pump, detector, divider and filter besides its own oscillator fit, and the ripple runs go two at once: the whole sign-off run took 44 minutes on 8 cores on the schematic pw_core and about 75 once pw_core was extracted (doc/long-runs.md). The faults run after every other check. No plausible slip took the typical-only jitter estimate over 1500 fs (best about 1150 fs in the model), and the model-row fault (pump_half_current) reran the model bench at the three corners for loop_bandwidth, 58-75 CPU-minutes. It now fails loop_crossover, the same linear loop's crossover that the pump bench prints from its lock band and the model's pump and filter fits: 0.909 / 0.956 / 0.753 MHz at typical / slow / fast on the patched copy, about 9.5 CPU-minutes a corner (``signoff sim`` runs, doc/long-runs.md)

Review of the corners landing
-----------------------------

The cells, RTL, model and sign-off results were read again after the logic, model and corners
landed, with short single-cell runs. K1, K2, K3, K6 and K9 are mended. Each other row says where
its failing case stands today, and its repair goes in with the part that it changes.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - K1
     - the pump's dump follower sets the static phase offset (-24.5 ps at typical, -84 to -120 ps at ff, 1.14 V, 125 C)
     - high
     - two complementary followers share the dump node (PMOS and NMOS input pairs, 260-670 Ohm out), and the source and sink cascodes are half as wide with shared drains
     - loop bench: lock_typical reads 15.59 ps at typical with a static offset of -15.3 ps (20.24 and -20.0 ps before; fourth attempt, sign-off run of b6be585), and lock_corners stayed pending at 23.23 ps at slow (14.59 before) with fast at 9.38 ps. With div driven to the detector from vdda as well (fifth attempt, ``signoff sim`` of the loop bench on c28e0a6) the loop reads 1.31 / 10.48 / 2.28 ps at typical / slow / fast, static offsets -0.8 / -8.9 / +2.3 ps, and both rows are met. The new pump_offset bench holds vctrl at 0.30, 0.60 and 0.85 V at every corner, -40 and 125 C, 1.14 and 1.26 V (row static_offset, at most 10 ps): ff, 1.14 V, 125 C reads 29.9 / -16.2 / -41.0 ps against -24.8 / -83.6 / -149.4 ps before, and the row stays pending at 57.87 ps (ss, 1.14 V, 125 C, 0.30 V, sign-off run of b6be585) with three attempts in doc/failures.md, since the followers' own error runs from +7 to -17 mV over the window
   * - K2
     - the pump's sink reference cascode is in triode at ff, 1.14 V, 125 C (dn 159 uA against up 150 uA)
     - medium
     - the cascode gates come from a long-channel diode of their own, and the sink mirror is 5.6 um long
     - the reference cascode keeps 140 mV at ff, 1.14 V, 125 C, and the up/dn match over 0.30-0.85 V is +0.7 to -6.0 % there (single-cell DC run); pump_offset bench at that crossing as in K1
   * - K3
     - bias falls into a starved state at ss, bcs, 125 C
     - high
     - the output cascode takes its gate from a cascode of its own on the diode side, and the start-up's threshold lies between the starved and the lowest running core current (P1)
     - bias_start bench at every corner, -40 and 125 C, 1.14 and 1.26 V, after 10 ns and 10 us supply ramps and from the starved state by .ic (rows bias_core_*, at least 6 uA, and bias_startup_*, at most 10 nA): at ss, bcs, 125 C, 1.14 V the core reads 23.6 uA after the 10 us ramp and from the starved start (3.7 uA before), and search_hold there reads 0.66 mV (184.7 mV before; detector bench, ``signoff sim benches/crossings.toml``)
   * - K4
     - creg's pass device is in triode, so rejection falls to 10 dB at ff, 1.14 V, 125 C
     - high
     - the pass stays in triode (P5); the drive mirror is 32/1 um with a 2/1 um device sinking 1/16 more than the integrator's pair gives, so the integrator always has current to source and vddr regulates
     - regulator bench at typical, slow and fast and the four crossing corners, each at -40 and 125 C and 1.14 and 1.26 V (rows rejection_temp_ends, dropout_temp_ends, regulation_temp_ends): rejection 17.7 dB at worst (ff, 1.14 V, 125 C; 10.0 dB before), regulation error -14.6 to +9.8 mV (vddr 39-63 mV high before), dropout 135.4 mV at worst
   * - K5
     - pw_delay's current follows vc minus VT, weakest at ss and cold: the corrector never settles at ss, 1.14 V, -40 C
     - high
     - starving current from a constant or PTAT source, rows at -40 and 125 C, mismatch rerun, layout redrawn
     - not mended: the drawn pw_core reads 7.42 % there and 1.63 % at ff, 1.14 V, 125 C (doc/long-runs.md), listed under ``crossings``; one attempt at a flat starving current in doc/failures.md, not kept
   * - K6
     - cml2cmos stops at ss, -40 C in the divider bench but not alone on an ideal rail
     - medium
     - the cause was the bench's drive, 0.175 V a side through 50 Ohm, below what cml_div2 gives anywhere (0.24-0.29 V); the divider and enable benches drive 0.24 V a side through its 800 Ohm loads, and the cell is unchanged
     - divider bench at -40 and 125 C at every corner (row divider_count_temp_ends): count_ok 1 at ss, 1.14 V, -40 C (no output before). Still open under ``crossings``: at ss, bcs, 1.14 V, -40 C the chain divides 4.0 GHz but not 4.1 GHz (a deck of the divider cells alone)
   * - K7
     - the oscillator's tail noise through its gate filter (corner near 8 MHz): -105.4 against the -110 dBc/Hz budget
     - medium
     - gate filter of 78 kOhm and 12 pF (corner near 170 kHz), shorted by a transmission gate for a pulse timed from ``en`` inside the cell (110-330 ns over corners); diode 24/1 um
     - tail .noise at typical, band 7: 0.157 nA/rtHz at 1 MHz against 0.682 as drawn before. Model bench at typical with the cells of 4184db5 (``signoff sim`` before the merge, the same cells; an estimate from .noise and the ISF): the oscillator at -115.05 dBc/Hz at 1 MHz (-105.4 before) and jitter_fs 507.9 (562.7 before). The oscillator reaches 90 % of its swing 83-164 ns after ``en`` (ff, 1.26 V, 125 C to ss, 1.14 V, -40 C)
   * - K8
     - the oscillator's varactor taps follow vdda up to about 90 MHz (pushing of -463 MHz/V)
     - medium
     - taps kept ratiometric to vdda (P4), each through 160 kOhm and 11 pF (near 90 kHz) with the tail's start-up bypass; pushing, taps and Kvco at the window's ends printed by the oscillator bench
     - oscillator bench at typical, slow and fast, each at -40 and 125 C (rows osc_pushing, osc_taps, osc_kvco_window): pushing -4.3 to +6.4 MHz/V for a 20 mV step of vdda (-463 before), taps within 4.15 mV of the ladder on the 250 kOhm filters, and 4.44 mV on the 160 kOhm filters at ff MOS, slow passives, 1.26 V, 125 C (6.79 mV before, ``signoff sim benches/crossings.toml oscillator``); the window's Kvco departs 38-94 % from each band's mean and stands pending (the varactor's slices bunch the gain mid-window, 63 % at typical on the cell before)
   * - K9
     - cell comments that the devices contradict (pump switch drop, creg's saturation, the follower's current)
     - low
     - comments state what the devices do at the worst corner
     - mended in cells/cp.sp (switch drops up to 0.38 V, the followers' remaining error); creg's comment goes with its own repair (K4)
   * - K10
     - one misread q sample drops lock, since q steps every 2 ns near clk_ref's falling edge in lock
     - high
     - in TRACK, lock and loss from the div count alone, read on clk_ref's falling edge; loss on two windows off on the same side (P2)
     - logic bench cases q_misread_first_window and q_misread_pairs (one q reading read one step early at each falling edge of the first three windows after lock, one run each) and q_random (every q reading in TRACK read early with probability 0.5, seeded): no loss, and lock within the 20 us cold start (8.65 us, the same as coldstart_typ). On the old detector (planted bug lock_q_count) a misread at cycles 28, 60 and 92 after lock drops it, and q_random raises lol
   * - K11
     - CTRL crosses to clk_ref bit by bit, so a write can pass through a mix of old and new bits
     - high
     - CTRL crossed as one word by sync_word, as BAND is; the bring-up code raises vco_en and creg_en in one write
     - ctrl_tb writes 0x01, 0x0E and 0x01 in lock with auto's bit arriving one clk_ref cycle before the supply bits, then after them: supplies never drop and the sequencer stays in TRACK. With one sync2 a bit (planted bug ctrl_bit_sync) each order stops the supplies
   * - K12
     - COUNT_L and COUNT_H can come from two counts (511 then 512 reads 767)
     - medium
     - COUNT_L reads a copy that stands still while it is addressed, and a COUNT_L read that spans a clk_host edge holds the high bits for COUNT_H
     - ctrl_tb reads 400 COUNT_L and COUNT_H pairs at 3.998 GHz, where COUNT moves between 511 and 512: every pair gives 511 or 512. With COUNT_H read live (planted bug count_high_live) 139 pairs do not
   * - K13
     - the Icarus reset test passes only because the bench's divider steps the div-domain registers
     - medium
     - reset asserted at 1 ns, the bench's divider held in reset, run past lock. No x remained in the RTL. The watchdog is also reset while div_rst_n is low and lol_flag clears in OFF, so ref_lost and lol clear after a reference loss with the block switched off
     - reset test (row logic_reset): no unknown output in reset, 200 ns and 3.2 us after it, and 1 us past lock at 7.5 us; with reset_sync reset on its clock only (planted bug reset_sync_clocked) it counts 3 unknown outputs, which the old bench missed. ctrl_tb stops the reference in lock, clears CTRL and restores the reference: lol and ref_lost clear (planted bug watchdog_held keeps them set)
   * - K14
     - the model's Kvco steps at a fit breakpoint (530 to 599 MHz/V at 0.575 V)
     - medium
     - slope continuous at the breakpoints
     - not mended
   * - K15
     - supply ripple below 20 MHz: 19.8 ps pp at 5 MHz on the slow corner
     - high
     - creg's loop mended (K4), so it rejects over 1-50 MHz; the ripple frequency is an argument of the ripple bench, and the 5 MHz case a make target (``make ripple-5mhz``, slow corner, one ripple period), since CI's time has no room for a second whole-IP run
     - ripple bench at the slow corner on the mended creg (schematic, extracted pw_core): 11.76 ps pp at 5 MHz (19.8 before) and 7.87 ps pp at 20 MHz (13.70 before), doc/long-runs.md
   * - K16
     - the model's tuning misses the oscillator's slow settling, so the gap grows about 1.2 points a cycle
     - medium
     - f(band, vctrl) fitted from settled runs, comparison over at least 20 cycles, a one-band-off start kept as a case
     - varactor gate resistors 7.5 kOhm (30 kOhm before), so the gates settle in about 15 ns: the ten-cycle run's oscillator drift reads -0.05 / +0.22 / -0.12 MHz at typical / slow / fast (-1.57 MHz at typical before) and model_agreement 16.5 / 10.7 / 7.96 % (loop bench, ``signoff sim`` on 3a23419 and 71fbc44, schematic); the 20-cycle and one-band-off comparisons (``make loop-long`` at typical) read 20.1 % and 28.9 %, and the model's curve moved by the fit's residual did not close them (doc/failures.md, model_agreement)

Review of the planned repairs
-----------------------------

A second reading of the repairs planned for the corners landing found three of them wrong and two
short. Each fix goes in with the repair that it corrects.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - P1
     - the planned bias start-up threshold (a 1:16 sense against 1 uA) trips at 16 uA while the healthy core runs 10.8-14.4 uA, so it never lets go and lifts vmid about 90 mV at -40 C
     - high
     - threshold between the starved state (about 16 % of nominal) and the lowest healthy current: the sense is L 2 um at 1/1.5 of the diode against a 220 kOhm pull-up of R1's type, so it trips at 4.0-6.3 uA over the passive corners
     - bias_start bench (K3): the start-up device carries at most 0.66 nA once the core runs (1216 nA before at ss, wcs, -40 C, 1.26 V), and vmid at ss, wcs, -40 C reads 0.639 / 0.647 V at 1.14 / 1.26 V (0.652 / 0.695 V before)
   * - P2
     - a two-window sum does not make loss of lock immune to one misread q sample, and lock keeps the weakness
     - high
     - in TRACK, lock and loss from the div count alone, loss only on two consecutive windows off with the same sign
     - built with K10: logic bench cases q_misread_first_window, q_misread_pairs (a misread at a pair's middle and at its outer boundary, whichever way windows pair) and q_random. A frequency error under one div count a window (125 MHz) no longer trips the count rule, and ``wide`` catches it (logic bench cases slip_10mhz and slip_30mhz)
   * - P3
     - a PTAT starving current for pw_delay repeats K5 (T/2 of 1.29 ns at -40 C against 1 ns)
     - high
     - a starving current flat in temperature or falling with it
     - not built: pw_delay keeps its present current, listed under ``crossings`` (K5); one attempt in doc/failures.md, not kept
   * - P4
     - the varactor ladder on a fixed quiet reference has no headroom for its 1.10 V tap at 1.14 V
     - medium
     - ladder ratiometric to vdda, filtered below 100 kHz
     - oscillator bench (K8): pushing -4.3 to +6.4 MHz/V at every corner and temperature end, fmin, fmax, overlap and stress rows met on the filtered ladder
   * - P5
     - creg's pass device cannot be saturated at 1.14 V without breaking dropout and pw_core's sign-off
     - high
     - pass allowed in triode, rejection from decoupling and loop gain over 1-50 MHz, drive mirror's headroom mended
     - regulator bench (K4): the pass's Vds less its Vdsat, printed in every run, reads -81 to +0.3 mV over the 28 points, and rejection holds at 17.7 dB or more

Review of the layout and flow landing
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - Q1
     - the sign-off run had no margin for a slower machine: on an 8-core machine 2.8 times slower than the bench minutes table the loop bench was cut at its 60-minute time-out at every corner and CI failed
     - high
     - the oscillator fit's runs, the loop bench's two runs and the model's block fits and band table run as parallel one-thread ngspice processes; the band table from settled runs with vctrl stepped; the ripple and detector benches at larger steps where their figures hold; the corrector's step and window, the settling run's step and stop and a stepped band table measured and kept, since each moved a figure; each bench's time-out at about three times its time; pw_core's sign-off beside copwcl's
     - not met: ``bash .ci/run`` on a clean clone of 29eac6d passed in 72 minutes on 8 cores with 517 CPU-minutes (targets 40 and 300), and that of b6be585, with the crossing rows, in 73.9 minutes with 536 CPU-minutes (target 45); and the loop, model and ripple benches took 36-38, 30 and 33 minutes a corner there (16-17, 5-13 and 20 with spare cores). The run is bound by its CPU, almost all of it the PSP model's evaluation, so it follows the device count and the simulated time (doc/long-runs.md, bench minutes). pw_core redrawn in wider fingers (146 extracted devices against 208) with the corrector's ring mended cut the corrector and core benches to 350 and 340 ns: that of 3052358 passed in 68.3 minutes with 495 CPU-minutes, the loop, model and ripple benches still at 39-41, 32 and 33 minutes a corner. The oscillator's slow nodes and the 3 us settling run set the rest. Every time-out but those of the loop, model and ripple benches (1.4-1.8 times their runs) is about three times its bench's run, and the figures that moved are those of the redrawn corrector, listed in doc/long-runs.md
   * - Q2
     - the review table was not where the specification puts it
     - low
     - this table moved to doc/design_review.rst as reStructuredText, docs/ to doc/
     - this file; ``make datasheet`` and tests/test_datasheet.py read and write doc/
   * - Q3
     - count_sync's timing holds in one order only: the constraints bound q and the Gray count into count_sync at 1.5 ns, not q before the count step
     - medium
     - every order count_sync relies on bounded, or the reliance removed with the mended count
     - not built: the constraints are unchanged. Lock detection now reads the div count alone and relies on neither order (K10), but the search still needs q at the samplers before the count steps. One attempt bounded q from the port at 0.4 ns and the Gray count from its flops' clock pins at no less than 0.45 ns (with the div-to-clk_ref hold exception narrowed to q and ref_lost): the flow bench then read -0.115 ns setup slack at slow on the q bound and -0.090 ns hold slack at fast on the count bound (``signoff sim`` of the flow bench)

Review of the holdover and 1 GHz plan
-------------------------------------

These findings are on a plan beyond the specification. None is built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - M1
     - the pump pulls vctrl down before HOLD starts when the reference stops in lock
     - high
     - detector's late-edge flag clears its enable at once in TRACK
     - not built: holdover is planned beyond the specification and not built
   * - M2
     - leakage into vctrl at 125 C is 2 to 5 times the holdover drift budget
     - high
     - pump output and preset through two series switches with the middle node held at vctrl
     - not built: holdover is not built
   * - M3
     - relock still waits for ``locked``, about 3 us without clk_adc
     - medium
     - pw_en and settled held through HOLD and relock
     - not built: holdover is not built
   * - M4
     - the divider's re-alignment after a hold disturbs the corrector (duty 48 % for about 30 cycles)
     - medium
     - re-alignment kept away from the corrector's loop
     - not built: holdover is not built
   * - M5
     - halving C1 does not give pw_delay 0.5 ns at the same vc for a 1 GHz output
     - medium
     - starving current raised with a switched ramp
     - not built: the 1 GHz output is planned beyond the specification and not built

Review of the repairs landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - case
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - S1
     - pw_core latches with clk_adc low, and only a disable clears it
     - high
     - pw_rise releases up2 only once ``out`` is high (d2 a NAND of d1 and ``out``), so a set pulse that overlaps up2 delays ``out``'s rising edge and never swallows it; normal timing is unchanged, since d2 is high whenever ``rise`` fires
     - core_latch bench of ``signoff/pw_core.toml`` on the extracted block, started by ``.ic`` in the latched state, at its five corners: first clk edge after 0.39-0.74 input cycles (row latch_first_edge, at most 2), duty 0.037-0.829 % and settled by 122-235 ns (rows latch_duty, latch_settle; sign-off run of 79dfc91); the fault pw_rise_no_hold (d2 a plain inverter again, applied to a copy) keeps clk low and fails latch_first_edge. ``make enable-phases`` (corrector at ss, 1.14 V, -40 C, enable over eight input phases, extracted): clk_adc toggles after every phase but at half the input rate (vc 0.489 V), the delay's range of K5. On the block of the hold, duty_mismatch read 2.240 %, and same-draw runs with the hold disabled read the same (doc/failures.md)
   * - S2
     - bias_en low leaves the bias outputs running
     - medium
     - every mirror's sources through a thick-oxide switch and its gates to the far rail, ia_o pulled to vdda, the follower's diode held at zero current while disabled; an lv mirror with its gate on its source leaks up to 486 nA at ff, 125 C
     - bias_start bench, en falling at 2 us and rising at 6 us with the supply up: every output current at most 0.81 (ib_cp), 2.59 (ib_cml), 2.06 (ib_vco) and 9.02 nA (vmid) from 0.5 us after the fall, and the core at 9.13 uA or more 1 us after the rise, at every corner and crossing at -40 and 125 C, 1.14 and 1.26 V (rows bias_off_cp, bias_off_cml, bias_off_vco, bias_off_vmid, bias_cycle_running, bias_restart; 14.7 / 100.6 / 94.7 uA on the old cell at typical). A planted bug with no pull-up and the PMOS head switch always on leaves ib_cml at 100.9 uA and fails bias_off_cml (tests/test_bias_faults.py)
   * - S3
     - the detector's lock pulse multiplies every pump mismatch
     - high
     - not mended in this design. A detector with flip-flops of its own (pfd_ff, reset from one gate on both qb outputs) gave a lock pulse of 163-169 / 224-231 / 121-126 ps at typical / slow / fast, -40 and 125 C, with the charge against phase error linear within 4.65 % over +-20 ps (detector bench, ``signoff sim``, schematic, branch vco), but the loop bench at slow then settled 24.07 ps off (static offset -22.3 ps against -8.9), so lock_corners would miss; the attempt and the imbalance it found are in doc/failures.md (lock_corners, sixth attempt)
     - detector bench on branch vco; loop bench at slow_1p14V_125C on it
   * - S4
     - the band search probes frequencies the divider chain cannot count
     - high
     - cml2cmos mended and the chain's highest input frequency held against the highest band at vmid plus 5 %; a count that reads low must end in cal_fail
     - cml2cmos rebuilt with NMOS common-source stages and no keeper; divider_range and divider_range_temp_ends (4.75 GHz of tank) read 5.0 GHz, the top of the divider bench's sweep, at the three corners and the four crossings at their own temperature and at -40 and 125 C, and enable_count reads 0 at ss, 1.14 V, -40 C (``signoff sim``, schematic, doc/long-runs.md). The logic-bench case divider_limit_typ, with the chain counting low above 4.1 GHz, missed: the loop overshot past the limit while it acquired and waited without cal_fail or lol. The sequencer now sets cal_fail and stops the pump when no lock follows a search within 1024 reference cycles (351 at the slowest logic case), and the model holds vctrl at the rails the pump reaches. divider_limit_typ ends in cal_fail on band 6 and acquire_timeout reads cal_fail 1024 cycles after cp_en (logic bench, 35 cases met); a planted bug without the time-out misses both
   * - S5
     - the sign-off run's margin to CI's 120 minutes
     - medium
     - the model-row fault moved to the pump bench (loop_crossover); the mismatch samples on a bench of their own started at the lock voltage, which needs the locked duty_mismatch row moved to it
     - the model-row fault fails loop_crossover at every corner on the pump bench (about 30 CPU-minutes against 58-75); ``make mismatch-lock`` reads the 60 samples within 0.084 % of the corrector bench's, sample by sample, in 31 % less CPU, and stays a make target while the locked row names the corrector bench (doc/long-runs.md)
   * - S6
     - fast transistors at 125 C lock the corrector below its pump amplifiers' range: 52.4 % duty
     - high
     - NMOS and PMOS input pairs in both amplifiers; fixed bias from the sink's fingers
     - rows duty_fast_hot and settle_fast_hot
