.subckt pw_rise in out up2 vddr vss
* positive-feedback buffer and low-pulse generator after Figs. 5 and 7 of "A Fast-Locking, Low-Jitter Pulsewidth Control Loop for High-Speed ADC"
* POSITIVE-FEEDBACK BUFFER
xmn_b1 rise in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small: the PMOS sets the threshold
xmp_b1 rise in vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ high threshold, so rise leaves early on C1's ramp; its drawn wire is about 11 fF
xmn_b2 riseb rise vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_b2 riseb rise vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_fb rise riseb vddr vddr sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ regenerates the slow ramp, weaker than mn_b1
* LOW-PULSE GENERATOR
* up2 falls with rise and is released only once out is high, since d2 is a NAND of d1 and out. A
* fixed-width pulse ending inside a set pulse would leave out low with C1 discharged and nothing to
* set it again. Here the set pulse can only delay out's rising edge.
xmn_d1 d1 riseb vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_d1 d1 riseb vddr vddr sg13_lv_pmos w=1u l=0.2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn_d2 d2 d1 d2n vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmn_d2o d2n out vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ at ss, 1.14 V it releases up2 336-370 ps after out rises, over half a period before the next set pulse
xmp_d2 d2 d1 vddr vddr sg13_lv_pmos w=1u l=0.2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_d2o d2 out vddr vddr sg13_lv_pmos w=1u l=0.2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds up2 low while out is low
xmn_na up2 rise nmid vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ series pair pulls the 4 um M2b gate and its wire
xmn_nb nmid d2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmp_na up2 rise vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_nb up2 d2 vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends
