.subckt pfd ref div en up upb dn dnb wide vdda vss
* ENABLE RE-TIMED ON REF'S FALLING EDGE
* en low clears at once. Release mid-cycle, so the first rising edges of ref and div after it are
* compared in their natural order; released on a rising edge, a div edge just behind it became a
* dn pulse a whole cycle long.
xenb ref_b ref vdda vss sg13g2_inv_1
xen en_ref nc_en ref_b en en vdda vss sg13g2_dfrbp_1

* DETECTOR FLIP-FLOPS
xffu qu qu_n ref vdda rstb vdda vss sg13g2_dfrbp_1
xffd qd qd_n div vdda rstb vdda vss sg13g2_dfrbp_1

* RESET PATH
* A detector of kit flip-flops needs a delay in its reset, or it has a dead zone. The delay is
* mostly a rhigh-cmim RC: rhigh falls with temperature, so the slow corner (125 C) gains less than
* gate delays do. A strong OR-AND-invert gate (reset = qu and qd, or en_ref low) drives it from the
* flip-flops' Q_N, and one inverter after it keeps the edge at the flip-flops sharp; a slow reset
* edge lengthened their reset by 0.16 ns.
xrpa rst_p qu_n vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u $ series pair, 1.2 kOhm: the RC sets the delay, not the gate
xrpb rst_h qd_n rst_p vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=2.58u pd=5.16u
xrpe rst_h en_ref vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrne rst_h en_ref rst_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrna rst_n qu_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrnb rst_n qd_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrr rst_h rst_c vss rhigh w=1u l=4.8u b=0 $ 6.5 kOhm of sheet at 1360 Ohm/sq
xrc rst_c vss cap_cmim w=3u l=3u $ 13.5 fF: 210 ps typical, 162 ps fast from the later flip-flop
xri rstb rst_c vdda vss sg13g2_inv_2

* UP PHASE SPLITTER
* A transmission gate, always on, matched to an inverter gives both phases with equal delay.
xsun qu_b qu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fanout 3 from the flip-flop
xsup qu_b qu vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtun qu_t vdda qu vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.377p ad=0.377p ps=3.18u pd=3.18u $ 1.3x the inverter: equal delay, 9 ps late at equal widths
xtup qu_t vss qu vdda sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.754p ad=0.754p ps=5.78u pd=5.78u

* UP DRIVERS
* Each drives one 32 um PMOS gate of the pump: 10-90 % edges about 50 ps typical, 75 ps slow
xu1n up_i qu_t vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xu1p up_i qu_t vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
xu2n up up_i vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.725p ps=6.16u pd=3.08u
xu2p up up_i vdda vdda sg13_lv_pmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=9.24u pd=6.16u
xv1n upb_i qu_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xv1p upb_i qu_b vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
xv2n upb upb_i vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.725p ps=6.16u pd=3.08u
xv2p upb upb_i vdda vdda sg13_lv_pmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=9.24u pd=6.16u

* DOWN PHASE SPLITTER
xsdn qd_b qd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsdp qd_b qd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtdn qd_t vdda qd vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.377p ad=0.377p ps=3.18u pd=3.18u
xtdp qd_t vss qd vdda sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.754p ad=0.754p ps=5.78u pd=5.78u

* DOWN DRIVERS
* Each drives one 16 um NMOS gate, about half the up load: half the up drivers, equal edges
xd1n dn_i qd_t vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
xd1p dn_i qd_t vdda vdda sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
xd2n dn dn_i vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xd2p dn dn_i vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xe1n dnb_i qd_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
xe1p dnb_i qd_b vdda vdda sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
xe2n dnb dnb_i vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xe2p dnb dnb_i vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u

* WIDE FLAG DELAYS
* up is sampled about 1.2 ns after each ref edge (1.45 ns slow) and dn after each div edge, well
* after the lock pulse (0.49 ns typical, 0.65 ns slow) has ended: at 0.95 ns the slow corner
* flagged wide in lock. An inverter into 10.4 kOhm rppd and 120 fF, then two inverters for both
* clock phases.
xwr1n ref_r ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwr1p ref_r ref vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwrr ref_r ref_c vss rppd w=1u l=40u b=0
xwrc ref_c vss cap_cmim w=9u l=9u
xwr2n ref_d ref_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwr2p ref_d ref_c vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwr3n ref_db ref_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwr3p ref_db ref_d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwd1n div_r div vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwd1p div_r div vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwdr div_r div_c vss rppd w=1u l=40u b=0
xwdc div_c vss cap_cmim w=9u l=9u
xwd2n div_d div_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwd2p div_d div_c vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwd3n div_db div_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwd3p div_db div_d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* WIDE FLAG SAMPLERS
* Clocked-inverter master and slave, rising-edge: the slave holds its sample on its own gate
* charge for one reference period (8 ns), far below the leakage time at 125 C. en low holds up and
* dn low, so the flag clears at the next sample.
xmu1 su_m1 qu vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmu2 su_m ref_d su_m1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmu3 su_m ref_db su_m0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmu4 su_m0 qu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsu1 su_s1 su_m vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsu2 wide_up ref_db su_s1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsu3 wide_up ref_d su_s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsu4 su_s0 su_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmd1 sd_m1 qd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmd2 sd_m div_d sd_m1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmd3 sd_m div_db sd_m0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmd4 sd_m0 qd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsd1 sd_s1 sd_m vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsd2 wide_dn div_db sd_s1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsd3 wide_dn div_d sd_s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsd4 sd_s0 sd_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwo wide wide_up wide_dn vdda vss sg13g2_or2_1

* WIRE LOADS
xc41 qu_n vss cparasitic c=1f
xc42 qd_n vss cparasitic c=1f
xc2 qu vss cparasitic c=2f
xc3 qd vss cparasitic c=2f
xc4 rst_h vss cparasitic c=1f
xc43 rst_p vss cparasitic c=1f
xc44 rst_n vss cparasitic c=1f
xc5 en_ref vss cparasitic c=2f
xc40 rst_c vss cparasitic c=1f
xc6 rstb vss cparasitic c=3f $ 15 um to both flip-flops
xc7 qu_b vss cparasitic c=1f
xc8 qd_b vss cparasitic c=1f
xc9 qu_t vss cparasitic c=1f
xc10 qd_t vss cparasitic c=1f
xc11 up vss cparasitic c=4f $ 20 um to the pump
xc12 upb vss cparasitic c=4f
xc13 dn vss cparasitic c=4f
xc14 dnb vss cparasitic c=4f
xc15 up_i vss cparasitic c=1f
xc16 upb_i vss cparasitic c=1f
xc17 dn_i vss cparasitic c=1f
xc18 dnb_i vss cparasitic c=1f
xc19 ref_b vss cparasitic c=1f
xc20 ref_r vss cparasitic c=1f
xc21 ref_c vss cparasitic c=2f
xc22 ref_db vss cparasitic c=2f
xc23 ref_d vss cparasitic c=2f
xc24 div_r vss cparasitic c=1f
xc25 div_c vss cparasitic c=2f
xc26 div_db vss cparasitic c=2f
xc27 div_d vss cparasitic c=2f
xc28 su_m vss cparasitic c=1f
xc29 sd_m vss cparasitic c=1f
xc30 wide_up vss cparasitic c=1f
xc31 wide_dn vss cparasitic c=1f
xc32 su_m1 vss cparasitic c=1f
xc33 su_m0 vss cparasitic c=1f
xc34 su_s1 vss cparasitic c=1f
xc35 su_s0 vss cparasitic c=1f
xc36 sd_m1 vss cparasitic c=1f
xc37 sd_m0 vss cparasitic c=1f
xc38 sd_s1 vss cparasitic c=1f
xc39 sd_s0 vss cparasitic c=1f
.ends
