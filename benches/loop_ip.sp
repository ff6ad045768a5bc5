copwcl whole transistor IP: {title}
{includes}
* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges; its phase is set before release
vref refsrc 0 pulse(0 {vdd} {ref_start} 100p 100p 3.9n 8n)
rref refsrc ref_in 50
xw_ref ref_in 0 cparasitic c=20f

* CONTROLLER LEVELS
vb3 b3 0 {b3}
vb2 b2 0 {b2}
vb1 b1 0 {b1}
vb0 b0 0 {b0}
vbias_en bias_en 0 {vdd}
vvco_en vco_en 0 {vdd}
vcreg_en creg_en 0 {vdd}
vrst div_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vcp_en cp_en 0 pwl(0 0 {release} 0 {release_end} {vdd})
vpreset lf_preset 0 {preset}
vpw_en pw_en 0 {pw_enable}

* IP
xip ref_in b3 b2 b1 b0 bias_en vco_en creg_en cp_en lf_preset div_rst_n pw_en clk_adc div q1 q0 wide vctrl vdda vddc 0 copwcl

* SAMPLING-SWITCH LOAD
* 16 switches of 10 um, sources and drains at the input common mode
vcm cm 0 0.5
xsw cm clk_adc cm 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ the 16 switches as one instance of 16 parallel devices
xw_load clk_adc 0 cparasitic c=150f

* START
* a 50 ps current kick into one side of the tank starts the oscillator, since the devices
* are silent; an initial condition across the tank would fight the coil's DC short
ikick 0 xip.xpll.outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)
* the dividers' feedback loops have no easy operating point: start them at zero
.ic v(xip.tap)=0 v(xip.xpll.clk1g)=0 v(div)=0 v(q1)=0 v(q0)=0 v(xip.xpll.clk2g)=0
{start}
.option method=trap

.save v(xip.xpll.ref) v(div) v(xip.xpll.outp) v(xip.xpll.outn) v(vctrl) v(xip.xpll.xlf.nz) i(vdda) i(vddc) v(clk_adc)

.control
set num_threads=1
{placement}
set wr_singlescale
set wr_vecnames
wrdata {waves} v(xip.xpll.ref) v(div) v(xip.xpll.outp) v(xip.xpll.outn) v(vctrl) v(xip.xpll.xlf.nz) i(vdda) i(vddc) v(clk_adc)
.endc
.end
