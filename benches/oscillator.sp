oscillator: vco, coil and cml_div2 over every band and both window ends

.include $ROOT/top/coil.sp

* SUPPLIES
vdda vdda 0 {vdd}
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
set pl = $curplot
setplot const
let vhigh = {$pl}.vhigh
let fosc = vector(37)*0
let fdiv = vector(37)*0
let ampl = vector(37)*0
let ivco = vector(37)*0
let idiv = vector(37)*0
let worst = 0
let failed = 0
let code = vector(37)
let vc = vector(37)
let j = 0
while j < 32
  let code[j] = floor(j/2)
  let vc[j] = 0.3 + 0.55*(j - 2*floor(j/2))
  let j = j + 1
end
let mid = 0

* RUNS
* 0-31: every band at both window ends; 32-34: inside the window at the band nearest
* 4 GHz; 35-36: that band at vctrl 0.575 V at -40 and 125 C
let j = 0
while j < 37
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
  tran 5p 10n 0 5p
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
  end
  let tmp = fosc[j]/1e9
  let tmp2 = fdiv[j]/1e9
  let tmp3 = ampl[j]
  echo "run $&j: code $&c vctrl $&vb GHz $&tmp divided $&tmp2 peak $&tmp3"
  destroy $pl
  let j = j + 1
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
end
.endc
.end
