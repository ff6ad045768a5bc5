copwcl fit: detector delays, lock pulse and the wide flag's thresholds by a bracketing search
{header}

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vpreset preset 0 0
xcreg vdda vddr vddc 0 creg

* REFERENCE
* 125 MHz through 50 Ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} {ref_delay} 100p 100p 3.9n 8n)
rref ref_src ref_in 50
xw_ref_in ref_in 0 cparasitic c=20f
xrefbuf ref_in ref vdda 0 refbuf

* DIVIDER OUTPUT
* div4's output stage: a kit inv_4 on vddr, its input from an inverted source through 50 Ohm
* it starts one period after the reference, so that a leading edge keeps a positive delay
vdiv div_src 0 pulse({vdd} 0 {div_delay} 100p 100p 3.9n 8n)
rdiv div_src q1b 50
xw_q1b q1b 0 cparasitic c=4f
xdout div_r q1b vddr 0 sg13g2_inv_4
xw_div_out div_r 0 cparasitic c=6f
* and the IP's two inverters on vdda to the detector
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4

* DETECTOR, PUMP, FILTER AND BIAS
xpfd ref div en up upb dn dnb wide vdda 0 pfd
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
xlf vctrl preset vmid vdda 0 lf
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* WIRE LOADS
* the routes of the PLL's top level
xw_ref ref 0 cparasitic c=10f
xw_div div 0 cparasitic c=20f
xw_up up 0 cparasitic c=4f
xw_dn dn 0 cparasitic c=4f
xw_upb upb 0 cparasitic c=4f
xw_dnb dnb 0 cparasitic c=4f
xw_vctrl vctrl 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=20f

.ic v(vctrl)={vmid} v(xlf.nz)={vmid}
.option method=trap
.control
set num_threads=1
let half = {vdd}/2
let skew = 0
let offset = 0

* ALIGNED
* the first run reads the skew of the two paths at the detector inputs, the second cancels it
let pass = 0
while pass < 2
  let tdiv = {div_delay} - skew
  alter @vdiv[pulse] = [ {vdd} 0 $&tdiv 100p 100p 3.9n 8n ]
  tran {step} {stop} 0 {step}
  meas tran t_ref when v(ref)=half rise={edge}
  let t_from = t_ref - {before}
  meas tran t_div when v(div)=half rise=1 td=$&t_from
  meas tran t_up when v(up)=half rise=1 td=$&t_from
  meas tran t_dn when v(dn)=half rise=1 td=$&t_from
  meas tran t_up_off when v(up)=half fall=1 td=$&t_from
  meas tran t_dn_off when v(dn)=half fall=1 td=$&t_from
  meas tran t_ref_d when v(xpfd.ref_d)=half rise=1 td=$&t_from
  meas tran t_div_d when v(xpfd.div_d)=half rise=1 td=$&t_from
  meas tran wide_mean avg v(wide) from={flag_from} to={stop}
  set run = $curplot
  setplot const
  let skew = skew + {$run}.t_div - {$run}.t_ref
  let t_ref = {$run}.t_ref
  let t_div = {$run}.t_div
  let t_up = {$run}.t_up
  let t_dn = {$run}.t_dn
  let t_up_off = {$run}.t_up_off
  let t_dn_off = {$run}.t_dn_off
  let t_ref_d = {$run}.t_ref_d
  let t_div_d = {$run}.t_div_d
  let wide_mean = {$run}.wide_mean
  echo "fit_aligned $&pass $&t_ref $&t_div $&t_up $&t_dn $&t_up_off $&t_dn_off $&t_ref_d $&t_div_d $&wide_mean"
  destroy $run
  let pass = pass + 1
end

* WIDE THRESHOLDS
* side 0: div leads; side 1: div lags. Offsets are whole steps of {offset_step} up to {steps}
* steps. The search starts at {guess} steps and widens by doubling strides until the flag
* changes, then halves the bracket to one step: a threshold near the guess takes two runs, and
* every run lands on the grid a plain bisection from the wide end would use.
let side = 0
while side < 2
  let low = 0
  let high = {steps}
  let index = {guess}
  let first = -1
  let stride = 1
  let bracketed = 0
  while high - low > 1
    let offset = index * {offset_step}
    let tdiv = {div_delay} - skew + (2*side - 1)*offset
    alter @vdiv[pulse] = [ {vdd} 0 $&tdiv 100p 100p 3.9n 8n ]
    tran {step} {stop} 0 {step}
    meas tran t_ref when v(ref)=half rise={edge}
    let t_from = t_ref - {before}
    meas tran t_div when v(div)=half rise=1 td=$&t_from
    meas tran wide_mean avg v(wide) from={flag_from} to={stop}
    set run = $curplot
    setplot const
    let apart = {$run}.t_div - {$run}.t_ref
    let raised = {$run}.wide_mean gt half
    echo "fit_wide $&side $&offset $&apart $&raised"
    destroy $run
    if raised = 1
      let high = index
    else
      let low = index
    end
    if first < 0
      let first = raised
    end
    if raised ne first
      let bracketed = 1
    end
    if bracketed = 1
      let index = floor((low + high)/2)
    else
      if first = 1
        let index = index - stride
      else
        let index = index + stride
      end
      let stride = 2*stride
      if index le low
        let index = floor((low + high)/2)
        let bracketed = 1
      end
      if index ge high
        let index = high
      end
    end
  end
  let side = side + 1
end
.endc
.end
