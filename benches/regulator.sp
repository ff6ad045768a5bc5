creg: start-up, load step, dropout, regulation and 20 MHz ripple rejection

* SUPPLY
* 12 mV peak at 20 MHz on vddc from 1.6 us, after the start-up and the load step
vsupply vddc_dc 0 dc {vdd}
vripple vddc vddc_dc dc 0 sin(0 12m 20meg 1.6u)
ven en 0 pwl(0 0 50n 0 50.1n {vdd})

xdut en vddr vddc 0 creg

* LOAD
* the path before the corrector runs: about 1 mA and its switched capacitance
rload vddr 0 1.08k
cload vddr 0 20p
* clock buffer and corrector enabled: 2 mA more in 100 ps
iload vddr 0 pwl(0 0 1.2u 0 1.2001u 2m)

.option method=trap
.control
set num_threads=1
save all @n.xdut.xmp_pass.nsg13_lv_pmos[vds] @n.xdut.xmp_pass.nsg13_lv_pmos[vdss]
tran 0.2n 2.4u 0 0.2n

* start-up: last time vddr is outside 2 % of its settled value
meas tran vsettled avg v(vddr) from=1.0u to=1.2u
let outside = abs(v(vddr) - vsettled) gt (0.02 * vsettled)
let before = time lt 1.2u
let last_out = vecmax(outside * before * time)
let startup_ns = (last_out - 50.05e-9) * 1e9
echo "startup_ns = $&startup_ns"

* load step
meas tran vmin_step min v(vddr) from=1.2u to=1.6u
let droop_mv = (vsettled - vmin_step) * 1e3
echo "droop_mv = $&droop_mv"

* dc at 3 mA
meas tran vddr_avg avg v(vddr) from=1.45u to=1.6u
meas tran vddc_avg avg v(vddc) from=1.45u to=1.6u
let dropout_mv = (vddc_avg - vddr_avg) * 1e3
echo "vddr_v = $&vddr_avg"
echo "dropout_mv = $&dropout_mv"
meas tran isupply avg i(vsupply) from=1.45u to=1.6u
let iq_ua = (-isupply - vddr_avg / 1.08k - 2m) * 1e6
echo "iq_ua = $&iq_ua"

* regulation: vddr less the level at which vfb would equal vref, with the path light and at 3 mA
meas tran vfb_light avg v(xdut.vfb) from=1.0u to=1.2u
meas tran vref_light avg v(xdut.vref) from=1.0u to=1.2u
meas tran vfb_full avg v(xdut.vfb) from=1.45u to=1.6u
meas tran vref_full avg v(xdut.vref) from=1.45u to=1.6u
let error_light_mv = (vfb_light - vref_light) * vsettled / vfb_light * 1e3
let error_full_mv = (vfb_full - vref_full) * vddr_avg / vfb_full * 1e3
let regulation_mv = error_full_mv
if abs(error_light_mv) gt abs(error_full_mv)
  let regulation_mv = error_light_mv
end
echo "regulation_light_mv = $&error_light_mv"
echo "regulation_full_mv = $&error_full_mv"
echo "regulation_mv = $&regulation_mv"

* pass device at 3 mA: in triode where Vds is under Vdsat
meas tran pass_vds avg @n.xdut.xmp_pass.nsg13_lv_pmos[vds] from=1.45u to=1.6u
meas tran pass_vdsat avg @n.xdut.xmp_pass.nsg13_lv_pmos[vdss] from=1.45u to=1.6u
let pass_vds_mv = abs(pass_vds) * 1e3
let pass_vdsat_mv = abs(pass_vdsat) * 1e3
let pass_margin_mv = pass_vds_mv - pass_vdsat_mv
echo "pass_vds_mv = $&pass_vds_mv"
echo "pass_vdsat_mv = $&pass_vdsat_mv"
echo "pass_margin_mv = $&pass_margin_mv"

* ripple: 20 MHz tone over 10 cycles, well after the ripple starts; a slow drift of vddr stays out
linearize v(vddr) v(vddc)
let window = (time ge 1.9u) * (time lt 2.4u)
let count = mean(window) * length(window)
let phase = 2 * pi * 20e6 * time
let r_sin = mean(v(vddr) * sin(phase) * window) * length(window) / count
let r_cos = mean(v(vddr) * cos(phase) * window) * length(window) / count
let s_sin = mean(v(vddc) * sin(phase) * window) * length(window) / count
let s_cos = mean(v(vddc) * cos(phase) * window) * length(window) / count
let ripple_vddr_mv = 2e3 * sqrt(r_sin^2 + r_cos^2)
let ripple_vddc_mv = 2e3 * sqrt(s_sin^2 + s_cos^2)
let rejection_db = 20 * log10(ripple_vddc_mv / ripple_vddr_mv)
echo "ripple_vddc_mv = $&ripple_vddc_mv"
echo "rejection_db = $&rejection_db"
.endc
.end
