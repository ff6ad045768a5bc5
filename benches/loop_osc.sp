copwcl oscillator frequency at one band and control voltage
{includes}
* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vb3 b3 0 {b3}
vb2 b2 0 {b2}
vb1 b1 0 {b1}
vb0 b0 0 {b0}
* the control node is forced: this run reads f(vctrl), it does not close the loop
vforce vctrl 0 {vctrl}

* BIAS, OSCILLATOR AND FIRST DIVIDERS
xcreg vdda vddr vddc 0 creg
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvco outp outn ct vctrl b3 b2 b1 b0 vdda ib_vco vdda 0 vco
xcoil outp outn ct coil
xcml outp outn c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
xtspc1 clk2g clk1g clk1gb vddr 0 tspc_div2

* START
* a 50 ps current kick into one side of the tank starts the oscillator; the slow nodes start at
* the levels below when a long run has read them
ikick 0 outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)
{levels}

.option method=trap
.save {vectors}
.control
set num_threads=1
tran 5p {stop} 0 5p
set wr_singlescale
set wr_vecnames
wrdata {waves} {vectors}
.endc
.end
