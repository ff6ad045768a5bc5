bias start-up: supply ramps of 10 ns and 10 us, and a start from the starved state

* SUPPLIES
* each copy's en is tied to its own supply, so the enable ramps with it
vfast vdd_fast 0 pwl(0 0 10n 0 20n {vdd})
vslow vdd_slow 0 pwl(0 0 10n 0 10.01u {vdd})
vstarve vdd_starve 0 dc {vdd}

* BIAS COPIES WITH THEIR LOADS
* the pump idle, the filter preset onto vmid, the divider's and the oscillator's mirror diodes
.subckt loaded_bias vdda ib_cp ib_cml ib_vco vmid vss
xbias vdda cp_in cml_in vco_in vmid vdda vss bias
vcp ib_cp cp_in 0
vcml cml_in ib_cml 0
vvco ib_vco vco_in 0
xcp vss vdda vss vdda ib_cp vctrl vdda vss cp
xlf vctrl vdda vmid vdda vss lf
xcml ib_cml ib_cml vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xvco ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xw_cp ib_cp vss cparasitic c=6f
xw_vco ib_vco vss cparasitic c=4f
xw_vmid vmid vss cparasitic c=20f
.ends

xfast vdd_fast ib_cp_fast ib_cml_fast ib_vco_fast vmid_fast 0 loaded_bias
xslow vdd_slow ib_cp_slow ib_cml_slow ib_vco_slow vmid_slow 0 loaded_bias
xstarve vdd_starve ib_cp_starve ib_cml_starve ib_vco_starve vmid_starve 0 loaded_bias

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
.endc
.end
