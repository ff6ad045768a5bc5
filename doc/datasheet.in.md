# copwcl datasheet

copwcl is the sampling-clock IP of a 500 MS/s pipelined ADC on IHP SG13G2. An integer-N
charge-pump PLL locks a 4.0 GHz LC oscillator to a 125 MHz reference (N = 32), and a single-edge
pulsewidth control loop gives the converter a 50 % clock at 500 MHz. The ADC samples on the
falling edge of that clock, which a falling-edge differentiator fires a fixed delay after the
divider's rising edge, so the sampling edge carries the PLL's jitter once. The corrector moves only
the rising edge. Every figure is untrimmed.

The analog part is one SPICE subcircuit (top/copwcl.sp) on the kit's devices, with the coil as a
pi model outside the drawn cells. pw_core is drawn and extracted. The controller (rtl/,
SystemVerilog) starts the PLL and the corrector, searches the band, watches lock and serves the
host's registers.

## Pins

The analog macro (`copwcl` in top/copwcl.sp):

| pin | direction | supply | description |
|---|---|---|---|
| ref_in | input | vdda | 125 MHz reference, CMOS levels, into refbuf |
| b3 b2 b1 b0 | input | vdda | oscillator band from the controller (b3 the MSB), code 0 the highest band |
| bias_en | input | vdda | bias enable |
| vco_en | input | vdda | oscillator enable |
| creg_en | input | vddc | regulator enable |
| cp_en | input | vdda | detector enable; low holds both flip-flops reset, released on a reference falling edge |
| lf_preset | input | vdda | ties vctrl and the filter's large capacitor to vmid |
| div_rst_n | input | vddr | div4 reset, active low |
| pw_en | input | vddr | corrector enable; pw_start presets the control voltage on it |
| clk_adc | output | vddr | 500 MHz sampling clock, 50 % duty; the ADC samples on its falling edge |
| div | output | vddr | 125 MHz divider output to the detector and the controller |
| q1 q0 | output | vddr | div4's state (Gray), read by the controller's count |
| wide | output | vdda | detector flag for a large phase error (a divider edge 1 ns early or late raises it) |
| vctrl | analog | vdda | oscillator control voltage, the filter's node; a load here adds to the filter |
| vdda | supply | | 1.2 V for refbuf, pfd, cp, lf, vco and bias |
| vddc | supply | | 1.2 V for cml_div2 and creg, which makes vddr from it |
| vss | ground | | |

vddr is internal. creg holds it at 0.9 of vddc and feeds cml2cmos, both tspc_div2, div4, pw_core,
pw_start and clkbuf. clk_adc drives the sampling-switch chain (about 0.5 pF) and is fed back into
pw_core's pump, so clkbuf's duty distortion is inside the loop.

The controller (`copwcl_ctrl` in rtl/):

| pin | direction | clock | description |
|---|---|---|---|
| rst_n | input | asynchronous | power-on reset, active low |
| clk_ref | input | | 125 MHz reference from refbuf |
| div | input | | divider output (div4), clocks the edge count and the reference watchdog |
| q[1:0] | input | asynchronous | div4's q1 q0, read on both clk_ref edges |
| wide | input | asynchronous | detector flag |
| clk_host | input | | 50 MHz host clock |
| sel, we | input | clk_host | register select and write enable |
| addr[3:0] | input | clk_host | register address |
| wdata[7:0] | input | clk_host | write data |
| rdata[7:0] | output | combinational | read data |
| band[3:0] | output | clk_ref | to b3 b2 b1 b0 |
| bias_en, vco_en, creg_en | output | clk_ref | block enables |
| cp_en, lf_preset, div_rst_n, pw_en | output | clk_ref | to the macro's pins of the same names |
| locked, lol, settled, cal_fail | output | clk_ref | status, also in STATUS |

## Operating conditions

| condition | value |
|---|---|
| supply (vdda, vddc) | 1.2 V +-5 % |
| junction temperature | -40 to 125 C |
| reference | 125 MHz |
| oscillator | 4.0 GHz, N = 32 |
| output | 500 MHz, 50 % duty, into the sampling-switch chain (sg13_lv_nmos gates of W = 160 um, L = 0.13 um, and 150 fF of wire) |
| host clock | 50 MHz |

Every row is held at the corners below. The core configuration simulates pw_core alone on vddr,
so its corners carry vddr as a parameter and add the two crossings of NMOS and PMOS.

<!-- datasheet: corners -->

## Registers

The host reaches the controller through 8-bit registers on `clk_host`. A write takes effect at the
rising edge of `clk_host` while `sel` and `we` are high. Reads are combinational: `rdata` shows the
addressed register while `sel` is high and `we` low, and is 0x00 otherwise. The registers accept
writes from the third rising edge of `clk_host` after `rst_n` rises. COUNT is read as COUNT_L and
then COUNT_H. A COUNT_L read must span a rising edge of `clk_host`, which holds the high bits of the
same count for the next COUNT_H read.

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

## Start-up and status

The controller runs on clk_ref. Its edge count and reference watchdog run on div, and its
registers on the host's clock.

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
- After a search the loop must lock within 1024 reference cycles (8.2 us) of cp_en. Otherwise
  cal_fail is set, cp_en falls, the filter is preset again and the band is kept, as after a search
  off target, and lol stays clear. This catches a loop that can't lock on the band found, for
  example a divider chain that counts low above its range. The logic bench's slowest lock takes
  351 cycles. With band_ovr set there is no time-out, and the host's own wait bounds the lock.
- Lock and lol count div edges in 32-cycle windows. lol is set by two lock windows in a row off on
  the same side, by `wide` high for 8 cycles running, or at once by the reference watchdog. Each of
  these starts a new search. lol stays set until the next lock, or until the block is switched off.
- ref_lost is set when div sees no clk_ref edge for 16 of its cycles. locked, settled and cp_en
  clear at once, and the controller restarts with a search two clk_ref edges after the reference
  returns. STATUS stays readable because the registers run on clk_host. ref_lost also clears when
  the sequencer holds the divider in reset.
- With band_ovr set the band follows BAND at once and a search only presets the filter. Clearing
  band_ovr keeps the band until the next search.
- Fields reach the clk_ref domain within four reference cycles of the write, and status reaches
  the host within four clk_host cycles. CTRL, BAND, VDDR_WAIT, SETTLE_WAIT, RESULT and COUNT cross
  as whole words, so a write may change several CTRL bits at once.

## Bring-up code

fw/copwcl_fw.c (C11) starts the block through the registers alone, in manual mode, over a bus of
three calls (read, write, wait host cycles) that the user supplies. `copwcl_start` reads ID, then
clears CTRL, raises bias_en and then vco_en and creg_en together, waits for STATUS.vddr_ok,
starts the search (with band_ovr and BAND when a band is given), waits for locked, sets pw_req and
waits for settled. Every wait counts status polls, 16 host cycles apart by default (32 polls for
vddr_ok, 256 for search and lock, 128 for settled), so nothing waits without bound. After an error
that follows its first write, it writes CTRL = 0x00 and puts BAND and SETTLE_WAIT back. A refused
call writes nothing.

| code | name | returned when |
|---|---|---|
| 0 | ok | locked and settled (CTRL reads 0x2E, or 0x6E with a band given) |
| 1 | timeout | vddr_ok, lock or settled not seen within its poll count |
| 2 | cal_fail | STATUS.cal_fail after the search, or no lock within the controller's 1024 cycles |
| 3 | loss_of_lock | lol or ref_lost set, or locked low, once locked has been read |
| 4 | bad_argument | a band beyond 15, a zero poll count, or a write of CTRL bit 7 or of BAND above 15 |
| 5 | read_only | a write to STATUS, RESULT or 0x6-0xF |
| 6 | no_device | ID is not 0xC5 |

The logic bench runs the code against the model with the Verilated controller as its bringup_*
cases: a start at the typical, slow and fast fits, a given band, a plant where calibration can't
succeed, the reference stopped and a 30 MHz slip after lock, band 16, writes to STATUS and ID, and a
reference that never arrives. Each returns its code with the registers read back as the table
says. At the typical fit the start took 501 host cycles (10.0 us at 50 MHz).

## Results

Every figure in this section comes from the @RUN@, read from the run folders of
`signoff run signoff/copwcl.toml` and `signoff run signoff/pw_core.toml` (spec/table.md and
spec/values.csv). The status is signoff's verdict on the row. signoff labels the models
configuration's figures as schematic, so the column "from" is the project's own account of each
bench, given in the last table of this section. The jitter is an estimate from simulated
sensitivities and device noise (.noise and the oscillator's impulse sensitivity function), since
ngspice has no periodic noise analysis and its devices are silent in transient.

### Summary

The worst figure of each row of the specification over every corner:

<!-- datasheet: summary -->

### Every corner

A row with input duty points gives the worst figure at each point, in the order of the row's
list. A row held at fewer corners leaves the others blank, and the reason is in the table of rows.
The last rows of copwcl are the project's own, which hold the design review's fixes.

<!-- datasheet: results -->

### Stretch rows

Printed and gating nothing:

<!-- datasheet: stretch -->

### Open rows

A row that is not met stands in signoff/pending with its best figure and the reason:

<!-- datasheet: open -->

### Other open items

Items of signoff/pending that are not rows of the table, such as cases at the crossing corners
that are not mended yet:

<!-- datasheet: parts -->

### Rows

<!-- datasheet: rows -->

### Where the figures come from

<!-- datasheet: sources -->
| bench | rows | from | what it runs |
|---|---|---|---|
| oscillator | | schematic | vco, coil and cml_div2 loaded by cml2cmos, every band at vctrl 0.30 and 0.85 V |
| pump | loop_crossover | model | the fitted linear loop at the lock band's lock voltage, from the bench's own f(vctrl) points and its pump and filter fits |
| pump | | schematic | the oscillator's largest gain at the lock band, then refbuf, pfd, cp, lf and bias in lock |
| model | jitter, jitter_stretch | model, estimate (extracted pw_core on the sampling path) | at typical, the jitter estimate from .noise and the impulse sensitivity function, shaped by the fitted loop |
| model | | model | every block at that corner for the model's parameters, then the model with the Verilated controller: cold start, loop bandwidth and phase margin |
| corrector | | extracted pw_core, rest schematic | creg, pw_core, pw_start, clkbuf and the sampling-switch load at input duty 25, 50, 75 %, also at 125 C and 1.14 and 1.26 V with fast transistors, and 20 mismatch samples at typical |
| core | | extracted pw_core | pw_core alone on vddr, its output closed back as clk through clkbuf into the sampling-switch load, at five corners (signoff/pw_core.toml) |
| core_latch | latch_first_edge, latch_duty, latch_settle | extracted pw_core | the core bench started latched (out and C1 at 0, rise and vc at vddr, enable high from the start), 500 ns, at five corners (signoff/pw_core.toml) |
| ripple | | extracted pw_core, rest schematic | the whole transistor IP in lock at slow, with and without 12 mV at 20 MHz on vddc |
| loop | lock_typical, lock_corners | schematic, settling run | 3 us from the preset band and vctrl with a 300 ps phase error, behavioural oscillator and dividers fitted at that corner |
| loop | lock_count, lock_sign, power | extracted pw_core, rest schematic | the whole transistor IP for ten reference cycles, started in lock with the same phase step |
| loop | model_agreement | model against transistors | the model from each run's measured start, against the settling and ten-cycle runs |
| logic | | RTL | the Verilator bench of the controller around the model (tests/cases), and the Icarus reset test |
| flow | | layout of the controller (OpenROAD) | the kit's stock OpenROAD flow of the controller, slow and fast, 5 % derate |
| detector | | schematic | the pfd's wide flag on a leading and a lagging divider, and vctrl held while disabled |
| divider | | schematic | cml2cmos, both tspc_div2 and div4 on creg's rail: division, speed, delays |
| regulator | | schematic | creg: ripple rejection at 20 MHz, dropout, start-up, load-step droop |
| bias_start | | schematic | bias with the pump, filter, divider and oscillator loads: core and start-up device currents after 10 ns and 10 us supply ramps and from its starved state, and every output current with en low and the core current after en rises again |
| pump_offset | | schematic | refbuf, pfd, cp, lf and bias with vctrl held at 0.30, 0.60 and 0.85 V: net charge of aligned edges over the pump current |
| enable | | extracted pw_core, rest schematic | the divider chain and the corrector on one creg rail while the corrector is enabled |

## Plots

![Oscillator bands](../plots/tuning.png) ![Settling from the preset](../plots/lock.png)
![Whole transistor loop](../plots/lock_full.png) ![Phase noise by source](../plots/phase_noise.png)

![pw_core](../plots/layout.png)

The plots are made by `make plots` (scripts/plots.py, scripts/plot_noise.py and
scripts/plot_layout.py) and are not redrawn by `make datasheet`. The oscillator bands (schematic)
and the settling from the preset (schematic, settling run at typical) were drawn from the sign-off
run of d49807e. The whole transistor loop comes from the `make loop-full` run recorded in
doc/long-runs.md, with the schematic pw_core. The phase noise by source is the model bench's
typical run in the sign-off run of d993b40 (model, an estimate). The layout is pw_core's GDS at
commit 79dfc91.
