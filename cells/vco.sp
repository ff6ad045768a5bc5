.subckt vco outp outn ct vctrl b3 b2 b1 b0 en ibias vdda vss

* CORE CURRENT SOURCE
* 100 uA diode, L 1u against flicker noise: Vsg 0.66 V at typical
xmp_diode ibias ibias vdda vdda sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=37.36u pd=12u
* gate filter
* corner 170 kHz: the bias cell's output noise was most of the tail noise at 1 MHz
xr_gate ibias pgate vss rhigh w=0.5u l=24u
xc_gate vdda pgate vdda vdda sg13_lv_pmos w=10u l=10u ng=1 m=10 as=2.7p ad=2.7p ps=20.54u pd=20.54u
* en low pulls the mirror gate to vdda: core off
xmp_off pgate en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 23x mirror, 2.2 mA: 0.3 V peak at the band centre, 3.0 mW with the diode current; the
* diode's longer channel makes it 1.94 mA at ss, 1.14 V, -40 C and 2.54 mA at ff, 1.26 V, 125 C
xmp_tail ct pgate vdda vdda sg13_lv_pmos w=184u l=0.26u ng=46 as=36.16p ad=34.96p ps=210.1u pd=201.5u

* START-UP BYPASS
* A pulse from en's rising edge shorts the gate filter, because the filter alone would take
* microseconds. The tap filters are shorted by the same pulse and while en is low. The pulse
* lasts 110 ns at ff, 1.26 V, 125 C and 330 ns at ss, 1.14 V, -40 C, and the gate settles in 80-160 ns.
xr_timer en tdl vss rhigh w=0.5u l=195u
xc_timer tdl vss cap_cmim w=18u l=18u
xmn_tinv tdb tdl vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_tinv tdb tdl vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_na1 pulseb en na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_na2 na1 tdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_na1 pulseb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_na2 pulseb tdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_pinv pulse pulseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pinv pulse pulseb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tap bypass: en low or the pulse
xmn_nb1 short en nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nb2 nb1 pulseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_nb1 short en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_nb2 short pulseb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sinv shortb short vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sinv shortb short vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate filter bypass: pgate starts at vdda and ends near 0.5 V, so both types
xmn_bypass ibias pulse pgate vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_bypass ibias pulseb pgate vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* CROSS-COUPLED PAIR
* 80u/0.13u: at the slow corner 40u left 0.11 V peak at the lowest band, gm-limited; 80u gives 0.21 V
* (10u passes 221 uA at Vgs 0.6 V: the tank sits near 0.55 V while oscillating)
xmn_p outp outn vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmn_n outn outp vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* FIXED TANK CAPACITANCE
* 0.49 pF across the tank puts the band centre near 4 GHz
xc_fix outp outn cap_cmim w=18.1u l=18.1u

* VARACTOR LADDER
* taps 0.70, 0.92, 1.10 V of 1.2 V; the top tap plus the gate swing stays under 1.45 V at the
* fast corner
xr_lad3 vdda vtap3 vss rppd w=0.5u l=7.7u
xr_lad2 vtap3 vtap2 vss rppd w=0.5u l=13.8u
xr_lad1 vtap2 vtap1 vss rppd w=0.5u l=16.9u
xr_lad0 vtap1 vss vss rppd w=0.5u l=53.8u
* tap filters
* The taps stay ratiometric to vdda and are low-passed near 90 kHz, so a supply step reaches
* the varactors only over microseconds, inside the loop's reach. MIM caps, since a MOS cap's
* gate current dropped 69 mV across these resistors. 160 kOhm, since the varactor gates' own
* leakage drops 4.4 mV across it at ff MOS, slow passives, 1.26 V, 125 C.
xr_flt3 vtap3 vbias3 vss rhigh w=0.5u l=50u
xr_flt2 vtap2 vbias2 vss rhigh w=0.5u l=50u
xr_flt1 vtap1 vbias1 vss rhigh w=0.5u l=50u
xc_bias3 vbias3 vss cap_cmim w=85.7u l=85.7u
xc_bias2 vbias2 vss cap_cmim w=85.7u l=85.7u
xc_bias1 vbias1 vss cap_cmim w=85.7u l=85.7u
* tap bypass switches, both types since the taps span 0.67-1.15 V
xmn_sw3 vtap3 short vbias3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_sw3 vtap3 shortb vbias3 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_sw2 vtap2 short vbias2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_sw2 vtap2 shortb vbias2 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_sw1 vtap1 short vbias1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_sw1 vtap1 shortb vbias1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VARACTOR SLICES
* gates on the tank side, source and drain on vctrl: C falls as vctrl rises
* 5u/0.25u units in m: at 4 GHz the rf model gives Q 27 for 10u in 4 fingers but 7 for 50u in 20,
* so width goes into m; L 0.25u: Cmax/Cmin 2.8 (0.13u: 1.4)
* slice 3 is the largest: only its tail reaches the top of the window
* gate resistors 7.5 kOhm (rhigh 2.75/0.5 um): with the gate's coupling and varactor capacitance
* the gates settle in about 15 ns after a start, a band step or a vctrl step, so the part of Kvco
* that comes through them acts well above the loop's 1.4 MHz crossover; the lower resistance loads
* the tank: 0.551 V differential peak against 0.569 V with 30 kOhm (typical, band 8, vctrl 0.575 V)
xc_vp1 outp gp1 cap_cmim w=18.9u l=18.9u
xc_vn1 outn gn1 cap_cmim w=18.9u l=18.9u
xr_vp1 vbias1 gp1 vss rhigh w=0.5u l=2.75u
xr_vn1 vbias1 gn1 vss rhigh w=0.5u l=2.75u
xmv_p1 vctrl gp1 vctrl vss sg13_lv_nmos w=5u l=0.25u ng=2 m=11 rfmode=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmv_n1 vctrl gn1 vctrl vss sg13_lv_nmos w=5u l=0.25u ng=2 m=11 rfmode=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xc_vp2 outp gp2 cap_cmim w=12.7u l=12.7u
xc_vn2 outn gn2 cap_cmim w=12.7u l=12.7u
xr_vp2 vbias2 gp2 vss rhigh w=0.5u l=2.75u
xr_vn2 vbias2 gn2 vss rhigh w=0.5u l=2.75u
xmv_p2 vctrl gp2 vctrl vss sg13_lv_nmos w=5u l=0.25u ng=2 m=5 rfmode=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmv_n2 vctrl gn2 vctrl vss sg13_lv_nmos w=5u l=0.25u ng=2 m=5 rfmode=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xc_vp3 outp gp3 cap_cmim w=28.5u l=28.5u
xc_vn3 outn gn3 cap_cmim w=28.5u l=28.5u
xr_vp3 vbias3 gp3 vss rhigh w=0.5u l=2.75u
xr_vn3 vbias3 gn3 vss rhigh w=0.5u l=2.75u
xmv_p3 vctrl gp3 vctrl vss sg13_lv_nmos w=5u l=0.25u ng=2 m=25 rfmode=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmv_n3 vctrl gn3 vctrl vss sg13_lv_nmos w=5u l=0.25u ng=2 m=25 rfmode=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* BAND BANK
* drains held at vdda/2 when off (reverse-biased junctions, no stress), at 0 V when on
* 49 fF and 20u a unit: 33 Ohm on (10u: 65 Ohm at Vgs 1.2 V), Q about 50; about 40 MHz a step
xmi_0n bb0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi_0p bb0 b0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_0h bb0 db0 vss rhigh w=0.5u l=14.7u
xr_0l db0 vss vss rhigh w=0.5u l=14.7u
xr_0p sp0 db0 vss rhigh w=0.5u l=14.7u
xr_0n sn0 db0 vss rhigh w=0.5u l=14.7u
xc_0p outp sp0 cap_cmim w=5.7u l=5.7u
xc_0n outn sn0 cap_cmim w=5.7u l=5.7u
xms_0 sp0 b0 sn0 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

xmi_1n bb1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi_1p bb1 b1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_1h bb1 db1 vss rhigh w=0.5u l=14.7u
xr_1l db1 vss vss rhigh w=0.5u l=14.7u
xr_1p sp1 db1 vss rhigh w=0.5u l=14.7u
xr_1n sn1 db1 vss rhigh w=0.5u l=14.7u
xc_1p outp sp1 cap_cmim w=5.7u l=11.4u
xc_1n outn sn1 cap_cmim w=5.7u l=11.4u
xms_1 sp1 b1 sn1 vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

xmi_2n bb2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi_2p bb2 b2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_2h bb2 db2 vss rhigh w=0.5u l=14.7u
xr_2l db2 vss vss rhigh w=0.5u l=14.7u
xr_2p sp2 db2 vss rhigh w=0.5u l=14.7u
xr_2n sn2 db2 vss rhigh w=0.5u l=14.7u
xc_2p outp sp2 cap_cmim w=11.4u l=11.4u
xc_2n outn sn2 cap_cmim w=11.4u l=11.4u
xms_2 sp2 b2 sn2 vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

xmi_3n bb3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi_3p bb3 b3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_3h bb3 db3 vss rhigh w=0.5u l=14.7u
xr_3l db3 vss vss rhigh w=0.5u l=14.7u
xr_3p sp3 db3 vss rhigh w=0.5u l=14.7u
xr_3n sn3 db3 vss rhigh w=0.5u l=14.7u
xc_3p outp sp3 cap_cmim w=11.4u l=22.8u
xc_3n outn sn3 cap_cmim w=11.4u l=22.8u
xms_3 sp3 b3 sn3 vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u

* WIRE LOADS
xw_outp outp vss cparasitic c=20f
xw_outn outn vss cparasitic c=20f
xw_ct ct vss cparasitic c=10f
xw_ibias ibias vss cparasitic c=4f
xw_pgate pgate vss cparasitic c=4f
xw_vctrl vctrl vss cparasitic c=10f
xw_vb1 vbias1 vss cparasitic c=4f
xw_vb2 vbias2 vss cparasitic c=4f
xw_vb3 vbias3 vss cparasitic c=4f
xw_vt1 vtap1 vss cparasitic c=4f
xw_vt2 vtap2 vss cparasitic c=4f
xw_vt3 vtap3 vss cparasitic c=4f
xw_tdl tdl vss cparasitic c=2f
xw_pulse pulse vss cparasitic c=4f
xw_short short vss cparasitic c=6f
xw_shortb shortb vss cparasitic c=6f
xw_gp1 gp1 vss cparasitic c=2f
xw_gn1 gn1 vss cparasitic c=2f
xw_gp2 gp2 vss cparasitic c=2f
xw_gn2 gn2 vss cparasitic c=2f
xw_gp3 gp3 vss cparasitic c=2f
xw_gn3 gn3 vss cparasitic c=2f
xw_sp0 sp0 vss cparasitic c=2f
xw_sn0 sn0 vss cparasitic c=2f
xw_sp1 sp1 vss cparasitic c=2f
xw_sn1 sn1 vss cparasitic c=2f
xw_sp2 sp2 vss cparasitic c=3f
xw_sn2 sn2 vss cparasitic c=3f
xw_sp3 sp3 vss cparasitic c=4f
xw_sn3 sn3 vss cparasitic c=4f
xw_db0 db0 vss cparasitic c=2f
xw_db1 db1 vss cparasitic c=2f
xw_db2 db2 vss cparasitic c=2f
xw_db3 db3 vss cparasitic c=2f
xw_bb0 bb0 vss cparasitic c=1f
xw_bb1 bb1 vss cparasitic c=1f
xw_bb2 bb2 vss cparasitic c=1f
xw_bb3 bb3 vss cparasitic c=1f
.ends
