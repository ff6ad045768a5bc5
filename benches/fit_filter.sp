copwcl fit: loop filter impedance seen from vctrl, preset open
{header}

* SUPPLIES
vdda vdda 0 {vdd}
vmid vmid 0 {vmid}
vpreset preset 0 0

* FILTER
* a 1 A AC current into vctrl: v(vctrl) reads Z in Ohm
xlf vctrl preset vmid vdda 0 lf
iac 0 vctrl dc 0 ac 1

.control
set num_threads=1
ac dec {per_decade} {fstart} {fstop}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
let f = real(frequency)
let k = 0
while k < length(f)
  let a = f[k]
  let b = zr[k]
  let c = zi[k]
  echo "fit_z $&a $&b $&c"
  let k = k + 1
end
.endc
.end
