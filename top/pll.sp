* pll: reference buffer to divider chain, with the coil
.subckt pll ref_in b3 b2 b1 b0 bias_en vco_en cp_en lf_preset div_rst_n tap div q1 q0 wide vctrl vdda vddc vddr vss

* REFERENCE AND DETECTOR
xrefbuf ref_in ref vdda vss refbuf
xpfd ref div cp_en up upb dn dnb wide vdda vss pfd
xcp up upb dn dnb ib_cp vctrl vdda vss cp
xlf vctrl lf_preset vmid vdda vss lf
xbias bias_en ib_cp ib_cml ib_vco vmid vdda vss bias

* OSCILLATOR
xvco outp outn ct vctrl b3 b2 b1 b0 vco_en ib_vco vdda vss vco
xcoil outp outn ct coil

* DIVIDERS
xcml outp outn c2p c2n ib_cml vddc vss cml_div2
xc2c c2p c2n clk2g vddr vss cml2cmos
xtspc1 clk2g clk1g clk1gb vddr vss tspc_div2
xtspc2 clk1g tap tapb vddr vss tspc_div2
xdiv4 tap div_rst_n div_r q1 q0 vddr vss div4
* div to the detector from vdda, as the reference comes from refbuf: from div4's inv_4 on vddr
* alone its slower edge left the loop 30 ps off at slow, where creg holds vddr at 0.9 vdda
xdiv_lvl div_l div_r vdda vss sg13g2_inv_2
xdiv_drv div div_l vdda vss sg13g2_inv_4

* WIRE LOAD
* routes between blocks, 0.2 fF/um of estimated length
xw_ref ref vss cparasitic c=10f
xw_div div vss cparasitic c=20f
xw_div_r div_r vss cparasitic c=6f
xw_div_l div_l vss cparasitic c=2f
xw_up up vss cparasitic c=4f
xw_dn dn vss cparasitic c=4f
xw_upb upb vss cparasitic c=4f
xw_dnb dnb vss cparasitic c=4f
xw_vctrl vctrl vss cparasitic c=20f
xw_vmid vmid vss cparasitic c=20f
xw_c2p c2p vss cparasitic c=6f
xw_c2n c2n vss cparasitic c=6f
xw_clk2g clk2g vss cparasitic c=6f
xw_clk1g clk1g vss cparasitic c=4f
xw_tap tap vss cparasitic c=20f
.ends pll
