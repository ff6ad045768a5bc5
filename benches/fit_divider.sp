copwcl fit: divider chain delays from the oscillator's zero crossing to div and q1 q0
{header}

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
xcreg vdda vddr vddc 0 creg
* rst_n from the logic, released once the chain runs
vrst div_rst_n 0 pwl(0 0 {release} 0 {release_end} {vdd})

* OSCILLATOR
* 4 GHz sine, {swing} V peak on each side around the tank's level, 50 Ohm each side
vinp srcp 0 sin({tank} {swing} {fosc} 0 0 0)
vinn srcn 0 sin({tank} {swing} {fosc} 0 0 180)
rinp srcp outp 50
rinn srcn outn 50
xw_outp outp 0 cparasitic c=10f
xw_outn outn 0 cparasitic c=10f

* BIAS
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* DIVIDERS
* wired as in the PLL's top level
xcml outp outn c2p c2n ib_cml vddc 0 cml_div2
xc2c c2p c2n clk2g vddr 0 cml2cmos
xtspc1 clk2g clk1g clk1gb vddr 0 tspc_div2
xtspc2 clk1g tap tapb vddr 0 tspc_div2
xdiv4 tap div_rst_n div_r q1 q0 vddr 0 div4
xdiv_lvl div_l div_r vdda 0 sg13g2_inv_2
xdiv_drv div div_l vdda 0 sg13g2_inv_4
xw_div_r div_r 0 cparasitic c=6f

* LOADS
* the detector on div (held disabled), pw_core's input inverter on tap, the logic on q1 q0
vref ref 0 0
xpfd ref div 0 up upb dn dnb wide vdda 0 pfd
xpw_load pw_in tap vddr 0 sg13g2_inv_1
xq1_load q1_in q1 vddr 0 sg13g2_inv_1
xq0_load q0_in q0 vddr 0 sg13g2_inv_1
xw_div div 0 cparasitic c=20f
xw_c2p c2p 0 cparasitic c=6f
xw_c2n c2n 0 cparasitic c=6f
xw_clk2g clk2g 0 cparasitic c=6f
xw_clk1g clk1g 0 cparasitic c=4f
xw_tap tap 0 cparasitic c=20f
xw_q1 q1 0 cparasitic c=20f
xw_q0 q0 0 cparasitic c=20f

* the dividers' feedback loops have no easy operating point: start them at zero
.ic v(tap)=0 v(clk1g)=0 v(div)=0 v(q1)=0 v(q0)=0 v(clk2g)=0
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
