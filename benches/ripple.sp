copwcl ripple: whole transistor IP in lock, {ripple_mv} mV peak at {ripple_mhz} MHz on vddc
{includes}
* SUPPLIES
* the ripple is placed on the vddc pin itself with no source resistance, so the pin sees the
* whole 12 mV peak; it starts after the reference is placed, so both runs share the placement
vdda vdda 0 {vdd}
vddc vddc 0 sin({vdd} {ripple_v} {ripple_hz} {ripple_start} 0 0)

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges; its phase is set before release
vref refsrc 0 pulse(0 {vdd} {ref_start} 100p 100p 3.9n 8n)
rref refsrc ref_in 50
xw_ref ref_in 0 cparasitic c=20f

* CONTROLLER LEVELS
{bands}
vbias_en bias_en 0 {vdd}
vvco_en vco_en 0 {vdd}
vcreg_en creg_en 0 {vdd}
vrst div_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vcp_en cp_en 0 pwl(0 0 {release} 0 {release_end} {vdd})
vpreset lf_preset 0 0
* the corrector's filter is preloaded below; it is enabled after the start because only an
* enable with its output held high starts its loop (enabled in the operating point, clk_adc stays low)
vpw_en pw_en 0 pwl(0 0 {pw_enable} 0 {pw_enable_end} {vdd})

* IP
xip ref_in b3 b2 b1 b0 bias_en vco_en creg_en cp_en lf_preset div_rst_n pw_en clk_adc div q1 q0 wide vctrl vdda vddc 0 copwcl

* SAMPLING-SWITCH LOAD
* 16 switches of 10 um, sources and drains at the input common mode
vcm cm 0 0.5
xsw cm clk_adc cm 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ the 16 switches as one instance of 16 parallel devices
xw_load clk_adc 0 cparasitic c=150f

* START IN LOCK
* a 50 ps current kick into one side of the tank starts the oscillator
ikick 0 xip.xpll.outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)
* the dividers' feedback loops have no easy operating point: start them at zero
.ic v(xip.tap)=0 v(xip.xpll.clk1g)=0 v(div)=0 v(q1)=0 v(q0)=0 v(xip.xpll.clk2g)=0
* filter at the lock voltage, oscillator's slow nodes at the fit's settled levels
.ic v(vctrl)={vctrl} v(xip.xpll.xlf.nz)={vctrl}
{levels}
* corrector filter, replica and idle nodes at the levels of the corrector run
.ic v(xip.vc)={vc} v(xip.xpwcl.xcore.{rep_net})={rep} v(xip.xpwcl.xcore.{idle_net})={idle}
.option method=trap

.save {vectors}

.control
set num_threads=1
{control}
set wr_singlescale
set wr_vecnames
wrdata {waves} {vectors}
.endc
.end
