pump: refbuf, pfd, cp and lf in lock at 125 MHz; run by scripts/pump_bench.py

.param fref=125meg tref={1/fref} tdiv=0

* SUPPLIES
* the chain under test has its own source, so its current reads alone
vdda vdda 0 dc {vdd}
vddr vddr 0 dc {vdd}
vddo vddo 0 dc {vdd}
ven en 0 dc {vdd}
vpreset preset 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref ref_src ref_in 50
xrefbuf ref_in ref vdda 0 refbuf

* DIVIDER OUTPUT
* div4's output stage (an inverter pair on vddr) and the IP's two inverters on vdda; tdiv sets the phase
vdiv div_src 0 pulse(0 {vdd} {2n+tdiv} 50p 50p {tref/2-50p} {tref})
rdiv div_src div_in 50
xdiv_q div_q div_in vddr 0 sg13g2_inv_1
xdiv_out div_r div_q vddr 0 sg13g2_inv_4
xw_div_r div_r 0 cparasitic c=6f
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4

* CHAIN UNDER TEST
xpfd ref div en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
xlf vctrl preset vmid vdda 0 lf
xbias en ib_cp ib_cml ib_vco vmid vdda 0 bias

* BIAS LOADS
* diode-connected stand-ins for the divider's NMOS and the oscillator's PMOS
xcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvco ib_vco ib_vco vddo vddo sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* FILTER START
.ic v(vctrl)=0.575 v(xlf.nz)=0.575

.option method=trap
.control
set num_threads=1

* the up current at 0.575 V, from benches/pump_dc.sp
set icp_amps = "{icp_up_ua}"

* PHASE OF ZERO NET CHARGE
* A first run reads the net charge per cycle from the drift of vctrl and the filter node; the
* divider's phase is then moved by that charge over Icp, as the loop would settle it. The bench's
* script interpolates the alignment at the detector's inputs to zero charge from both runs.
tran 10p 150n 0 20p
let vhalf = mean(v(vdda)) / 2
meas tran vstart avg v(vctrl) from=98n to=106n
meas tran vstop avg v(vctrl) from=138n to=146n
meas tran zstart avg v(xlf.nz) from=98n to=106n
meas tran zstop avg v(xlf.nz) from=138n to=146n
let charge = (7.5e-12 * (vstop - vstart) + 105e-12 * (zstop - zstart)) / 5
let charge_first_fc = charge * 1e15
echo "charge_first_fc = $&charge_first_fc"
meas tran ref_first when v(ref)=$&vhalf rise=12
meas tran div_first when v(div)=$&vhalf rise=12
let align_first_ps = (div_first - ref_first) * 1e12
echo "align_first_ps = $&align_first_ps"
let shift = -charge / ($icp_amps * 1e-6)
let shift_ps = shift * 1e12
echo "phase_trim_ps = $&shift_ps"
alterparam tdiv = $&shift
reset

* LOCK
tran 10p 360n 0 20p
let vhalf = mean(v(vdda)) / 2
meas tran vmid_v avg v(vmid) from=162n to=354n
echo "vmid_v = $&vmid_v"
meas tran vctrl_v avg v(vctrl) from=162n to=354n
echo "vctrl_v = $&vctrl_v"
meas tran vfirst avg v(vctrl) from=162n to=170n
meas tran vlast avg v(vctrl) from=346n to=354n
let drift_mv = (vlast - vfirst) * 1e3
echo "drift_mv = $&drift_mv"
meas tran zfirst avg v(xlf.nz) from=162n to=170n
meas tran zlast avg v(xlf.nz) from=346n to=354n
let charge_lock = (7.5e-12 * (vlast - vfirst) + 105e-12 * (zlast - zfirst)) / 23
let charge_lock_fc = charge_lock * 1e15
echo "charge_lock_fc = $&charge_lock_fc"
meas tran ref_lock when v(ref)=$&vhalf rise=30
meas tran div_lock when v(div)=$&vhalf rise=30
let align_lock_ps = (div_lock - ref_lock) * 1e12
echo "align_lock_ps = $&align_lock_ps"
meas tran up_ps trig v(up) val=$&vhalf rise=30 targ v(up) val=$&vhalf fall=30
meas tran dn_ps trig v(dn) val=$&vhalf rise=30 targ v(dn) val=$&vhalf fall=30
let reset_ps = 1e12 * (up_ps + dn_ps - abs(up_ps - dn_ps)) / 2
echo "reset_ps = $&reset_ps"
* reset delay: from the later flip-flop's output to the reset asserted
meas tran delay_u trig v(xpfd.qu) val=$&vhalf td=300n rise=1 targ v(xpfd.rstb) val=$&vhalf td=300n fall=1
meas tran delay_d trig v(xpfd.qd) val=$&vhalf td=300n rise=1 targ v(xpfd.rstb) val=$&vhalf td=300n fall=1
let reset_delay_ps = 1e12 * (delay_u + delay_d - abs(delay_u - delay_d)) / 2
echo "reset_delay_ps = $&reset_delay_ps"
let v10 = 0.2 * vhalf
let v90 = 1.8 * vhalf
meas tran ref_rise trig v(ref) val=$&v10 rise=30 targ v(ref) val=$&v90 rise=30
meas tran ref_fall trig v(ref) val=$&v90 fall=30 targ v(ref) val=$&v10 fall=30
let refbuf_edge_ps = 1e12 * (ref_rise + ref_fall + abs(ref_rise - ref_fall)) / 2
echo "refbuf_edge_ps = $&refbuf_edge_ps"
* switch gates: slowest 10-90 % edge, and each complement's skew at turn-on and turn-off
meas tran up_r trig v(up) val=$&v10 rise=30 targ v(up) val=$&v90 rise=30
meas tran up_f trig v(up) val=$&v90 fall=30 targ v(up) val=$&v10 fall=30
meas tran upb_r trig v(upb) val=$&v10 rise=30 targ v(upb) val=$&v90 rise=30
meas tran upb_f trig v(upb) val=$&v90 fall=30 targ v(upb) val=$&v10 fall=30
meas tran dn_r trig v(dn) val=$&v10 rise=30 targ v(dn) val=$&v90 rise=30
meas tran dn_f trig v(dn) val=$&v90 fall=30 targ v(dn) val=$&v10 fall=30
meas tran dnb_r trig v(dnb) val=$&v10 rise=30 targ v(dnb) val=$&v90 rise=30
meas tran dnb_f trig v(dnb) val=$&v90 fall=30 targ v(dnb) val=$&v10 fall=30
let edges = vector(8)
let edges[0] = up_r
let edges[1] = up_f
let edges[2] = upb_r
let edges[3] = upb_f
let edges[4] = dn_r
let edges[5] = dn_f
let edges[6] = dnb_r
let edges[7] = dnb_f
let switch_edge_ps = vecmax(edges) * 1e12
echo "switch_edge_ps = $&switch_edge_ps"
meas tran up_on when v(up)=$&vhalf rise=30
meas tran upb_on when v(upb)=$&vhalf fall=30
meas tran up_off when v(up)=$&vhalf fall=30
meas tran upb_off when v(upb)=$&vhalf rise=30
meas tran dn_on when v(dn)=$&vhalf rise=30
meas tran dnb_on when v(dnb)=$&vhalf fall=30
meas tran dn_off when v(dn)=$&vhalf fall=30
meas tran dnb_off when v(dnb)=$&vhalf rise=30
let skews = vector(4)
let skews[0] = abs(upb_on - up_on)
let skews[1] = abs(upb_off - up_off)
let skews[2] = abs(dnb_on - dn_on)
let skews[3] = abs(dnb_off - dn_off)
let switch_skew_ps = vecmax(skews) * 1e12
echo "switch_skew_ps = $&switch_skew_ps"
meas tran idd avg i(vdda) from=162n to=354n
let supply_ua = -idd * 1e6
echo "supply_ua = $&supply_ua"
meas tran wide_high max v(wide) from=162n to=354n
let wide_lock = wide_high gt vhalf
echo "wide_in_lock = $&wide_lock"
set wr_singlescale
set wr_vecnames
wrdata pump_vctrl.txt v(vctrl)
.endc
.end
