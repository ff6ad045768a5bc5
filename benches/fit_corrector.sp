copwcl fit: corrector settling at 50 % input duty, the corrector bench cut short
{header}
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
vclk src 0 pulse(0 {logic_high} 4n {edge} {edge} {high_time} {period})
rsrc src src_r 50
xdrv1 in_b src_r vddr vss sg13g2_inv_2
xdrv2 in in_b vddr vss sg13g2_inv_4
xc_in in vss cparasitic c=20f

* ENABLE
ven en 0 pwl(0 0 {enable} 0 {enable_end} {logic_high})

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

.option method=trap

.control
set num_threads=1
tran 5p {stop} 0 20p
set wr_singlescale
wrdata {waves} v(in) v(clk_adc) v(en) v(vddr) v(vddr_buf)
.endc
.end
