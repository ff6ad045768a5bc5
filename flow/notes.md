# Controller flow

The controller (`copwcl_ctrl`, rtl/*.sv) goes through the PDK's stock OpenROAD flow for
ihp-sg13g2, configured by config.mk and constrained by copwcl_ctrl.sdc. `make flow` and the
sign-off bench `flow` both run scripts/flow_bench.py. It empties build/flow, runs the flow there up
to `finish`, and then times 6_final.odb with 6_final.spef in one openroad session a corner
(sta.tcl), each with only that corner's Liberty loaded and the SDC read afresh. It prints the
router's violations and the worst setup and hold slack at the slow and fast corners, over every
clock, path group and exception, recovery and removal included.

The bench fails, and prints no figure, when the flow or a timing session fails, a report is
missing or holds a line it can't read, or check_setup finds an unconstrained path. The router's
figure is the last violation count of the detailed router, which must match the
entries of its final DRC report, plus the nets that the last antenna check finds.

## Clocks and ports

| Port | Clock | Budget |
|---|---|---|
| clk_ref | 8 ns (125 MHz) | |
| div | 8 ns (125 MHz) | |
| clk_host | 20 ns (50 MHz) | |
| sel, we, addr, wdata | clk_host | input delay 0 to 6 ns |
| rdata | clk_host | output delay 0 to 6 ns |
| q[1:0] | div | input delay 0 to 0.2 ns |
| band, bias_en, vco_en, creg_en, cp_en, lf_preset, div_rst_n, pw_en | clk_ref | output delay 0 to 4 ns |
| locked, lol, settled, cal_fail | clk_ref | output delay 0 to 4 ns |
| rst_n, wide | none (asynchronous) | 8 ns to their synchronisers |

The host and analog budgets count from the mean clock arrival at the registers once the tree is
built (`at_mean_arrival` of the sign-off tool's sdc.tcl), so the flow reads the SDC again after
clock tree synthesis and repairs timing there (SKIP_CTS_REPAIR_TIMING, post_cts.tcl). The
combinational read from addr to rdata gets the 8 ns between the host's two budgets. Inputs are
driven by sg13g2_buf_4 and outputs carry 10 fF. Every clock has 0.1 ns of setup and 0.05 ns of
hold uncertainty, and the SDC derates early paths by 0.95 and late paths by 1.05, so the flow
repairs what the bench reports.

## Crossings

The three clocks are asynchronous, and rst_n and wide are launched by a virtual clock of their own.
Every crossing ends in sync2, sync_word, the Gray count of count_sync or a reset synchroniser, so
it has no hold check. Each keeps a datapath bound of 8 ns, one clk_ref cycle, which keeps the
bits of a sync_word within one cycle of each other.

The Gray count and q reach count_sync's first stages within 1.5 ns. count_sync expects the count
to step while q still reads 11, which lasts 2 ns from div's edge, and the remaining 0.5 ns covers
the div tree's latency, which the bound leaves out. The opposite order is not bounded: q must reach the samplers before the count
steps, which holds while the count's register and tree are slower than q's input path.

## Flow settings

- CORNERS = slow fast, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES (the kit's
  sg13g2_stdcell at 1.08 V and 125 C, and at 1.32 V and -40 C).
- CTS_CLUSTER_SIZE = 8 because Liberty's fanout limit of 8 holds on the tree, and
  CTS_BUF_DISTANCE = 100.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (tracks.tcl) and a global routing
  layer adjustment of 0.3 (fastroute.tcl), against the platform's grid, which misses the cells'.
- Fillers without decap cells.
- HOLD_SLACK_MARGIN = 0.1 ns and SETUP_SLACK_MARGIN = 0.05 ns.
- The SPEF comes from the flow's single OpenRCX extraction, and both corners read it.

The flow's own `make lvs` fails as installed and is not used. The project's layout checks are
those of the sign-off tool.
