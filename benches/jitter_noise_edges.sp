copwcl reference buffer and divider output edges: edge timing, and noise current at mid-swing
* Template: scripts/jitter.py fills the fields between at signs. Each stage is built twice: once
* switching, for the time its output takes from 10 to 50 %, and once with its input settled after
* the edge and its output held at mid-swing, for the pulling device's current and noise current
* there. The held copies need no detector load, since their outputs are held. refbuf is held after
* its rising edge; div4 is held in reset, so its falling edge stands for the rising edge that the
* detector uses. div reaches the detector from div4 through an inv_2 and an inv_4 on vdda, as in the
* PLL, and each of the three edges is a stage of its own.
@INCLUDES@
.param vdd=@VDD@ vddr=@VDDR@

* SUPPLIES
vdda vdda 0 {vdd}
vddr vddr 0 {vddr}
vlow low 0 0

* SWITCHING
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rref refsrc ref_in 50
xw_ref_in ref_in 0 cparasitic c=20f
xrefbuf_s ref_in ref_s vdda 0 refbuf
xw_ref_s ref_s 0 cparasitic c=10f
xpfd_s ref_s low low up_s upb_s dn_s dnb_s wide_s vdda 0 pfd
vtap tap_src 0 pulse(0 {vddr} 0.5n 40p 40p 0.96n 2n)
rtap tap_src tap 50
vrst rst_n 0 pwl(0 0 0.2n 0 0.3n {vddr})
xdiv4_s tap rst_n div_r_s q1_s q0_s vddr 0 div4
xw_div_r_s div_r_s 0 cparasitic c=6f
xlvl_s div_l_s div_r_s vdda 0 sg13g2_inv_2
xw_div_l_s div_l_s 0 cparasitic c=2f
xdrv_s div_s div_l_s vdda 0 sg13g2_inv_4
xw_div_s div_s 0 cparasitic c=20f
xpfd_d low div_s low up_d upb_d dn_d dnb_d wide_d vdda 0 pfd

* HELD AT MID-SWING
vin_h in_h 0 {vdd}
xrefbuf_h in_h ref_h vdda 0 refbuf
xw_ref_h ref_h 0 cparasitic c=10f
vhr ref_h 0 dc {vdd/2} ac 1
hsr sr 0 vhr 1
xdiv4_h low low div_h q1_h q0_h vddr 0 div4
xw_div_h div_h 0 cparasitic c=6f
vhd div_h 0 dc {vddr/2}
hsd sd 0 vhd 1
* inv_2 after div rose, pulling low; inv_4 after that, pulling high
vin_l in_l 0 {vdd}
xlvl_h lvl_h in_l vdda 0 sg13g2_inv_2
vhl lvl_h 0 dc {vdd/2}
hsl sl 0 vhl 1
xdrv_h drv_h low vdda 0 sg13g2_inv_4
vhv drv_h 0 dc {vdd/2}
hsv sv 0 vhv 1

* KLU returns no noise, so this deck uses the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 4n
meas tran ref_t10 when v(ref_s)=@REF10@ rise=1
meas tran ref_t50 when v(ref_s)=@REF50@ rise=1
meas tran div_t10 when v(div_r_s)=@DIV10@ rise=1
meas tran div_t50 when v(div_r_s)=@DIV50@ rise=1
meas tran lvl_t90 when v(div_l_s)=@REF90@ fall=1
meas tran lvl_t50 when v(div_l_s)=@REF50@ fall=1
meas tran drv_t10 when v(div_s)=@REF10@ rise=1
meas tran drv_t50 when v(div_s)=@REF50@ rise=1
let ref_rise = ref_t50 - ref_t10
let div_rise = div_t50 - div_t10
let lvl_fall = lvl_t50 - lvl_t90
let drv_rise = drv_t50 - drv_t10
echo "refbuf_edge_s = $&ref_rise"
echo "div_edge_s = $&div_rise"
echo "lvl_edge_s = $&lvl_fall"
echo "drv_edge_s = $&drv_rise"
op
let ref_current = i(vhr)
let div_current = i(vhd)
let lvl_current = i(vhl)
let drv_current = i(vhv)
echo "refbuf_current_a = $&ref_current"
echo "div_current_a = $&div_current"
echo "lvl_current_a = $&lvl_current"
echo "drv_current_a = $&drv_current"
noise v(sr) vhr @SWEEP@
setplot noise1
wrdata refbuf_noise.txt onoise_spectrum
noise v(sd) vhr @SWEEP@
setplot noise3
wrdata div_noise.txt onoise_spectrum
noise v(sl) vhr @SWEEP@
setplot noise5
wrdata lvl_noise.txt onoise_spectrum
noise v(sv) vhr @SWEEP@
setplot noise7
wrdata drv_noise.txt onoise_spectrum
.endc
.end
