copwcl fit: tuning of one band at five control voltages from settled slow-node levels
{header}
.include {root}/top/coil.sp

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
{bands}
vforce vctrl 0 {vctrl_first}
* vddr at the level creg gave in the long run: creg itself added a quarter to the run time and
* moved no edge by as much as 1 fs
vddr vddr 0 {vddr}

* BIAS, OSCILLATOR AND FIRST DIVIDERS
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvco outp outn ct vctrl b3 b2 b1 b0 vdda ib_vco vdda 0 vco
xcoil outp outn ct coil
xcml outp outn c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
* in place of the first tspc_div2, an inverter with its clock gate, as in the oscillator bench
xw_clk2g clk2g 0 cparasitic c=10f
xln clkload clk2g 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.78p ad=0.78p ps=5.98u pd=5.98u
xlp clkload clk2g vddr vddr sg13_lv_pmos w=5.3u l=0.13u ng=1 as=1.54p ad=1.54p ps=11.18u pd=11.18u
xw_clkload clkload 0 cparasitic c=2f

* START
* a 50 ps current kick into one side of the tank, and the slow nodes at their settled levels:
* the tank at its mean while oscillating, the varactor gates and bias ladder as the long run left them
ikick 0 outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)
{levels}

.option method=trap
.save v(outp) v(outn)
.control
set num_threads=1
compose points values {vctrl_points}
let count = length(points)
* each point runs to just past the last edge its slower predecessor needed
let stop = {stop}
let k = 0
while k < count
  let vc = points[k]
  alter vforce dc = $&vc
  tran 5p $&stop 0 5p
  let vd = v(outp) - v(outn)
  meas tran edge_first when vd=0 rise={edge_first}
  meas tran edge_last when vd=0 rise={edge_last}
  set run = $curplot
  setplot const
  let first = {$run}.edge_first
  let last = {$run}.edge_last
  echo "fit_tune {band} $&vc $&first $&last"
  destroy $run
  let stop = last + {stop_margin}
  if stop > {stop}
    let stop = {stop}
  end
  let k = k + 1
end
.endc
.end
