* copwcl: the whole IP
.subckt copwcl ref_in b3 b2 b1 b0 bias_en vco_en creg_en cp_en lf_preset div_rst_n pw_en clk_adc div q1 q0 wide vctrl vdda vddc vss
xcreg creg_en vddr vddc vss creg
xpll ref_in b3 b2 b1 b0 bias_en vco_en cp_en lf_preset div_rst_n tap div q1 q0 wide vctrl vdda vddc vddr vss pll
xpwcl tap pw_en clk_adc vc vddr vss pwcl
.ends copwcl
