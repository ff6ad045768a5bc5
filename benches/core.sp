core: pw_core alone on vddr, its output closed back as clk through clkbuf into the sampling-switch load
.param tper=2n
.param tedge=40p
.option method=trap
* clkbuf and pw_start are not cells of signoff/pw_core.toml: their own files come in here
.include $ROOT/cells/clkbuf.sp
.include $ROOT/cells/pw_start.sp

* SUPPLY
* vddr, 0.9 of the corner's vdd (the corner's parameter); pw_core alone draws through vcore
vsup vddr 0 {vddr}
vcore vddr vddr_core 0

* INPUT
* 500 MHz with duty {duty_in} %, 40 ps edges, 50 Ohm source, then a kit inverter pair
vclk src 0 pulse(0 {vddr} 4n {tedge} {tedge} {tper*duty_in/100-tedge} {tper})
rsrc src src_r 50
xdrv1 in_b src_r vddr vss sg13g2_inv_2
xdrv2 in in_b vddr vss sg13g2_inv_4
xc_in in vss cparasitic c=20f

* ENABLE
* from the controller's supply: high at 10 ns through 50 Ohm and a kit inverter pair on vddr; while
* it is low pw_start holds vc at its preset
ven en_src 0 pwl(0 0 10n 0 10.05n {vdd})
ren en_src en_r 50
xen1 en_b en_r vddr vss sg13g2_inv_1
xen2 en en_b vddr vss sg13g2_inv_1

* CORE
* out closed back as clk through clkbuf's four inverting stages, so clk keeps out's polarity
xcore in clk en vc out vddr_core vss pw_core
xstart en vc vddr vss pw_start
xbuf out clk vddr vss clkbuf

* LOAD
* sampling-switch chain as in the corrector bench: 16 switches of 10 um at the input common
* mode, plus 150 fF of wire
vcm cm 0 0.5
xsw cm clk cm vss sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ the 16 switches as one instance of 16 parallel devices
xc_load clk vss cparasitic c=150f
vgnd vss 0 0

.control
* as long as the corrector bench, with the enable 10 ns earlier
tran 5p 340n 0 30p
* over the last 40 ns: pw_core's current in uA and where vc settled
meas tran i_core avg i(vcore) from=300n to=340n
let i_core_ua = i_core*1e6
echo "i_core_ua = $&i_core_ua"
meas tran vc_end avg v(vc) from=300n to=340n
echo "vc_end_v = $&vc_end"
* pw_measure.py's columns: clk is the loaded clock, and clkbuf shares vddr, so vddr fills both
* supply columns
set wr_singlescale
wrdata corrector_wave.txt v(in) v(clk) v(en) v(vddr) v(vddr)
.endc
.end
