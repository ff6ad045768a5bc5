copwcl detector edges: up and dn paths switching, for the edge times of every stage
* Template: scripts/jitter.py fills the fields between at signs. en is released before a reference
* falling edge, as in lock, then div and ref rise 0.1 ns apart so both paths switch once.
@INCLUDES@
.param vdd=@VDD@ vddr=@VDDR@

* SUPPLIES
vdda vdda 0 {vdd}
vddr vddr 0 {vddr}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})

* REFERENCE
vref refsrc 0 pulse({vdd} 0 1n 100p 100p 3.6n 8n)
rref refsrc ref_in 50
xw_ref_in ref_in 0 cparasitic c=20f
xrefbuf ref_in ref vdda 0 refbuf

* DIVIDER
* div rises on the second tap edge after reset
vtap tap_src 0 pulse(0 {vddr} 2.5n 40p 40p 0.96n 2n)
rtap tap_src tap 50
vrst rst_n 0 pwl(0 0 0.2n 0 0.3n {vddr})
xdiv4 tap rst_n div q1 q0 vddr 0 div4

* DETECTOR, PUMP AND BIAS
vpreset preset 0 0
xpfd ref div en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
xlf vctrl preset vmid vdda 0 lf
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* WIRE LOADS
xw_ref ref 0 cparasitic c=10f
xw_div div 0 cparasitic c=20f
xw_up up 0 cparasitic c=4f
xw_dn dn 0 cparasitic c=4f
xw_upb upb 0 cparasitic c=4f
xw_dnb dnb 0 cparasitic c=4f
xw_vctrl vctrl 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=20f

.ic v(vctrl)=@VCTRL@ v(xlf.nz)=@VCTRL@
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 6.5n 0 1p
wrdata @WAVES@ @VECTORS@
.endc
.end
