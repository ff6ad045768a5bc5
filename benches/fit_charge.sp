copwcl fit: pump charge a reference period against phase error, vctrl held
{header}

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
xcreg vdda vddr vddc 0 creg

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} {ref_delay} 100p 100p 3.9n 8n)
rref ref_src ref_in 50
xw_ref_in ref_in 0 cparasitic c=20f
xrefbuf ref_in ref vdda 0 refbuf

* DIVIDER OUTPUT
* div4's output stage: a kit inv_4 on vddr, its input from an inverted source through 50 Ohm
vdiv div_src 0 pulse({vdd} 0 {div_delay} 100p 100p 3.9n 8n)
rdiv div_src q1b 50
xw_q1b q1b 0 cparasitic c=4f
xdout div_r q1b vddr 0 sg13g2_inv_4
xw_div_out div_r 0 cparasitic c=6f
* and the IP's two inverters on vdda to the detector
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4

* DETECTOR, PUMP AND BIAS
xpfd ref div en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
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

* OUTPUT HELD
* i(vhold) is the pump's current into vctrl
vhold vctrl 0 {vctrl}

.option method=trap
.control
set num_threads=1
let half = {vdd}/2
compose offsets values {offsets}
let k = 0
while k < length(offsets)
  let tdiv = {div_delay} + offsets[k]
  alter @vdiv[pulse] = [ {vdd} 0 $&tdiv 100p 100p 3.9n 8n ]
  tran {step} {stop} 0 {step}
  meas tran t_ref when v(ref)=half rise={edge}
  let t_from = t_ref - 4e-9
  let t_to = t_ref + 4e-9
  meas tran t_div when v(div)=half rise=1 td=$&t_from
  meas tran charge integ i(vhold) from=$&t_from to=$&t_to
  set run = $curplot
  setplot const
  let offset = offsets[k]
  let apart = {$run}.t_div - {$run}.t_ref
  let charge = {$run}.charge
  echo "fit_charge $&offset $&apart $&charge"
  destroy $run
  let k = k + 1
end
.endc
.end
