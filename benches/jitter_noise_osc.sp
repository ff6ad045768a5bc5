copwcl oscillator noise currents into the tank at the cycle's bias points, band @BAND@, vctrl @VCTRL@ V
* Template: scripts/jitter.py fills the fields between at signs. The coil is left out and the tank's
* three nodes are held by sources at their voltages at each bias point of the cycle; every other
* node takes its operating point there. The noise current into each holding source is read as the
* voltage of a 1 Ohm current-controlled source, which adds no noise.
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
@BANDS@
vforce vctrl 0 @VCTRL@

* OSCILLATOR AS IN THE FREQUENCY RUNS, WITHOUT THE COIL
xcreg vdda vddr vddc 0 creg
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvco outp outn ct vctrl b3 b2 b1 b0 vdda ib_vco vdda 0 vco
xcml outp outn c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
xtspc1 clk2g clk1g clk1gb vddr 0 tspc_div2

* TANK HELD AT THE BIAS POINT
vhp outp 0 dc @VP@ ac 1
vhn outn 0 dc @VN@
vhc ct 0 dc @VC@
hsp sp 0 vhp 1
hsn sn 0 vhn 1
hsc sc 0 vhc 1

* KLU returns no noise, so this deck uses the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
