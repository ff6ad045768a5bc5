copwcl sampling path: oscillator to clk_adc switching, for the edge times of every stage
* Template: scripts/jitter.py fills the fields between at signs.
@INCLUDES@
.param vdd=@VDD@ vddr=@VDDR@

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddr vddr 0 {vddr}
ven en 0 pwl(0 0 0.5n 0 0.6n {vddr})

* OSCILLATOR
* 4 GHz sine at the tank's swing, 50 Ohm each side
vinp srcp 0 sin(@TANK@ @SWING@ 4e9 0 0 0)
vinn srcn 0 sin(@TANK@ @SWING@ 4e9 0 0 180)
rinp srcp outp 50
rinn srcn outn 50
xw_outp outp 0 cparasitic c=10f
xw_outn outn 0 cparasitic c=10f

* BIAS
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* DIVIDERS
* wired as in the PLL's top level, div4 running as the tap's other load
xcml outp outn c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
xtspc1 clk2g clk1g clk1gb vddr 0 tspc_div2
xtspc2 clk1g tap tapb vddr 0 tspc_div2
xdiv4 tap vddr div q1 q0 vddr 0 div4
xw_c2p c2p 0 cparasitic c=6f
xw_c2n c2n 0 cparasitic c=6f
xw_clk2g clk2g 0 cparasitic c=6f
xw_clk1g clk1g 0 cparasitic c=4f
xw_tap tap 0 cparasitic c=20f
xw_div div 0 cparasitic c=20f

* CORRECTOR AND BUFFER
xcore tap clk_adc en vc pw_out vddr 0 pw_core
xstart en vc vddr 0 pw_start
xbuf pw_out clk_adc vddr 0 clkbuf
xw_out pw_out 0 cparasitic c=6f

* LOAD
* sampling-switch chain: 16 switches of 10 um, sources and drains at the input common mode
vcm cm 0 0.5
xsw cm clk_adc cm 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ the 16 switches as one instance of 16 parallel devices
xc_load clk_adc 0 cparasitic c=150f

* the dividers' feedback loops have no easy operating point: start them at zero
.ic v(tap)=0 v(clk1g)=0 v(div)=0 v(q1)=0 v(q0)=0 v(clk2g)=0
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 1p
wrdata @WAVES@ @VECTORS@
.endc
.end
