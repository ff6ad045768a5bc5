core_latch: pw_core started latched with out low and the ramp discharged, otherwise as the core bench
.param tper=2n
.param tedge=40p
.option method=trap
.include $ROOT/cells/clkbuf.sp
.include $ROOT/cells/pw_start.sp

* SUPPLY
vsup vddr 0 {vddr}
vcore vddr vddr_core 0

* INPUT
vclk src 0 pulse(0 {vddr} 4n {tedge} {tedge} {tper*duty_in/100-tedge} {tper})
rsrc src src_r 50
xdrv1 in_b src_r vddr vss sg13g2_inv_2
xdrv2 in in_b vddr vss sg13g2_inv_4
xc_in in vss cparasitic c=20f

* ENABLE
* high from the start through the same 50 Ohm and inverter pair, so pw_start never presets vc
ven en_src 0 {vdd}
ren en_src en_r 50
xen1 en_b en_r vddr vss sg13g2_inv_1
xen2 en en_b vddr vss sg13g2_inv_1

* CORE
xcore in clk en vc out vddr_core vss pw_core
xstart en vc vddr vss pw_start
xbuf out clk vddr vss clkbuf

* LOAD
vcm cm 0 0.5
xsw cm clk cm vss sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xc_load clk vss cparasitic c=150f
vgnd vss 0 0

* LATCHED STATE
* what a set pulse inside up2's low pulse leaves behind: out and the ramp low, rise high, up2
* released, vc at the rail where the pump has driven it
.ic v(out)=0 v(clk)=0 v(xcore.xctrl.state)=0 v(xcore.xctrl.stateb)={vddr} v(xcore.dly)=0
+ v(xcore.xrise.rise)={vddr} v(xcore.xrise.riseb)=0 v(xcore.xrise.d1)={vddr} v(xcore.xrise.d2)=0
+ v(xcore.up2)={vddr} v(vc)={vddr}

* MARK
* pw_measure.py counts settling from an enable edge: this bench-only mark stands for it at 1 ns,
* before the first input edge
vmark mark 0 pwl(0 0 1n 0 1.05n {vddr})

.control
tran 5p 500n 0 30p
* first rising edge of clk, in input cycles after the first input edge at 4 ns
meas tran t_first when v(clk)={vddr/2} rise=1 td=4n
let first_edge_cycles = (t_first-4n)/2n
echo "first_edge_cycles = $&first_edge_cycles"
meas tran vc_end avg v(vc) from=460n to=500n
echo "vc_end_v = $&vc_end"
set wr_singlescale
wrdata corrector_wave.txt v(in) v(clk) v(mark) v(vddr) v(vddr)
.endc
.end
