pump_offset: static offset of pfd, cp, bias and lf at a held vctrl of 0.30, 0.60 and 0.85 V

.param fref=125meg tref={1/fref} tdiv=-37p vhold=0.60

* SUPPLIES
vdda vdda 0 dc {vdd}
vddr vddr 0 dc {vdd}
vddo vddo 0 dc {vdd}
ven en 0 dc {vdd}
vpreset preset 0 dc 0

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref ref_src ref_in 50
xrefbuf ref_in ref vdda 0 refbuf

* DIVIDER OUTPUT
* div4's output stage (an inverter pair on vddr) and the IP's two inverters on vdda. Its edges meet
* the reference's at the detector for cycles 0-4 (tdiv trims the two paths' difference at typical), lag by 1 ns for cycles 5-6 and
* lead by 1 ns for 7-8, where the charge steps read the up and down currents.
vdiv div_src 0 pwl(0 0
+ {2n+tdiv} 0 {2.05n+tdiv} {vdd} {6n+tdiv} {vdd} {6.05n+tdiv} 0
+ {10n+tdiv} 0 {10.05n+tdiv} {vdd} {14n+tdiv} {vdd} {14.05n+tdiv} 0
+ {18n+tdiv} 0 {18.05n+tdiv} {vdd} {22n+tdiv} {vdd} {22.05n+tdiv} 0
+ {26n+tdiv} 0 {26.05n+tdiv} {vdd} {30n+tdiv} {vdd} {30.05n+tdiv} 0
+ {34n+tdiv} 0 {34.05n+tdiv} {vdd} {38n+tdiv} {vdd} {38.05n+tdiv} 0
+ {43n+tdiv} 0 {43.05n+tdiv} {vdd} {47n+tdiv} {vdd} {47.05n+tdiv} 0
+ {51n+tdiv} 0 {51.05n+tdiv} {vdd} {55n+tdiv} {vdd} {55.05n+tdiv} 0
+ {57n+tdiv} 0 {57.05n+tdiv} {vdd} {61n+tdiv} {vdd} {61.05n+tdiv} 0
+ {65n+tdiv} 0 {65.05n+tdiv} {vdd} {69n+tdiv} {vdd} {69.05n+tdiv} 0)
rdiv div_src div_in 50
xdiv_q div_q div_in vddr 0 sg13g2_inv_1
xdiv_out div_r div_q vddr 0 sg13g2_inv_4
xw_div_r div_r 0 cparasitic c=6f
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4

* CHAIN UNDER TEST
xpfd ref div en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp out vdda 0 cp
vmeas out vctrl 0
xlf vctrl preset vmid vdda 0 lf
xbias en ib_cp ib_cml ib_vco vmid vdda 0 bias

* BIAS LOADS
* diode-connected stand-ins for the divider's NMOS and the oscillator's PMOS
xcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvco ib_vco ib_vco vddo vddo sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* HELD VCTRL
vhold vctrl 0 dc {vhold}
.ic v(xlf.nz)={vhold} v(xcp.dump)={vhold}

* With the default trtol the offset at 0.60 V read 4-6 ps away from a 5 ps step's at 20-40 ps
* largest steps; trtol=1 at 40 ps reads within 0.6 ps of it at about a third of its time.
.option method=trap trtol=1
.control
set num_threads=1

* PUMP CURRENT AT 0.60 V
tran 10p 70n 0 40p
let vhalf = mean(v(vdda)) / 2
meas tran q_first integ i(vmeas) from=22n to=30n
meas tran q_second integ i(vmeas) from=30n to=38n
meas tran q_lag integ i(vmeas) from=47n to=55n
meas tran q_lead integ i(vmeas) from=62n to=70n
let q_aligned = (q_first + q_second) / 2
let icp_up = (q_lag - q_aligned) / 1e-9
let icp_dn = (q_aligned - q_lead) / 1e-9
let icp_up_ua = icp_up * 1e6
let icp_dn_ua = icp_dn * 1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
let icp = (icp_up + icp_dn) / 2
set icp_amps = "$&icp"

* OFFSET AT EACH HELD VCTRL
* the net charge of a reference cycle over the pump current, less the edges' misalignment at the
* detector; positive means net up charge with the edges aligned
meas tran ref_edge when v(ref)=$&vhalf rise=4
meas tran div_edge when v(div)=$&vhalf rise=4
let offset_600_ps = (q_aligned / icp - (div_edge - ref_edge)) * 1e12
echo "offset_600_ps = $&offset_600_ps"
set offset_600 = "$&offset_600_ps"

* HELD AT 0.30 V
alterparam vhold = 0.30
reset
tran 10p 38n 0 40p
let vhalf = mean(v(vdda)) / 2
meas tran q_first integ i(vmeas) from=22n to=30n
meas tran q_second integ i(vmeas) from=30n to=38n
meas tran ref_edge when v(ref)=$&vhalf rise=4
meas tran div_edge when v(div)=$&vhalf rise=4
let offset_300_ps = ((q_first + q_second) / 2 / $icp_amps - (div_edge - ref_edge)) * 1e12
echo "offset_300_ps = $&offset_300_ps"
set offset_300 = "$&offset_300_ps"

* HELD AT 0.85 V
alterparam vhold = 0.85
reset
tran 10p 38n 0 40p
let vhalf = mean(v(vdda)) / 2
meas tran q_first integ i(vmeas) from=22n to=30n
meas tran q_second integ i(vmeas) from=30n to=38n
meas tran ref_edge when v(ref)=$&vhalf rise=4
meas tran div_edge when v(div)=$&vhalf rise=4
let offset_850_ps = ((q_first + q_second) / 2 / $icp_amps - (div_edge - ref_edge)) * 1e12
echo "offset_850_ps = $&offset_850_ps"
set offset_850 = "$&offset_850_ps"

* WORST OF THE THREE
let offsets = vector(3)
let offsets[0] = $offset_300
let offsets[1] = $offset_600
let offsets[2] = $offset_850
let static_offset_ps = vecmax(abs(offsets))
echo "static_offset_ps = $&static_offset_ps"
.endc
.end
