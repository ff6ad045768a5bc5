copwcl pump output noise with up and dn on at vctrl @VCTRL@ V, and the detector's lock pulse
* Template: scripts/jitter.py fills the fields between at signs. The pump's output is held at vctrl
* by a source whose noise current is read as the voltage of a 1 Ohm current-controlled source.
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES
vdda vdda 0 {vdd}

* PUMP WITH UP AND DN ON
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
* the oscillator's and CML divider's bias diodes
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xcp up upb dn dnb ib_cp out vdda 0 cp
vhold out 0 dc @VCTRL@ ac 1
hsense sense 0 vhold 1

* DETECTOR WITH ALIGNED EDGES
* reference and divider from one 50 Ohm source: the up and dn pulses are the lock pulse
vclk clksrc 0 pulse(0 {vdd} 2n 40p 40p 3.96n 8n)
rclk clksrc clk 50
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
xpfd clk clk en pup pupb pdn pdnb wide vdda 0 pfd
xw_clk clk 0 cparasitic c=30f

* KLU returns no noise, so this deck uses the sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 20n
meas tran up_on when v(pup)=@HALF@ rise=1 td=18n
meas tran up_off when v(pup)=@HALF@ fall=1 td=18n
meas tran dn_on when v(pdn)=@HALF@ rise=1 td=18n
meas tran dn_off when v(pdn)=@HALF@ fall=1 td=18n
let up_width = up_off - up_on
let dn_width = dn_off - dn_on
echo "up_pulse_s = $&up_width"
echo "dn_pulse_s = $&dn_width"
op
let both = -i(vhold)
echo "both_on_a = $&both"
noise v(sense) vhold @SWEEP@
setplot noise1
wrdata cp_noise.txt onoise_spectrum
.endc
.end
