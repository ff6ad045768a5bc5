divider chain: cml2cmos, two tspc_div2 and div4 on creg's vddr at 2 GHz, and the chain's range from the tank

.param fin=2.0e9
.param tin={1/fin}
.param cm={vdd - 0.2}
.param amp=0.24

* SUPPLY AND CONTROL
vsupply vddc 0 dc {vdd}
* creg enabled long before, as in lock; the regulator bench judges its start
ven en 0 dc {vdd}
* a start for vddr's operating point with creg on, and a state for the dividers' dynamic nodes,
* which have none of their own at -40 C
.nodeset v(vddr)={0.92 * vdd}
.ic v(clk1g)=0 v(clk500)=0 v(div)=0 v(q1)=0 v(q0)=0 v(sout)=0 v(sload)=0
* rst_n from the logic on vddr
vrst rst_n 0 pwl(0 0 5n 0 5.1n {0.9 * vdd})
xreg en vddr vddc 0 creg

* CML SOURCE
* cml_div2's output at its smallest, 0.24 V a side from the tank's 0.2 V peak at ss, bcs passives
* and 125 C, through its 800 Ohm loads
vinp sp 0 pulse({cm - amp} {cm + amp} 0 30p 30p {tin/2 - 30p} {tin})
vinn sn 0 pulse({cm + amp} {cm - amp} 0 30p 30p {tin/2 - 30p} {tin})
rinp sp inp 800
rinn sn inn 800

* CHAIN
* zero-volt sources split each block's share of vddr
vm_c2c vddr vr_c2c dc 0
vm_t1 vddr vr_t1 dc 0
vm_t2 vddr vr_t2 dc 0
vm_d4 vddr vr_d4 dc 0
xc2c inp inn clk2g vr_c2c 0 cml2cmos
xt1 clk2g clk1g clk1gb vr_t1 0 tspc_div2
xt2 clk1g clk500 clk500b vr_t2 0 tspc_div2
xd4 clk500 rst_n div q1 q0 vr_d4 0 div4

* LOADS
* div to the detector through the IP's two inverters on vdda, as top/pll.sp connects it, and the
* detector's flip-flop clock pin
vsupply_a vdda 0 dc {vdd}
xdiv_lvl div_l div vdda 0 sg13g2_inv_2
xdiv_drv det div_l vdda 0 sg13g2_inv_4
xpfd_load pfd_q pfd_qn det vdda vdda vdda 0 sg13g2_dfrbp_1
* pw_core input: a kit inverter; the logic's q1 q0 inputs: one kit inverter each
xpw_load pw_in clk500 vddr 0 sg13g2_inv_1
xq1_load q1_in q1 vddr 0 sg13g2_inv_1
xq0_load q0_in q0 vddr 0 sg13g2_inv_1
* routes: div4 to the inverters and on to the pfd as in top/pll.sp, 40 um to pw_core, 100 um to the logic
xw_div div 0 cparasitic c=6f
xw_div_l div_l 0 cparasitic c=2f
xw_det det 0 cparasitic c=20f
xw_clk500 clk500 0 cparasitic c=8f
xw_q1 q1 0 cparasitic c=20f
xw_q0 q0 0 cparasitic c=20f

* RANGE SWEEP
* a copy of cml_div2, cml2cmos and the first tspc_div2, loaded by a third, driven at the tank's
* smallest swing (0.2 V peak a side at ss, bcs passives, 125 C) through 50 Ohm. The tank's frequency
* steps with its phase continuous: 4.0 GHz to 12 ns, then 5 ns each at 4.25, 4.5, 4.75 and 5.0 GHz,
* then the phase holds and the copy idles. cml2cmos starts with its output stuck and must recover
* in the first step
.param tank=0.2
* cml_div2 on a supply of its own, so idd_ma stays the chain's; 100 uA into its diode as from bias
vsweep_supply vsw 0 dc {vdd}
isweep_bias vsw sib 100u
bsweep_phase sph 0 v=pwl(time, 0, 0, 12n, 48, 17n, 69.25, 22n, 91.75, 27n, 115.5, 32n, 140.5)
bsweep_p stp 0 v=0.6 + tank * sin(2 * pi * v(sph))
bsweep_n stn 0 v=0.6 - tank * sin(2 * pi * v(sph))
rsweep_p stp stankp 50
rsweep_n stn stankn 50
xs_div stankp stankn sdivp sdivn sib vsw 0 cml_div2
xw_sdivp sdivp 0 cparasitic c=10f
xw_sdivn sdivn 0 cparasitic c=10f
vm_sweep vddr vr_sweep dc 0
xs_c2c sdivp sdivn sclk vr_sweep 0 cml2cmos
xs_t1 sclk sout soutb vr_sweep 0 tspc_div2
xs_t2 sout sload sloadb vr_sweep 0 tspc_div2
.ic v(xs_c2c.ap)=0 v(xs_c2c.an)={0.9 * vdd} v(xs_c2c.zn)=0 v(xs_c2c.zp)={0.9 * vdd} v(xs_div.qm)={vdd} v(xs_div.qmb)={vdd - 0.4}

.option method=trap
.control
set num_threads=1
tran 7p 120n 0 7p

meas tran vddr_avg avg v(vddr) from=70n to=118n
let mid = vddr_avg / 2
echo "vddr_v = $&vddr_avg"

* DIVIDE BY 16: at least nine rising edges of div, each period 8 ns
let above = v(div) gt mid
let n = length(above)
let rise = (above[1,n-1] - above[0,n-2]) gt 0.5
let tt = time[1,n-1]
let r = rise * (tt gt 20n)
let edges = mean(r) * length(r)
let bad = 1
if edges > 8.5
  meas tran edge_1 when v(div)=mid rise=1 td=20n
  meas tran edge_2 when v(div)=mid rise=2 td=20n
  meas tran edge_3 when v(div)=mid rise=3 td=20n
  meas tran edge_4 when v(div)=mid rise=4 td=20n
  meas tran edge_5 when v(div)=mid rise=5 td=20n
  meas tran edge_6 when v(div)=mid rise=6 td=20n
  meas tran edge_7 when v(div)=mid rise=7 td=20n
  meas tran edge_8 when v(div)=mid rise=8 td=20n
  meas tran edge_9 when v(div)=mid rise=9 td=20n
  let bad = (abs(edge_2 - edge_1 - 8e-9) gt 0.25e-9) + (abs(edge_3 - edge_2 - 8e-9) gt 0.25e-9) + (abs(edge_4 - edge_3 - 8e-9) gt 0.25e-9) + (abs(edge_5 - edge_4 - 8e-9) gt 0.25e-9) + (abs(edge_6 - edge_5 - 8e-9) gt 0.25e-9) + (abs(edge_7 - edge_6 - 8e-9) gt 0.25e-9) + (abs(edge_8 - edge_7 - 8e-9) gt 0.25e-9) + (abs(edge_9 - edge_8 - 8e-9) gt 0.25e-9)
end
let count_ok = bad eq 0
echo "count_ok = $&count_ok"

* RANGE: the highest tank step up to which every step divides by 4 at sout, the period within a
* quarter of an input period, judged over each step's last 4 ns
let above = v(sout) gt mid
let rise = (above[1,n-1] - above[0,n-2]) gt 0.5
let fmax_ghz = 0
let passing = 1
let j = 0
while j < 5
  let f_ghz = 4.0 + 0.25 * j
  let f = f_ghz * 1e9
  let t2 = 12e-9 + j * 5e-9
  let t1 = t2 - 4e-9
  let r = rise * (tt gt t1) * (tt lt t2)
  let count = mean(r) * length(r)
  let tfirst = vecmin(r * tt + (1 - r))
  let tlast = vecmax(r * tt)
  let good = 0
  if count > 2
    let period = (tlast - tfirst) / (count - 1)
    if abs(period * f - 4) < 0.25
      let good = 1
    end
  end
  let passing = passing * good
  if passing > 0.5
    let fmax_ghz = f_ghz
  end
  let j = j + 1
end
echo "fmax_ghz = $&fmax_ghz"

* DUTY OF THE 2 GHz CLOCK
meas tran trise_1 when v(clk2g)=mid rise=1 td=70n
meas tran tfall_1 when v(clk2g)=mid fall=1 td=$&trise_1
meas tran trise_2 when v(clk2g)=mid rise=1 td=$&tfall_1
let duty_cml2cmos_pct = 100 * (tfall_1 - trise_1) / (trise_2 - trise_1)
echo "duty_cml2cmos_pct = $&duty_cml2cmos_pct"

* STAGE DELAYS, 50 % to 50 %
let vdiff = v(inp) - v(inn)
meas tran t2g when v(clk2g)=mid rise=1 td=70n
let tstart = t2g - 0.45e-9
meas tran tin_edge when vdiff=0 rise=1 td=$&tstart
let delay_cml2cmos_ps = (t2g - tin_edge) * 1e12
echo "delay_cml2cmos_ps = $&delay_cml2cmos_ps"
meas tran t1g when v(clk1g)=mid rise=1 td=70n
let tstart = t1g - 0.5e-9
meas tran t1c when v(clk2g)=mid rise=1 td=$&tstart
let delay_tspc1_ps = (t1g - t1c) * 1e12
echo "delay_tspc1_ps = $&delay_tspc1_ps"
meas tran t500 when v(clk500)=mid rise=1 td=70n
let tstart = t500 - 1e-9
meas tran t500c when v(clk1g)=mid rise=1 td=$&tstart
let delay_tspc2_ps = (t500 - t500c) * 1e12
echo "delay_tspc2_ps = $&delay_tspc2_ps"
meas tran tdv when v(div)=mid rise=1 td=70n
let tstart = tdv - 2e-9
meas tran tdvc when v(clk500)=mid rise=1 td=$&tstart
let delay_div4_ps = (tdv - tdvc) * 1e12
echo "delay_div4_ps = $&delay_div4_ps"

* SUPPLY CURRENTS over six output periods, the sweep copy idle
meas tran isupply avg i(vsupply) from=70n to=118n
meas tran isweep avg i(vm_sweep) from=70n to=118n
let idd_ma = (-isupply - isweep) * 1e3
echo "idd_ma = $&idd_ma"
meas tran ic2c avg i(vm_c2c) from=70n to=118n
meas tran it1 avg i(vm_t1) from=70n to=118n
meas tran it2 avg i(vm_t2) from=70n to=118n
meas tran id4 avg i(vm_d4) from=70n to=118n
let i_cml2cmos_ua = ic2c * 1e6
let i_tspc1_ua = it1 * 1e6
let i_tspc2_ua = it2 * 1e6
let i_div4_ua = id4 * 1e6
echo "i_cml2cmos_ua = $&i_cml2cmos_ua"
echo "i_tspc1_ua = $&i_tspc1_ua"
echo "i_tspc2_ua = $&i_tspc2_ua"
echo "i_div4_ua = $&i_div4_ua"
.endc
.end
