corrector_lock: the corrector bench started at the typical corner's lock voltage
* The same instances, in the same order, as benches/corrector.sp, so that a mismatch sample draws
* the same devices in both; only the start differs. vc, rep and idle start by .ic where the
* corrector bench ends at typical on the merged extraction (input duty 50 %: vc 0.4463 V, rep 10.5 mV
* and idle 1.7 mV above it, doc/failures.md), and the enable rises at 1 ns, before the first
* input edge at 4 ns. A mismatch sample's own lock lies a few tens of mV away, which the loop settles from here.
.param tper=2n
.param tedge=40p
.option method=trap

* SUPPLIES
* vddr from the regulator, enabled from the start; the total is read at vddc, and pw_core and clkbuf
* each take vddr through a zero-volt ammeter so their currents read apart
vsup vdd 0 {vdd}
vcreg_en creg_en 0 {vdd}
xreg creg_en vddr vdd vss creg
vcore vddr vddr_core 0
vbuf vddr vddr_buf 0

* INPUT
* 500 MHz with duty {duty_in} %, 40 ps edges, 50 Ohm source, then a kit inverter pair
vclk src 0 pulse(0 {0.9*vdd} 4n {tedge} {tedge} {tper*duty_in/100-tedge} {tper})
rsrc src src_r 50
xdrv1 in_b src_r vddr vss sg13g2_inv_2
xdrv2 in in_b vddr vss sg13g2_inv_4
xc_in in vss cparasitic c=20f

* ENABLE
ven en 0 pwl(0 0 1n 0 1.05n {0.9*vdd})
.ic v(vc)=0.4463 v(xcore.xpump.rep)=0.4568 v(xcore.xpump.idle)=0.4480

* CORRECTOR
xcore in clk_adc en vc out vddr_core vss pw_core
xstart en vc vddr vss pw_start
xbuf out clk_adc vddr_buf vss clkbuf

* LOAD
* sampling-switch chain: 16 switches of 10 um, sources and drains at the input common mode
vcm cm 0 0.5
xsw cm clk_adc cm vss sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ the 16 switches as one instance of 16 parallel devices
xc_load clk_adc vss cparasitic c=150f
vgnd vss 0 0

.control
tran 5p 250n 0 30p
* supply currents over the last 40 ns, in uA
meas tran i_core avg i(vcore) from=210n to=250n
meas tran i_buf avg i(vbuf) from=210n to=250n
let i_core_ua = i_core*1e6
let i_clkbuf_ua = i_buf*1e6
meas tran i_sup avg i(vsup) from=210n to=250n
let i_vddc_ua = -i_sup*1e6
meas tran vddr_end avg v(vddr) from=210n to=250n
echo "i_vddc_ua = $&i_vddc_ua"
echo "vddr_v = $&vddr_end"
echo "i_core_ua = $&i_core_ua"
echo "i_clkbuf_ua = $&i_clkbuf_ua"
meas tran vc_end avg v(vc) from=210n to=250n
echo "vc_end_v = $&vc_end"
* pump idle and replica nodes against vc, in mV
meas tran idle_end avg v(xcore.xpump.idle) from=210n to=250n
let idle_offset_mv = 1000*(idle_end-vc_end)
echo "idle_offset_mv = $&idle_offset_mv"
meas tran rep_end avg v(xcore.xpump.rep) from=210n to=250n
let rep_offset_mv = 1000*(rep_end-vc_end)
echo "rep_offset_mv = $&rep_offset_mv"
* 10-90 % edges of clk_adc, last cycle
let lo = 0.1*vddr_end
let hi = 0.9*vddr_end
meas tran t10r when v(clk_adc)=$&lo rise=last
meas tran t90r when v(clk_adc)=$&hi rise=last
meas tran t90f when v(clk_adc)=$&hi fall=last
meas tran t10f when v(clk_adc)=$&lo fall=last
let rise_ps = (t90r-t10r)*1e12
let fall_ps = (t10f-t90f)*1e12
echo "clk_rise_ps = $&rise_ps"
echo "clk_fall_ps = $&fall_ps"
set wr_singlescale
wrdata corrector_wave.txt v(in) v(clk_adc) v(en) v(vddr) v(vddr_buf)
.endc
.end
