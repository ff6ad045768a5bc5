# Design review

The plan was reviewed twice by reading, before any circuit existed. The first round found R1 to
R10; a second reading found three more cases, C1 to C3. Each row names the test or run that shows
its fix, or says plainly that the part is not built yet. Figures are schematic, from the named bench
of `signoff/copwcl.toml` (or the configuration named) at the corner given.

| case | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | the pump ran during the band search, so vctrl moved 0.37 V and bands within five steps counted alike | high | pfd `en` holds both flip-flops reset, released on a reference edge; lf `preset` ties vctrl and the C1 node to vmid | detector bench: with `en` low and an 8 % frequency error vctrl stays within 0.14 / 3.74 / 0.21 mV (typical / slow / fast) of vmid over 1 us (row search_hold, at most 10 mV, every corner). The model's half waits for the model |
| R2 | a count of divider edges is 31 MHz, so the band left the window over temperature | high | count 500 MHz edges (div4's q1 q0 read at both window ends); vmid from the bias block | oscillator bench prints drift_mhz (-34.9 MHz at typical, -30.3 slow, -31.6 fast, at the band nearest 4 GHz and vctrl 0.575 V at typical, -40 to 125 C). The model's temperature ramp and the controller's count wait for the model and the logic |
| R3 | tank devices beyond the kit's 1.6 V limit, silently | high | top-biased core, AC-coupled varactor slices and divider inputs | oscillator bench prints vstress_v, held by row osc_stress: 1.339 / 1.285 / 1.376 V against 1.6 V (typical / slow / fast) |
| R4 | pw_fall fired on the input's falling edge | high | NOR of the inverted input and the delayed input, so the pulse starts at the rising edge | corrector bench prints edge_delay_ps: 440.8 / 620.2 / 314.2 ps from the input's rising edge (typical / slow / fast), spread over duty_in 25-75 % at most 0.2 ps against 5 ps |
| R5 | lock read coincident-edge counts, missed slips and locked on frequency alone | high | counts read on clk_ref's falling edge; lock needs four exact windows and `wide` low for 128 cycles | not built yet: the controller and its logic-bench cases (10 and 30 MHz slips) are pending |
| R6 | a lost reference stopped the controller's clock | medium | watchdog on div sets lol asynchronously; registers on the host's clock | not built yet: the logic-bench case (reference stopped 2 us) is pending |
| R7 | supply-ripple jitter 26-38 ps pp against 15 | high | local rail vddr from creg (>= 12 dB at 20 MHz) for the CMOS sampling path | `make supply-sweep` (slow corner): 2.24 ps/mV for the path from vddc through creg at DC, about 0.45 ps/mV at 20 MHz with creg's rejection, so about 11 ps pp estimated for the ripple row (docs/long-runs.md); regulator bench rejection_db (row rejection, at least 12 dB): 16.6 / 14.0 / 18.3 dB. The ripple bench is pending |
| R8 | loop-gain spread gave 44-51 degrees and slow settling at the window edge | medium | Icp = Vref / R with an rppd of the filter's type; filter set from measured Kvco extremes | Measured Kvco is 337-565 MHz/V over bands and corners and up to 618 MHz/V locally at the lock band, and Icp 136-160 uA (pump bench). With R 6.5 kOhm, C1 63 pF and C2 4.5 pF that gives a crossover of 1.5-3.2 MHz and a phase margin of 54-61 degrees at the two extremes (hand calculation from those measured figures). The model's printed bandwidth and margin wait for the model |
| R9 | a 2 us transistor loop at each corner overruns CI | medium | time a 50 ns slice; two-run form where a corner takes over 30 minutes | `make slice`: a 50 ns slice of the whole transistor IP took 4.2 minutes at typical, so 2 us is close to three hours a corner (docs/long-runs.md). The loop bench uses the two-run form at every corner |
| R10 | the stated swing was unreachable and unsafe; no phase-noise margin | medium | swing set by I Rp and the stress limit; budget -110 dBc/Hz | oscillator bench prints amplitude_v: 0.317 V peak at typical (0.302 slow, 0.322 fast). The phase-noise estimate waits for the model |
| C1 | `wide` saw only a late divider edge: with the oscillator stuck 5 MHz high, lock was declared while the loop slipped | high | the pfd samples up after each reference edge and dn after each divider edge, and `wide` is either sample | detector bench: wide_lead and wide_lag are 1 and wide_aligned is 0 at every corner (rows wide_lead, wide_lag, wide_aligned). The logic-bench cases with the oscillator stuck slightly high and low wait for the controller |
| C2 | the band search started before creg's slow reference had brought vddr up | high | creg shorts its reference filter with a start pulse of about 250 ns made inside the cell | regulator bench: vddr within 2 % 97 / 121 / 73 ns after `en` (row startup, at most 300 ns). The sequencer's wait for a valid vddr and the model's start-up time wait for the controller and the model |
| C3 | enabling the corrector drooped vddr under the feedback dividers | high | creg sized for the step: droop at most 30 mV, which costs the TSPC stages about 5 % of speed against a margin of over 40 % (they divide 2.8 GHz at every corner where 2.0 GHz is needed) | regulator bench droop_mv (row droop, at most 30 mV): 19.9 / 25.1 / 16.7 mV for a 0-2 mA step; enable bench (slow corner): no miscount at any corner (row enable_count), vddr droops 16.2 mV at slow when the corrector starts (row enable_droop, at most 30 mV); the dividers' slower edges then move div by up to 39 ps, a phase step the loop removes |
