* pwcl: corrector, start-up preset and clock buffer
.subckt pwcl tap pw_en clk_adc vc vddr vss
xcore tap clk_adc pw_en vc out vddr vss pw_core
xstart pw_en vc vddr vss pw_start
xbuf out clk_adc vddr vss clkbuf

* WIRE LOAD
xw_out out vss cparasitic c=6f
.ends pwcl
