pump: up and down currents of held pump copies over the window; run by scripts/pump_bench.py

* SUPPLIES
* the copies run apart from the chain in lock (benches/pump.sp), which takes their up current
vddh vddh 0 dc {vdd}
vddo vddo 0 dc {vdd}
ven en 0 dc {vdd}

* PUMP HELD AT VCTRL
* two copies of cp and bias, one sourcing and one sinking into a swept source
xbup en ib_up ib_cml_up ib_vco_up vmid_up vddh 0 bias
xcpup vddh 0 0 vddh ib_up out_up vddh 0 cp
vmup out_up held 0
xbdn en ib_dn ib_cml_dn ib_vco_dn vmid_dn vddh 0 bias
xcpdn 0 vddh vddh 0 ib_dn out_dn vddh 0 cp
vmdn out_dn held 0
vheld held 0 dc 0.575
xcmlup ib_cml_up ib_cml_up 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcoup ib_vco_up ib_vco_up vddo vddo sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xcmldn ib_cml_dn ib_cml_dn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcodn ib_vco_dn ib_vco_dn vddo vddo sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

.control
set num_threads=1

* PUMP CURRENTS OVER THE WINDOW
dc vheld 0.30 0.85 0.005
let iup = i(vmup)
let idn = -i(vmdn)
let mismatch = 200 * abs(iup - idn) / (iup + idn)
let match_pct = vecmax(mismatch)
meas dc iup_mid find i(vmup) at=0.575
meas dc idn_mid find i(vmdn) at=0.575
let icp_up_ua = iup_mid * 1e6
let icp_dn_ua = -idn_mid * 1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "match_pct = $&match_pct"
.endc
.end
