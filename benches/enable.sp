corrector enable: divider chain and corrector on one vddr from creg

.param fin=2.0e9
.param tin={1/fin}
.param cm={vdd - 0.2}
.param ten=60n
.include $ROOT/top/pwcl.sp

* SUPPLY AND CONTROL
vsupply vddc 0 dc {vdd}
* creg enabled long before, as in lock: the operating point is the settled regulator with its start
* pulse over; from an edge at 0 vddr is still rising through 60 ns at the slow corner
ven en 0 dc {vdd}
* a start for the operating point, which fails at the fast corner without it and at the slow corner
* from 0.9 or 0.95 vdd; the 60 ns before enable settle what the operating point leaves
.nodeset v(vddr)={0.92 * vdd}
* the dividers' state as well: at -40 C the operating point fails without it, and at typical
* without cml2cmos's output, which rests near the first tspc_div2's trip point
.ic v(tap)=0 v(clk1g)=0 v(div)=0 v(q1)=0 v(q0)=0 v(clk2g)=0
* rst_n and pw_en from the logic on vddr
vrst rst_n 0 pwl(0 0 5n 0 5.1n {0.9 * vdd})
vpw_en pw_en 0 pwl(0 0 {ten} 0 {ten + 100p} {0.9 * vdd})
xreg en vddr vddc 0 creg

* CML SOURCE
* stands for cml_div2's output at its smallest, 0.24 V a side around the CML common mode through
* its 800 Ohm loads, 30 ps edges, as in the divider bench
vinp sp 0 pulse({cm - 0.24} {cm + 0.24} 0 30p 30p {tin/2 - 30p} {tin})
vinn sn 0 pulse({cm + 0.24} {cm - 0.24} 0 30p 30p {tin/2 - 30p} {tin})
rinp sp inp 800
rinn sn inn 800

* DIVIDER CHAIN
xc2c inp inn clk2g vddr 0 cml2cmos
xt1 clk2g clk1g clk1gb vddr 0 tspc_div2
xt2 clk1g tap tapb vddr 0 tspc_div2
xd4 tap rst_n div q1 q0 vddr 0 div4

* DIVIDER LOADS
* div to the detector through the IP's two inverters on vdda, as top/pll.sp connects it, and the
* detector's flip-flop clock pin; the logic's q1 q0 inputs: one kit inverter each
vsupply_a vdda 0 dc {vdd}
xdiv_lvl div_l div vdda 0 sg13g2_inv_2
xdiv_drv det div_l vdda 0 sg13g2_inv_4
xpfd_load pfd_q pfd_qn det vdda vdda vdda 0 sg13g2_dfrbp_1
xq1_load q1_in q1 vddr 0 sg13g2_inv_1
xq0_load q0_in q0 vddr 0 sg13g2_inv_1
* routes: div4 to the inverters and on to the pfd as in top/pll.sp, 40 um to pw_core, 100 um to the logic
xw_div div 0 cparasitic c=6f
xw_div_l div_l 0 cparasitic c=2f
xw_det det 0 cparasitic c=20f
xw_tap tap 0 cparasitic c=8f
xw_q1 q1 0 cparasitic c=20f
xw_q0 q0 0 cparasitic c=20f

* CORRECTOR
* pw_core, pw_start and clkbuf as the level above connects them
xpwcl tap pw_en clk_adc vc vddr 0 pwcl

* SAMPLING-SWITCH LOAD
* 16 switches of 10 um, sources and drains at the input common mode
vcm swcm 0 0.5
xsw swcm clk_adc swcm 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ the 16 switches as one instance of 16 parallel devices
xc_load clk_adc 0 cparasitic c=150f

.option method=trap
.control
set num_threads=1
* 40 steps a cycle of the 2 GHz input: droop_mv moves by less than it does at half the step
tran 12.5p 260n 0 12.5p

* SUPPLY
meas tran vddr_v avg v(vddr) from=220n to=260n
echo "vddr_v = $&vddr_v"
* vddc current over the 20 ns before enable and the last 40 ns
meas tran isupply_before avg i(vsupply) from=40n to=60n
meas tran isupply_after avg i(vsupply) from=220n to=260n
let ivddr_step_ma = (isupply_before - isupply_after) * 1e3
echo "ivddr_step_ma = $&ivddr_step_ma"

* WAVEFORMS for count_error, droop_mv and recovery_ns
set wr_singlescale
set wr_vecnames
wrdata enable_wave.txt v(inp) v(inn) v(div) v(vddr) v(pw_en)
.endc
.end
