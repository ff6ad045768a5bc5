bias start-up: supply ramps of 10 ns and 10 us, a start from the starved state, and en cycled with the supply up

* SUPPLIES
* the ramped copies' en is tied to their own supply, so the enable ramps with it
vfast vdd_fast 0 pwl(0 0 10n 0 20n {vdd})
vslow vdd_slow 0 pwl(0 0 10n 0 10.01u {vdd})
vstarve vdd_starve 0 dc {vdd}
vcycle vdd_cycle 0 dc {vdd}
vaux vdd_aux 0 dc {vdd} $ en driver and probes, so that i(vcycle) is the cycled copy's alone

* ENABLE CYCLE
* en falls at 2 us and rises at 6 us from a kit buffer, as the controller drives bias_en
ven en_in 0 pwl(0 {vdd} 2u {vdd} 2.05u 0 6u 0 6.05u {vdd})
xen en_cycle en_in vdd_aux 0 sg13g2_buf_1
xw_en en_cycle 0 cparasitic c=10f

* BIAS COPIES WITH THEIR LOADS
* the pump idle, the filter preset onto vmid, the divider's and the oscillator's mirror diodes
.subckt loaded_bias en vdda ib_cp ib_cml ib_vco vmid vss
xbias en cp_in cml_in vco_in vmid_in vdda_bias vss bias
vbias vdda vdda_bias 0
vcp ib_cp cp_in 0
vcml cml_in ib_cml 0
vvco ib_vco vco_in 0
vvmid vmid_in vmid 0
xcp vss vdda vss vdda ib_cp vctrl vdda vss cp
xlf vctrl vdda vmid vdda vss lf
xcml ib_cml ib_cml vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvco ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xw_cp ib_cp vss cparasitic c=6f
xw_vco ib_vco vss cparasitic c=4f
xw_vmid vmid vss cparasitic c=20f
.ends

xfast vdd_fast vdd_fast ib_cp_fast ib_cml_fast ib_vco_fast vmid_fast 0 loaded_bias
xslow vdd_slow vdd_slow ib_cp_slow ib_cml_slow ib_vco_slow vmid_slow 0 loaded_bias
xstarve vdd_starve vdd_starve ib_cp_starve ib_cml_starve ib_vco_starve vmid_starve 0 loaded_bias
xcycle en_cycle vdd_cycle ib_cp_cycle ib_cml_cycle ib_vco_cycle vmid_cycle 0 loaded_bias

* CURRENT PROBES
* copies of the cell's xmp2 and xms1, sized as there, on buffered copies of their terminals so
* that the probes load nothing
.subckt probes vdda pc ncc st ns vss
epc pc_copy vss pc vss 1
enc ncc_copy vss ncc vss 1
est st_copy vss st vss 1
ens ns_copy vss ns vss 1
vcore core_d ncc_copy 0
vstart pc_copy start_d 0
xcore core_d pc_copy vdda vdda sg13_lv_pmos w=32u l=4u ng=4 as=9.28p ad=9.28p ps=66.3u pd=66.3u
xstart start_d st_copy ns_copy vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends

xpfast vdd_fast xfast.xbias.pc xfast.xbias.ncc xfast.xbias.st xfast.xbias.ns 0 probes
xpslow vdd_slow xslow.xbias.pc xslow.xbias.ncc xslow.xbias.st xslow.xbias.ns 0 probes
xpstarve vdd_starve xstarve.xbias.pc xstarve.xbias.ncc xstarve.xbias.st xstarve.xbias.ns 0 probes
xpcycle vdd_aux xcycle.xbias.pc xcycle.xbias.ncc xcycle.xbias.st xcycle.xbias.ns 0 probes

* STARVED START
* the starved state read at ss, bcs passives, 125 C: a 3.7 uA core with vtop at 0.2 V
.param nc_starved=0.19 sg_starved=0.42 ns_starved=0.015 vtop_starved=0.20 st_starved=0.27
.ic v(xstarve.xbias.nc)={nc_starved} v(xstarve.xbias.pc)={vdd - sg_starved} v(xstarve.xbias.ns)={ns_starved}
+ v(xstarve.xbias.vtop)={vtop_starved} v(xstarve.xbias.st)={st_starved}

* FILTER DISCHARGED WITH THE SUPPLY OFF
.ic v(xfast.vctrl)=0 v(xslow.vctrl)=0

.option method=trap
.control
set num_threads=1
tran 1n 12u 0 20n

* READ AFTER THE SLOW RAMP
meas tran core_fast avg i(v.xpfast.vcore) from=11.5u to=12u
meas tran startup_fast avg i(v.xpfast.vstart) from=11.5u to=12u
meas tran st_fast avg v(xfast.xbias.st) from=11.5u to=12u
meas tran vmid_fast avg v(vmid_fast) from=11.5u to=12u
let core_ua_fast = core_fast * 1e6
let startup_na_fast = startup_fast * 1e9
let st_v_fast = st_fast
let vmid_v_fast = vmid_fast
echo "core_ua_fast = $&core_ua_fast"
echo "startup_na_fast = $&startup_na_fast"
echo "st_v_fast = $&st_v_fast"
echo "vmid_v_fast = $&vmid_v_fast"

meas tran core_slow avg i(v.xpslow.vcore) from=11.5u to=12u
meas tran startup_slow avg i(v.xpslow.vstart) from=11.5u to=12u
meas tran st_slow avg v(xslow.xbias.st) from=11.5u to=12u
meas tran vmid_slow avg v(vmid_slow) from=11.5u to=12u
let core_ua_slow = core_slow * 1e6
let startup_na_slow = startup_slow * 1e9
let st_v_slow = st_slow
let vmid_v_slow = vmid_slow
echo "core_ua_slow = $&core_ua_slow"
echo "startup_na_slow = $&startup_na_slow"
echo "st_v_slow = $&st_v_slow"
echo "vmid_v_slow = $&vmid_v_slow"

meas tran core_starve avg i(v.xpstarve.vcore) from=11.5u to=12u
meas tran startup_starve avg i(v.xpstarve.vstart) from=11.5u to=12u
meas tran st_starve avg v(xstarve.xbias.st) from=11.5u to=12u
meas tran vmid_starve avg v(vmid_starve) from=11.5u to=12u
let core_ua_starve = core_starve * 1e6
let startup_na_starve = startup_starve * 1e9
let st_v_starve = st_starve
let vmid_v_starve = vmid_starve
echo "core_ua_starve = $&core_ua_starve"
echo "startup_na_starve = $&startup_na_starve"
echo "st_v_starve = $&st_v_starve"
echo "vmid_v_starve = $&vmid_v_starve"
* OUTPUT CURRENTS
meas tran icp avg i(v.xfast.vcp) from=11.5u to=12u
meas tran icml avg i(v.xfast.vcml) from=11.5u to=12u
meas tran ivco avg i(v.xfast.vvco) from=11.5u to=12u
let ib_cp_ua = icp * 1e6
let ib_cml_ua = icml * 1e6
let ib_vco_ua = ivco * 1e6
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "ib_vco_ua = $&ib_vco_ua"

* EN CYCLE
* Each output current is averaged over 0.25 us windows from 0.5 us after en falls until it
* rises: trap rings by 0.1 uA step to step in the large gates and the filter, and the window
* average removes that without hiding a current that lasts.
meas tran core_on find i(v.xpcycle.vcore) at=2u
let cp_off = 0
let cml_off = 0
let vco_off = 0
let vmid_off = 0
foreach start 2.5u 2.75u 3u 3.25u 3.5u 3.75u 4u 4.25u 4.5u 4.75u 5u 5.25u 5.5u 5.75u
  let stop = $start + 0.25u
  meas tran cp_window avg i(v.xcycle.vcp) from=$start to=$&stop
  meas tran cml_window avg i(v.xcycle.vcml) from=$start to=$&stop
  meas tran vco_window avg i(v.xcycle.vvco) from=$start to=$&stop
  meas tran vmid_window avg i(v.xcycle.vvmid) from=$start to=$&stop
  if abs(cp_window) > cp_off
    let cp_off = abs(cp_window)
  end
  if abs(cml_window) > cml_off
    let cml_off = abs(cml_window)
  end
  if abs(vco_window) > vco_off
    let vco_off = abs(vco_window)
  end
  if abs(vmid_window) > vmid_off
    let vmid_off = abs(vmid_window)
  end
end
meas tran idd_off avg i(v.xcycle.vbias) from=5u to=6u
meas tran idd_loads_off avg i(vcycle) from=5u to=6u
meas tran core_restart find i(v.xpcycle.vcore) at=7u
let core_ua_on = core_on * 1e6
let ib_cp_off_na = cp_off * 1e9
let ib_cml_off_na = cml_off * 1e9
let ib_vco_off_na = vco_off * 1e9
let vmid_off_na = vmid_off * 1e9
let idd_off_na = idd_off * 1e9
let idd_loads_off_ua = -idd_loads_off * 1e6
let core_ua_restart = core_restart * 1e6
echo "core_ua_on = $&core_ua_on"
echo "ib_cp_off_na = $&ib_cp_off_na"
echo "ib_cml_off_na = $&ib_cml_off_na"
echo "ib_vco_off_na = $&ib_vco_off_na"
echo "vmid_off_na = $&vmid_off_na"
echo "idd_off_na = $&idd_off_na"
echo "idd_loads_off_ua = $&idd_loads_off_ua"
echo "core_ua_restart = $&core_ua_restart"
.endc
.end
