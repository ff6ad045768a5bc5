copwcl loop filter noise at vctrl @VCTRL@ V with the pump open
* Template: scripts/jitter.py fills the fields between at signs. A noiseless 1 TOhm resistor sets
* vctrl's operating point, and the filter sees no other load.
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vpreset preset 0 0
vvmid vmid 0 0.575

* FILTER
xlf vctrl preset vmid vdda 0 lf
vset set 0 dc @VCTRL@ ac 1
rset set vctrl 1e12 noisy=0

* KLU returns no noise, so this deck uses the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl) vset @SWEEP@
setplot noise1
wrdata lf_noise.txt onoise_spectrum
.endc
.end
