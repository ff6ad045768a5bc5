detector: wide flag at 1 ns lead, 1 ns lag and alignment; first pulse after en; vctrl held while disabled with 8 % frequency error

.param fref=125meg tref={1/fref} fdiv=125meg tdiv=-1n enable=1 tpreset=1n ten=0.5n

* SUPPLIES
vdda vdda 0 dc {vdd}
vddr vddr 0 dc {vdd}
vddo vddo 0 dc {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {enable*vdd})
vpreset preset 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+100p} 0)

* REFERENCE
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref ref_src ref_in 50
xrefbuf ref_in ref vdda 0 refbuf

* DIVIDER OUTPUT
* div4's output stage (an inverter pair on vddr) and the IP's two inverters on vdda
vdiv div_src 0 pulse(0 {vdd} {2n+tdiv} 50p 50p {0.5/fdiv-50p} {1/fdiv})
rdiv div_src div_in 50
xdiv_q div_q div_in vddr 0 sg13g2_inv_1
xdiv_out div_r div_q vddr 0 sg13g2_inv_4
xw_div_r div_r 0 cparasitic c=6f
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4

* DETECTOR, PUMP, FILTER AND BIAS
xpfd ref div en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
xlf vctrl preset vmid vdda 0 lf
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvco ib_vco ib_vco vddo vddo sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

.ic v(vctrl)=0.575 v(xlf.nz)=0.575

.option method=trap
.control
set num_threads=1

* DIVIDER LEADING BY 1 NS
* the wide flag is a logic level 1 ns from its threshold: a 100 ps step reads the same flags as 25 ps,
* and the pulse edges set the step more often than the cap does
tran 10p 82n 0 100p
let vhalf = mean(v(vdda)) / 2
meas tran wide_a avg v(wide) from=66n to=82n
let wide_lead = wide_a gt vhalf
echo "wide_lead = $&wide_lead"

* DIVIDER LAGGING BY 1 NS
alterparam tdiv = 1n
reset
tran 10p 82n 0 100p
let vhalf = mean(v(vdda)) / 2
meas tran wide_b avg v(wide) from=66n to=82n
let wide_lag = wide_b gt vhalf
echo "wide_lag = $&wide_lag"

* ALIGNED
alterparam tdiv = 0
reset
tran 10p 82n 0 100p
let vhalf = mean(v(vdda)) / 2
meas tran tref_edge when v(ref)=$&vhalf rise=9
meas tran tdiv_edge when v(div)=$&vhalf rise=9
let align_ps = (tdiv_edge - tref_edge) * 1e12
echo "align_ps = $&align_ps"
meas tran wide_c max v(wide) from=10n to=82n
let wide_aligned = wide_c gt vhalf
echo "wide_aligned = $&wide_aligned"

* FIRST PULSE AFTER EN
* en rises midway between a falling and a rising ref edge, div 300 ps behind ref: the first
* comparison must be an up pulse 300 ps wider than its dn pulse
alterparam tdiv = 300p
alterparam ten = 24n
reset
tran 10p 45n 0 20p
let vhalf = mean(v(vdda)) / 2
meas tran up_on when v(up)=$&vhalf rise=1 td=24n
meas tran dn_on when v(dn)=$&vhalf rise=1 td=24n
meas tran up_off when v(up)=$&vhalf fall=1 td=24n
meas tran dn_off when v(dn)=$&vhalf fall=1 td=24n
let first_pulse_up = up_on lt dn_on
echo "first_pulse_up = $&first_pulse_up"
let first_pulse_ps = ((up_off - up_on) - (dn_off - dn_on)) * 1e12
echo "first_pulse_ps = $&first_pulse_ps"
meas tran up_before max v(up) from=1n to=24n
meas tran dn_before max v(dn) from=1n to=24n
let pulses_before_en = (up_before gt vhalf) + (dn_before gt vhalf)
echo "pulses_before_en = $&pulses_before_en"

* DISABLED, 135 MHZ AGAINST 125 MHZ
* preset holds the filter for 150 ns, then vctrl must stay at vmid for 1 us on its own
alterparam enable = 0
alterparam ten = 0.5n
alterparam tdiv = 0
alterparam fdiv = 135meg
alterparam tpreset = 150n
reset
* nothing switches while disabled, and the ref and div edges set the step more often than a 500 ps
* cap does: the drift reads within 0.011 mV of a 100 or 200 ps cap
tran 50p 1.152u 0 500p
let vhalf = mean(v(vdda)) / 2
* vmid's own node rings for about 1 ns as the switches open, so vctrl is held against vmid's mean
meas tran vmid_mean avg v(vmid) from=151n to=1.151u
let deviation = abs(v(vctrl) - vmid_mean)
meas tran deviation_max max deviation from=151n to=1.151u
let vctrl_drift_mv = deviation_max * 1e3
echo "vctrl_drift_mv = $&vctrl_drift_mv"
meas tran up_max max v(up) from=151n to=1.151u
meas tran dn_max max v(dn) from=151n to=1.151u
let pulses_disabled = (up_max gt vhalf) + (dn_max gt vhalf)
echo "pulses_disabled = $&pulses_disabled"
.endc
.end
