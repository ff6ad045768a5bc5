copwcl creg output noise on vddr at the sampling path's current
* Template: scripts/jitter.py fills the fields between at signs. The path is a noiseless current
* sink.
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES
vddc vddc 0 dc {vdd} ac 1
ven en 0 {vdd}

* REGULATOR
xcreg en vddr vddc 0 creg
ipath vddr 0 @LOAD@

* KLU returns no noise, so this deck uses the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vddr_level = v(vddr)
echo "vddr_v = $&vddr_level"
noise v(vddr) vddc @SWEEP@
setplot noise1
wrdata creg_noise.txt onoise_spectrum
.endc
.end
