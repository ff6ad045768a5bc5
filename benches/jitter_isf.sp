copwcl oscillator impulse sensitivity: charge kicks into outp, band @BAND@, vctrl @VCTRL@ V (@RUN@)
* Template: scripts/jitter.py fills the fields between at signs and runs it twice, with the kicks
* and with the same pulse times at zero current, so both runs take the same breakpoints and steps.
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
@BANDS@
vforce vctrl 0 @VCTRL@

* OSCILLATOR AS IN THE FREQUENCY RUNS
xcreg vdda vddr vddc 0 creg
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvco outp outn ct vctrl b3 b2 b1 b0 vdda ib_vco vdda 0 vco
xcoil outp outn ct coil
xcml outp outn c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
xtspc1 clk2g clk1g clk1gb vddr 0 tspc_div2

* START
* a 50 ps current kick into one side of the tank starts the oscillator
ikick 0 outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)
@LEVELS@

* CHARGE KICKS
* bench stimulus: triangles of @WIDTH@ s base into outp, spaced for the amplitude to recover
iisf 0 outp pwl(@KICKS@)

* tight tolerances, since a kick moves the phase by only a few mrad
.option method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(outp) v(outn) v(ct)
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(outp) v(outn) v(ct)
.endc
.end
