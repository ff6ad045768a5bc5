* pwcl: corrector, start-up preset and clock buffer
.subckt pwcl tap pw_en clk_adc vc vddr vss
xcore tap clk_adc clkb pw_en vc out vddr vss pw_core
xstart pw_en vc vddr vss pw_start
xbuf out clk_adc vddr vss clkbuf
* clk_adc's complement for the pump, taken at the buffer output so its duty error is inside the loop
xclkb clkb clk_adc vddr vss sg13g2_inv_1

* WIRE LOAD
xw_out out vss cparasitic c=6f
xw_clkb clkb vss cparasitic c=6f
.ends pwcl
