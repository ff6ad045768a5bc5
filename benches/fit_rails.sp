copwcl fit: the control voltage's ends, the pump held up or down into the filter alone
{header}

* SUPPLIES
vdda vdda 0 {vdd}

* SWITCH LEVELS
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpreset preset 0 0

* BIAS, PUMP AND FILTER
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
* the oscillator's and CML divider's bias diodes load the other two outputs
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xcp up upb dn dnb ib_cp vctrl vdda 0 cp
xlf vctrl preset vmid vdda 0 lf

.control
set num_threads=1
let state = 0
while state < 2
  if state = 0
    alter vup dc = {vdd}
    alter vupb dc = 0
  end
  if state = 1
    alter vup dc = 0
    alter vupb dc = {vdd}
    alter vdn dc = {vdd}
    alter vdnb dc = 0
  end
  op
  let level = v(vctrl)
  echo "fit_rail $&state $&level"
  set run = $curplot
  setplot const
  destroy $run
  let state = state + 1
end
.endc
.end
