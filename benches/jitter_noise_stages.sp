copwcl detector and sampling-path stages held at mid-swing, and the CML divider at its clock crossing
* Template: scripts/jitter.py fills the fields between at signs. Each held stage is a copy of one
* stage's devices from the cells, its inputs settled after the edge and its output held at
* mid-swing, for the pulling devices' current and noise current there.
@INCLUDES@
.param vdd=@VDD@ vddr=@VDDR@

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddr vddr 0 {vddr}

* HELD STAGES
@STAGES@

* CML DIVIDER AT ITS CLOCK CROSSING
* The clock inputs are AC-coupled, so one DC level on both holds the clock at its crossing.
vtank tank 0 dc @TANK@ ac 1
xcml tank tank c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
xw_c2p c2p 0 cparasitic c=6f
xw_c2n c2n 0 cparasitic c=6f
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* KLU returns no noise, so this deck uses the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cml_offset = v(c2p) - v(c2n)
echo "cml_offset_v = $&cml_offset"
@CURRENTS@
noise v(c2p, c2n) vtank @CML_SWEEP@
setplot noise1
wrdata cml_noise.txt onoise_spectrum
@NOISE@
.endc
.end
