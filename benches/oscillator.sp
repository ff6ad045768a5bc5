oscillator: vco, coil and cml_div2 over every band and both window ends

.include $ROOT/top/coil.sp

* SUPPLIES
* the pushing run steps vdda by 20 mV through vpush; every other run leaves it at 0
vdda vdda_dc 0 {vdd}
vpush vdda vdda_dc pulse(0 0 10.5n 100p 100p 1 1)
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}

* CONTROLS
vctrl vctrl 0 0.3
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
ven en 0 {vdd}

* BIAS
* Bench currents in place of the bias cell, which triples the run time: ib_vco sinks 100 uA
* from the vco's PMOS diode, ib_cml sources 100 uA into the divider's NMOS diode
iib_vco ib_vco 0 100u
iib_cml vddc ib_cml 100u

* OSCILLATOR AND DIVIDER
xosc outp outn ct vctrl b3 b2 b1 b0 en ib_vco vdda 0 vco
xcoil outp outn ct coil
xdiv outp outn divp divn ib_cml vddc 0 cml_div2
xw_divp divp 0 cparasitic c=10f
xw_divn divn 0 cparasitic c=10f

* DIVIDER LOAD
* the real cml2cmos; in place of the first tspc_div2, an inverter with its 8 um of clock gate
* vddr from a bench source in place of creg
xc2c divp divn clk2g vddr 0 cml2cmos
xw_clk2g clk2g 0 cparasitic c=10f
xln clkload clk2g 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.78p ad=0.78p ps=5.98u pd=5.98u
xlp clkload clk2g vddr vddr sg13_lv_pmos w=5.3u l=0.13u ng=1 as=1.54p ad=1.54p ps=11.18u pd=11.18u
xw_clkload clkload 0 cparasitic c=2f

.ic v(outp)=0.56 v(outn)=0.52 v(xdiv.qm)=1.2 v(xdiv.qmb)=0.8
.option method=trap

.control
set num_threads=1
define vmax(a, b) 0.5*(a+b+abs(a-b))
op
let vhigh = v(vdda)
* drop across the tap filters from the varactor gates' and switches' leakage, at vctrl 0.3 V
let drop = vmax(abs(v(xosc.vbias1) - v(xosc.vtap1)), abs(v(xosc.vbias2) - v(xosc.vtap2)))
let drop = vmax(drop, abs(v(xosc.vbias3) - v(xosc.vtap3)))
set pl = $curplot
setplot const
let vhigh = {$pl}.vhigh
let taperr = {$pl}.drop*1e3
let fosc = vector(70)*0
let fdiv = vector(70)*0
let ampl = vector(70)*0
let ivco = vector(70)*0
let idiv = vector(70)*0
let worst = 0
let failed = 0
let code = vector(70)
let vc = vector(70)
let j = 0
while j < 32
  let code[j] = floor(j/2)
  let vc[j] = 0.3 + 0.55*(j - 2*floor(j/2))
  let j = j + 1
end
let f10 = vector(70)*0
let j = 0
while j < 32
  let code[37+j] = floor(j/2)
  let vc[37+j] = 0.35 + 0.45*(j - 2*floor(j/2))
  let j = j + 1
end
let mid = 0
let tap1 = 0
let tap2 = 0
let tap3 = 0
let tapshift = 0
let fref = 0
let fpush = 0

* RUNS
* 0-31: every band at both window ends; 32-34: inside the window at the band nearest
* 4 GHz; 35-36: that band at vctrl 0.575 V at -40 and 125 C; 37-68: every band 50 mV inside
* each window end, for the slope there; 69: run 33 again with vdda stepped 20 mV at 10.5 ns,
* read from 40 ns, past the varactor gates' own 18 ns settling.
* The temperature runs go last, since the deck cannot set the corner's temperature back.
let order = vector(70)
let i = 0
while i < 70
  let order[i] = i
  if i > 34
    let order[i] = i + 2
  end
  let i = i + 1
end
let order[68] = 35
let order[69] = 36
let i = 0
while i < 70
  let j = order[i]
  if j = 32
    let best = 1e12
    let k = 0
    while k < 16
      let fc = 0.5*(fosc[2*k] + fosc[2*k+1])
      if abs(fc - 4e9) < best
        let best = abs(fc - 4e9)
        let mid = k
      end
      let k = k + 1
    end
    let code[32] = mid
    let code[33] = mid
    let code[34] = mid
    let code[35] = mid
    let code[36] = mid
    let vc[32] = 0.4375
    let vc[33] = 0.575
    let vc[34] = 0.7125
    let vc[35] = 0.575
    let vc[36] = 0.575
  end
  if j = 35
    option temp=-40
  end
  if j = 36
    option temp=125
  end
  if j = 69
    let code[69] = mid
    let vc[69] = 0.575
    alter @vpush[pulse] = [ 0 0.02 10.5n 100p 100p 1 1 ]
  end
  let c = code[j]
  let bit3 = floor(c/8)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  let vb = bit3*vhigh
  alter vb3 dc = $&vb
  let vb = bit2*vhigh
  alter vb2 dc = $&vb
  let vb = bit1*vhigh
  alter vb1 dc = $&vb
  let vb = bit0*vhigh
  alter vb0 dc = $&vb
  let vb = vc[j]
  alter vctrl dc = $&vb
  let tstop = 10.6e-9
  if j = 33
    let tstop = 45.5e-9
  end
  if j > 36
    let tstop = 7.6e-9
  end
  if j = 69
    let tstop = 45.5e-9
  end
  tran 5p $&tstop 0 5p
  let vd = v(outp) - v(outn)
  let t10 = -1
  meas tran t10 when vd=0 rise=11 td=4n
  if j > 36
    let t0 = -1
    meas tran t0 when vd=0 rise=1 td=4n
    * frequency after the step against run 33 over the same window
    if j = 69
      let t20 = -1
      let t21 = -1
      meas tran t20 when vd=0 rise=1 td=40n
      meas tran t21 when vd=0 rise=21 td=40n
    end
    set pl = $curplot
    setplot const
    let tt = {$pl}.t10
    if tt < 0
      echo "run $&j: no steady oscillation"
      let failed = 1
    else
      let f10[j] = 10/({$pl}.t10 - {$pl}.t0)
    end
    if j = 69
      let tt = {$pl}.t21
      if tt < 0
        echo "run 69: no steady oscillation after the step"
        let failed = 1
      else
        let fpush = 20/({$pl}.t21 - {$pl}.t20)
      end
    end
    let c = code[j]
    let tmp = f10[j]/1e9
    echo "run $&j: code $&c vctrl $&vb GHz $&tmp over 10 cycles"
    destroy $pl
  else
  * FREQUENCY, SWING AND CURRENTS OVER THE SETTLED CYCLES
  let vd = v(outp) - v(outn)
  let vdiv = v(divp) - v(divn)
  * a failed measure keeps its old value: -1 marks it
  let t0 = -1
  let t1 = -1
  let u0 = -1
  let u1 = -1
  meas tran t0 when vd=0 rise=1 td=4n
  meas tran t1 when vd=0 rise=21 td=4n
  if j = 33
    let t20 = -1
    let t21 = -1
    meas tran t20 when vd=0 rise=1 td=40n
    meas tran t21 when vd=0 rise=21 td=40n
    meas tran tap1 avg v(xosc.vbias1) from=4n to=10n
    meas tran tap2 avg v(xosc.vbias2) from=4n to=10n
    meas tran tap3 avg v(xosc.vbias3) from=4n to=10n
    * the taps' move once the tank swings: the varactor gates' mean shifts and draws charge
    let shift = vmax(abs(v(xosc.vbias1) - v(xosc.vtap1)), abs(v(xosc.vbias2) - v(xosc.vtap2)))
    let shift = vmax(shift, abs(v(xosc.vbias3) - v(xosc.vtap3)))
    meas tran shiftmax max shift from=4n to=10n
  end
  meas tran u0 when vdiv=0 rise=1 td=4n
  meas tran u1 when vdiv=0 rise=9 td=4n
  meas tran hi max v(outp) from=4n to=10n
  meas tran lo min v(outp) from=4n to=10n
  meas tran iva avg i(vdda) from=4n to=10n
  meas tran ivc avg i(vddc) from=4n to=10n
  * STRESS
  * every terminal pair of the pair, current source, varactors, bank and divider inputs
  let stress = 0*v(outp)
  let stress = vmax(stress, abs(v(outp)-v(outn)))
  let stress = vmax(stress, abs(v(outp)))
  let stress = vmax(stress, abs(v(outn)))
  let stress = vmax(stress, abs(v(ct)-v(xosc.pgate)))
  let stress = vmax(stress, abs(v(ct)-v(vdda)))
  let stress = vmax(stress, abs(v(ct)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.gp1)))
  let stress = vmax(stress, abs(v(xosc.gp1)-v(vctrl)))
  let stress = vmax(stress, abs(v(xosc.gp1)))
  let stress = vmax(stress, abs(v(xosc.gp1)-v(xosc.vbias1)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.gn1)))
  let stress = vmax(stress, abs(v(xosc.gn1)-v(vctrl)))
  let stress = vmax(stress, abs(v(xosc.gn1)))
  let stress = vmax(stress, abs(v(xosc.gn1)-v(xosc.vbias1)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.gp2)))
  let stress = vmax(stress, abs(v(xosc.gp2)-v(vctrl)))
  let stress = vmax(stress, abs(v(xosc.gp2)))
  let stress = vmax(stress, abs(v(xosc.gp2)-v(xosc.vbias2)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.gn2)))
  let stress = vmax(stress, abs(v(xosc.gn2)-v(vctrl)))
  let stress = vmax(stress, abs(v(xosc.gn2)))
  let stress = vmax(stress, abs(v(xosc.gn2)-v(xosc.vbias2)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.gp3)))
  let stress = vmax(stress, abs(v(xosc.gp3)-v(vctrl)))
  let stress = vmax(stress, abs(v(xosc.gp3)))
  let stress = vmax(stress, abs(v(xosc.gp3)-v(xosc.vbias3)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.gn3)))
  let stress = vmax(stress, abs(v(xosc.gn3)-v(vctrl)))
  let stress = vmax(stress, abs(v(xosc.gn3)))
  let stress = vmax(stress, abs(v(xosc.gn3)-v(xosc.vbias3)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.sp0)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.sn0)))
  let stress = vmax(stress, abs(v(xosc.sp0)-v(xosc.sn0)))
  let stress = vmax(stress, abs(v(xosc.sp0)-v(b0)))
  let stress = vmax(stress, abs(v(xosc.sn0)-v(b0)))
  let stress = vmax(stress, abs(v(xosc.sp0)))
  let stress = vmax(stress, abs(v(xosc.sn0)))
  let stress = vmax(stress, abs(v(xosc.sp0)-v(xosc.db0)))
  let stress = vmax(stress, abs(v(xosc.sn0)-v(xosc.db0)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.sp1)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.sn1)))
  let stress = vmax(stress, abs(v(xosc.sp1)-v(xosc.sn1)))
  let stress = vmax(stress, abs(v(xosc.sp1)-v(b1)))
  let stress = vmax(stress, abs(v(xosc.sn1)-v(b1)))
  let stress = vmax(stress, abs(v(xosc.sp1)))
  let stress = vmax(stress, abs(v(xosc.sn1)))
  let stress = vmax(stress, abs(v(xosc.sp1)-v(xosc.db1)))
  let stress = vmax(stress, abs(v(xosc.sn1)-v(xosc.db1)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.sp2)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.sn2)))
  let stress = vmax(stress, abs(v(xosc.sp2)-v(xosc.sn2)))
  let stress = vmax(stress, abs(v(xosc.sp2)-v(b2)))
  let stress = vmax(stress, abs(v(xosc.sn2)-v(b2)))
  let stress = vmax(stress, abs(v(xosc.sp2)))
  let stress = vmax(stress, abs(v(xosc.sn2)))
  let stress = vmax(stress, abs(v(xosc.sp2)-v(xosc.db2)))
  let stress = vmax(stress, abs(v(xosc.sn2)-v(xosc.db2)))
  let stress = vmax(stress, abs(v(outp)-v(xosc.sp3)))
  let stress = vmax(stress, abs(v(outn)-v(xosc.sn3)))
  let stress = vmax(stress, abs(v(xosc.sp3)-v(xosc.sn3)))
  let stress = vmax(stress, abs(v(xosc.sp3)-v(b3)))
  let stress = vmax(stress, abs(v(xosc.sn3)-v(b3)))
  let stress = vmax(stress, abs(v(xosc.sp3)))
  let stress = vmax(stress, abs(v(xosc.sn3)))
  let stress = vmax(stress, abs(v(xosc.sp3)-v(xosc.db3)))
  let stress = vmax(stress, abs(v(xosc.sn3)-v(xosc.db3)))
  let stress = vmax(stress, abs(v(outp)-v(xdiv.clkp)))
  let stress = vmax(stress, abs(v(outn)-v(xdiv.clkn)))
  let stress = vmax(stress, abs(v(xdiv.clkp)-v(xdiv.dm)))
  let stress = vmax(stress, abs(v(xdiv.clkp)-v(xdiv.tailm)))
  let stress = vmax(stress, abs(v(xdiv.clkp)))
  let stress = vmax(stress, abs(v(xdiv.clkn)-v(xdiv.hm)))
  let stress = vmax(stress, abs(v(xdiv.clkn)-v(xdiv.tailm)))
  let stress = vmax(stress, abs(v(xdiv.clkn)))
  let stress = vmax(stress, abs(v(xdiv.clkn)-v(xdiv.ds)))
  let stress = vmax(stress, abs(v(xdiv.clkn)-v(xdiv.tails)))
  let stress = vmax(stress, abs(v(xdiv.clkp)-v(xdiv.hs)))
  let stress = vmax(stress, abs(v(xdiv.clkp)-v(xdiv.tails)))
  meas tran smax max stress from=4n to=10n
  let ok = 1
  if t1 < 0
    let ok = 0
  end
  if u1 < 0
    let ok = 0
  end
  set pl = $curplot
  setplot const
  let okrun = {$pl}.ok
  if okrun = 0
    echo "run $&j: no steady oscillation or division"
    let failed = 1
  else
    let fosc[j] = 20/({$pl}.t1 - {$pl}.t0)
    let fdiv[j] = 8/({$pl}.u1 - {$pl}.u0)
    let ampl[j] = 0.5*({$pl}.hi - {$pl}.lo)
    let ivco[j] = -{$pl}.iva
    let idiv[j] = -{$pl}.ivc
    let worst = vmax(worst, {$pl}.smax)
    let f10[j] = 10/({$pl}.t10 - {$pl}.t0)
    if j = 33
      let fref = 20/({$pl}.t21 - {$pl}.t20)
      let tap1 = {$pl}.tap1
      let tap2 = {$pl}.tap2
      let tap3 = {$pl}.tap3
      let tapshift = {$pl}.shiftmax*1e3
    end
  end
  let tmp = fosc[j]/1e9
  let tmp2 = fdiv[j]/1e9
  let tmp3 = ampl[j]
  echo "run $&j: code $&c vctrl $&vb GHz $&tmp divided $&tmp2 peak $&tmp3"
  destroy $pl
  end
  if j = 69
    alter @vpush[pulse] = [ 0 0 10.5n 100p 100p 1 1 ]
  end
  let i = i + 1
end

* FIGURES
let flo = vector(16)
let fhi = vector(16)
let k = 0
while k < 16
  let flo[k] = fosc[2*k]
  let fhi[k] = fosc[2*k+1]
  let k = k + 1
end
let kvco = (fhi - flo)/0.55/1e6
let overlap = 1e12
let k = 0
while k < 15
  let top = 0.5*(fhi[k] + fhi[k+1] - abs(fhi[k] - fhi[k+1]))
  let bot = vmax(flo[k], flo[k+1])
  let ov = (top - bot)/1e6
  if ov < overlap
    let overlap = ov
  end
  let k = k + 1
end
let fmin = 1e12
let fmax = 0
let ratio_min = 10
let ratio_max = 0
let k = 0
while k < 37
  if k < 32
    if fosc[k] < fmin
      let fmin = fosc[k]
    end
    if fosc[k] > fmax
      let fmax = fosc[k]
    end
  end
  let r = fosc[k]/fdiv[k]
  if r < ratio_min
    let ratio_min = r
  end
  if r > ratio_max
    let ratio_max = r
  end
  let k = k + 1
end
if failed = 0
  let fmin = fmin/1e9
  let fmax = fmax/1e9
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_mhz = $&overlap"
  echo "vstress_v = $&worst"
let tmp = kvco[0]
echo "kvco_b0_mhz_per_v = $&tmp"
let tmp = kvco[1]
echo "kvco_b1_mhz_per_v = $&tmp"
let tmp = kvco[2]
echo "kvco_b2_mhz_per_v = $&tmp"
let tmp = kvco[3]
echo "kvco_b3_mhz_per_v = $&tmp"
let tmp = kvco[4]
echo "kvco_b4_mhz_per_v = $&tmp"
let tmp = kvco[5]
echo "kvco_b5_mhz_per_v = $&tmp"
let tmp = kvco[6]
echo "kvco_b6_mhz_per_v = $&tmp"
let tmp = kvco[7]
echo "kvco_b7_mhz_per_v = $&tmp"
let tmp = kvco[8]
echo "kvco_b8_mhz_per_v = $&tmp"
let tmp = kvco[9]
echo "kvco_b9_mhz_per_v = $&tmp"
let tmp = kvco[10]
echo "kvco_b10_mhz_per_v = $&tmp"
let tmp = kvco[11]
echo "kvco_b11_mhz_per_v = $&tmp"
let tmp = kvco[12]
echo "kvco_b12_mhz_per_v = $&tmp"
let tmp = kvco[13]
echo "kvco_b13_mhz_per_v = $&tmp"
let tmp = kvco[14]
echo "kvco_b14_mhz_per_v = $&tmp"
let tmp = kvco[15]
echo "kvco_b15_mhz_per_v = $&tmp"
  let tmp = vecmin(kvco)
  echo "kvco_min_mhz_per_v = $&tmp"
  let tmp = vecmax(kvco)
  echo "kvco_max_mhz_per_v = $&tmp"
  let tmp = ampl[33]
  echo "amplitude_v = $&tmp"
  let tmp = (fosc[36] - fosc[35])/1e6
  echo "drift_mhz = $&tmp"
  echo "mid_band = $&mid"
  let tmp = fosc[2*mid]/1e9
  echo "fmid_v0p3000_ghz = $&tmp"
  let tmp = fosc[32]/1e9
  echo "fmid_v0p4375_ghz = $&tmp"
  let tmp = fosc[33]/1e9
  echo "fmid_v0p5750_ghz = $&tmp"
  let tmp = fosc[34]/1e9
  echo "fmid_v0p7125_ghz = $&tmp"
  let tmp = fosc[2*mid+1]/1e9
  echo "fmid_v0p8500_ghz = $&tmp"
  let tmp = ivco[33]*1e3
  echo "ivco_ma = $&tmp"
  let tmp = idiv[33]*1e3
  echo "idiv_ma = $&tmp"
  echo "div_ratio_min = $&ratio_min"
  echo "div_ratio_max = $&ratio_max"
  let tmp = (fpush - fref)/0.02/1e6
  echo "pushing_mhz_per_v = $&tmp"
  echo "tap1_v = $&tap1"
  echo "tap2_v = $&tap2"
  echo "tap3_v = $&tap3"
  echo "tap_error_mv = $&taperr"
  echo "tap_shift_mv = $&tapshift"
  * SLOPE AT THE WINDOW ENDS
  * over 50 mV at each end, against the band's mean over the window
  let kvco_lo = vector(16)
  let kvco_hi = vector(16)
  let k = 0
  while k < 16
    let kvco_lo[k] = (f10[37+2*k] - f10[2*k])/0.05/1e6
    let kvco_hi[k] = (f10[2*k+1] - f10[38+2*k])/0.05/1e6
    let k = k + 1
  end
  let spread = vmax(vecmax(abs(kvco_lo/kvco - 1)), vecmax(abs(kvco_hi/kvco - 1)))*100
  let tmp = kvco_lo[0]
  echo "kvco_lo_b0_mhz_per_v = $&tmp"
  let tmp = kvco_lo[1]
  echo "kvco_lo_b1_mhz_per_v = $&tmp"
  let tmp = kvco_lo[2]
  echo "kvco_lo_b2_mhz_per_v = $&tmp"
  let tmp = kvco_lo[3]
  echo "kvco_lo_b3_mhz_per_v = $&tmp"
  let tmp = kvco_lo[4]
  echo "kvco_lo_b4_mhz_per_v = $&tmp"
  let tmp = kvco_lo[5]
  echo "kvco_lo_b5_mhz_per_v = $&tmp"
  let tmp = kvco_lo[6]
  echo "kvco_lo_b6_mhz_per_v = $&tmp"
  let tmp = kvco_lo[7]
  echo "kvco_lo_b7_mhz_per_v = $&tmp"
  let tmp = kvco_lo[8]
  echo "kvco_lo_b8_mhz_per_v = $&tmp"
  let tmp = kvco_lo[9]
  echo "kvco_lo_b9_mhz_per_v = $&tmp"
  let tmp = kvco_lo[10]
  echo "kvco_lo_b10_mhz_per_v = $&tmp"
  let tmp = kvco_lo[11]
  echo "kvco_lo_b11_mhz_per_v = $&tmp"
  let tmp = kvco_lo[12]
  echo "kvco_lo_b12_mhz_per_v = $&tmp"
  let tmp = kvco_lo[13]
  echo "kvco_lo_b13_mhz_per_v = $&tmp"
  let tmp = kvco_lo[14]
  echo "kvco_lo_b14_mhz_per_v = $&tmp"
  let tmp = kvco_lo[15]
  echo "kvco_lo_b15_mhz_per_v = $&tmp"
  let tmp = kvco_hi[0]
  echo "kvco_hi_b0_mhz_per_v = $&tmp"
  let tmp = kvco_hi[1]
  echo "kvco_hi_b1_mhz_per_v = $&tmp"
  let tmp = kvco_hi[2]
  echo "kvco_hi_b2_mhz_per_v = $&tmp"
  let tmp = kvco_hi[3]
  echo "kvco_hi_b3_mhz_per_v = $&tmp"
  let tmp = kvco_hi[4]
  echo "kvco_hi_b4_mhz_per_v = $&tmp"
  let tmp = kvco_hi[5]
  echo "kvco_hi_b5_mhz_per_v = $&tmp"
  let tmp = kvco_hi[6]
  echo "kvco_hi_b6_mhz_per_v = $&tmp"
  let tmp = kvco_hi[7]
  echo "kvco_hi_b7_mhz_per_v = $&tmp"
  let tmp = kvco_hi[8]
  echo "kvco_hi_b8_mhz_per_v = $&tmp"
  let tmp = kvco_hi[9]
  echo "kvco_hi_b9_mhz_per_v = $&tmp"
  let tmp = kvco_hi[10]
  echo "kvco_hi_b10_mhz_per_v = $&tmp"
  let tmp = kvco_hi[11]
  echo "kvco_hi_b11_mhz_per_v = $&tmp"
  let tmp = kvco_hi[12]
  echo "kvco_hi_b12_mhz_per_v = $&tmp"
  let tmp = kvco_hi[13]
  echo "kvco_hi_b13_mhz_per_v = $&tmp"
  let tmp = kvco_hi[14]
  echo "kvco_hi_b14_mhz_per_v = $&tmp"
  let tmp = kvco_hi[15]
  echo "kvco_hi_b15_mhz_per_v = $&tmp"
  echo "kvco_window_pct = $&spread"
end
.endc
.end
