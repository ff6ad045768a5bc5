* pfd
.subckt pfd ref div en up upb dn dnb wide vdda vss
* ENABLE RE-TIMED ON REF
* en low clears at once; release waits for a ref edge so both flip-flops leave reset together
xen en_ref nc_en ref en en vdda vss sg13g2_dfrbp_1

* DETECTOR FLIP-FLOPS
xffu qu nc_qu ref vdda rstb vdda vss sg13g2_dfrbp_1
xffd qd nc_qd div vdda rstb vdda vss sg13g2_dfrbp_1

* RESET PATH
* The delay cell holds reset off for about 0.2 ns after the later flip-flop sets; without it kit
* flip-flops leave a dead zone.
xrn both_b qu qd vdda vss sg13g2_nand2_1
xrd both_bd both_b vdda vss sg13g2_dlygate4sd1_1
xra rstb both_bd en_ref vdda vss sg13g2_and2_1

* UP OUTPUTS
* upb passes one inverter and an always-on gate, up two inverters: the edges line up within a few ps
xiu1 qu_b qu vdda vss sg13g2_inv_1
xiu2 up qu_b vdda vss sg13g2_inv_2
xiu3 upb_i qu vdda vss sg13g2_inv_2
xtun upb vdda upb_i vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stands in for the second inverter's delay
xtup upb vss upb_i vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* DOWN OUTPUTS
xid1 qd_b qd vdda vss sg13g2_inv_1
xid2 dn qd_b vdda vss sg13g2_inv_2
xid3 dnb_i qd vdda vss sg13g2_inv_2
xtdn dnb vdda dnb_i vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xtdp dnb vss dnb_i vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* WIDE FLAG
* up is sampled after each ref edge and dn after each div edge, so a leading div is seen as well as a
* leading ref. The sample waits about 1.05 ns: the pulse every edge makes in lock (about 0.57 ns) plus
* 0.5 ns of phase error. Kit delay cells track the flip-flops over the corners.
xwr1 ref_d1 ref vdda vss sg13g2_dlygate4sd3_1
xwr2 ref_d2 ref_d1 vdda vss sg13g2_dlygate4sd3_1
xwr3 ref_d ref_d2 vdda vss sg13g2_dlygate4sd3_1
xwd1 div_d1 div vdda vss sg13g2_dlygate4sd3_1
xwd2 div_d2 div_d1 vdda vss sg13g2_dlygate4sd3_1
xwd3 div_d div_d2 vdda vss sg13g2_dlygate4sd3_1
xwsu wide_up nc_wu ref_d qu en vdda vss sg13g2_dfrbp_1
xwsd wide_dn nc_wd div_d qd en vdda vss sg13g2_dfrbp_1
xwo wide wide_up wide_dn vdda vss sg13g2_or2_1

* WIRE LOADS
xc1 en_ref vss cparasitic c=2f
xc2 qu vss cparasitic c=2f
xc3 qd vss cparasitic c=2f
xc4 both_b vss cparasitic c=1f
xc5 both_bd vss cparasitic c=1f
xc6 rstb vss cparasitic c=3f $ 15 um to both flip-flops
xc7 qu_b vss cparasitic c=1f
xc8 qd_b vss cparasitic c=1f
xc9 upb_i vss cparasitic c=1f
xc10 dnb_i vss cparasitic c=1f
xc11 up vss cparasitic c=4f $ 20 um to the pump
xc12 upb vss cparasitic c=4f
xc13 dn vss cparasitic c=4f
xc14 dnb vss cparasitic c=4f
xc15 ref_d1 vss cparasitic c=1f
xc16 ref_d vss cparasitic c=1f
xc21 ref_d2 vss cparasitic c=1f
xc22 div_d2 vss cparasitic c=1f
xc17 div_d1 vss cparasitic c=1f
xc18 div_d vss cparasitic c=1f
xc19 wide_up vss cparasitic c=1f
xc20 wide_dn vss cparasitic c=1f
.ends
