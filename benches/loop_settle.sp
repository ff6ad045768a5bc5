copwcl settling run: behavioural oscillator and dividers fitted at this corner
{header}
.include {stdcells}
.include {root}/model/spice/osc_phase.sp
.include {root}/model/spice/div_phase.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
xcreg vdda vddr vddc 0 creg

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges; its phase is set before release
vref refsrc 0 pulse(0 {vdd} {ref_start} 100p 100p 3.9n 8n)
rref refsrc ref_in 50
xw_ref ref_in 0 cparasitic c=20f

* CONTROLLER LEVELS
vcp_en cp_en 0 pwl(0 0 {release} 0 {release_end} {vdd})
vpreset lf_preset 0 pwl(0 {vdd} {preset_open} {vdd} {preset_end} 0)

* DETECTOR, PUMP, FILTER AND BIAS (transistors)
xrefbuf ref_in ref vdda 0 refbuf
xpfd ref div cp_en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
xlf vctrl lf_preset vmid vdda 0 lf
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
* the oscillator's and CML divider's bias diodes, which the behavioural blocks lack
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* OSCILLATOR AND DIVIDERS (behavioural, fitted)
xosc vctrl excess 0 osc_phase fnom={fnom} f0={f0} v0={v0} k1={k1} k2={k2}
xdivb excess divraw vddr 0 div_phase fnom={fnom} n={ratio} offset=0.3
* div4's output stage drives the detector: its flip-flop's Q_N into an inv_4
xdbuf divb divraw vddr 0 sg13g2_inv_1
xdout div_r divb vddr 0 sg13g2_inv_4
* and the IP's two inverters on vdda to the detector
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4
xw_div_r div_r 0 cparasitic c=6f
xw_div div 0 cparasitic c=20f

.ic v(excess)=0
* trtol=1: at the default 7 the locked phase offset at fast moved 2.2 ps from a 20 ps to a 10 ps step
.option method=trap trtol=1

.save v(ref) v(div) v(vctrl) v(xlf.nz)
.control
set num_threads=1
* the behavioural divider's edge is no breakpoint: only the largest step and trtol resolve it
{placement}
set wr_singlescale
set wr_vecnames
wrdata {waves} v(ref) v(div) v(vctrl) v(xlf.nz)
.endc
.end
