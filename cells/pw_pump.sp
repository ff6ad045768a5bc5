* pw_pump: combined charge pump, replica-biased source, idle node buffered to vc, filter cap
.subckt pw_pump clk clkb en vc vddr vss
* ENABLE
xmn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_enb enb en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* CLOCK PHASES
* each phase re-inverted from the other pin and pulled into line by a weak cross-coupled pair:
* the kit inverter that makes clkb lags clk, and a skew between the gates of the two sides
* leaves both gates on, or both off, for different times
xmn_ckb ckb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives 14 um of gates, about 25 fF
xmp_ckb ckb clk vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_ck ck clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_ck ck clkb vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_al1 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ a quarter of the drivers: aligns, never latches
xmp_al1 ck ckb vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn_al2 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_al2 ckb ck vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* SELF-BIASED MIRROR
xmp_ren rtop enb vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ opens the reference while disabled
xr_ref rtop vbn vss rhigh w=0.5u l=23u b=0 $ about 68 kOhm: 11.6 uA at typical
xmn_ref vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.175p ad=1.45p ps=16.74u pd=11.16u $ 2.5 um fingers throughout the mirror
xmn_off vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ en low stops every current
* SOURCE BIAS
* the diode takes 5 uA fixed plus the amplifier's share of 10 uA: the loop trims the source by
* +-50 %, enough for the PMOS-to-NMOS spread of the corners
xmp_dio vbp vbp vddr vddr sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u $ 1:4 to the source, 10 uA at balance
xmn_fix vbp vbn vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.45p ad=0.725p ps=11.16u pd=5.58u $ half of the diode's current
xmp_off vbp en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ source off while disabled
* REPLICA AMPLIFIER
* rep above vc takes current from the diode's side and lowers the source
xmn_tail tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.175p ad=1.45p ps=16.74u pd=11.16u $ 10 uA
xmn_ina vbp vc tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ 0.5 uA/um, weak inversion: lowest VGS for vc down to 0.4 V
xmn_inb vddr rep tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
* REPLICA
* source and sink through always-on gates into rep: with rep held at vc their drains sit where
* the pump's do, so the loop sets the source equal to the sink at any vc
xmp_rup rup vbp vddr vddr sg13_lv_pmos w=64u l=0.5u ng=8 as=11.6p ad=9.28p ps=82.9u pd=66.32u $ equal to the pump's devices
xmp_rus rup vss rep vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_rus rup vddr rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_rds rdn vddr rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_rds rdn vss rep vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_rdn rdn vbn vss vss sg13_lv_nmos w=40u l=1u ng=16 as=6.525p ad=5.8p ps=50.22u pd=44.64u
xc_rep rep vss cap_cmim w=37u l=37u $ 2 pF: dominant pole, crossing about 20 MHz against the diode's 50 MHz
* PUMP
xmp_up up vbp vddr vddr sg13_lv_pmos w=64u l=0.5u ng=8 as=11.6p ad=9.28p ps=82.9u pd=66.32u $ 40 uA, 0.6 uA/um: at 32 um the slow corner left it 0.2 V, short of saturation, and the replica ran out of trim
xmn_dn dn vbn vss vss sg13_lv_nmos w=40u l=1u ng=16 as=6.525p ad=5.8p ps=50.22u pd=44.64u $ 40 uA, 4:1 to the reference
* transmission gates: the NMOS alone starves at vc 0.75 V on vddr 1.04 V, the PMOS alone at 0.4 V;
* small, since their channel charge and junctions offset the lock: halving them took the fast
* corner from 1.23 to 0.78 % duty error; 0.08 to 0.17 V drop at the slow corner
xmp_uv up ck vc vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ source into vc while clk is low
xmn_uv up ckb vc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_ui up ckb idle vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_ui up ck idle vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_dv dn ck vc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink from vc while clk is high
xmp_dv dn ckb vc vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_di dn ckb idle vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_di dn ck idle vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* IDLE FOLLOWER
* unity-gain amplifier: the switched nodes carry charge between vc and idle in proportion to
* their difference, about 0.5 % duty for 10 mV
xmn_btail btail vbn vss vss sg13_lv_nmos w=20u l=1u ng=8 as=3.625p ad=2.9p ps=27.9u pd=22.32u $ 20 uA: above the idle node's net current while acquiring, 11 uA at 64 % duty
xmn_bp bd vc btail vss sg13_lv_nmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u $ 0.5 uA/um, weak inversion: lowest VGS for vc down to 0.44 V
xmn_bn idle idle btail vss sg13_lv_nmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
xmp_bd bd bd vddr vddr sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u $ 0.6 uA/um, weak inversion: the pair's drain keeps 0.1 V at vc 0.75 V on vddr 1.04 V
xmp_bo idle bd vddr vddr sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
xc_idle idle vss cap_cmim w=37u l=37u $ 2 pF: takes the steered 40 uA at 500 MHz, 20 mV pp
xmn_pre idle enb vc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ idle follows the preset while disabled
xmp_pre idle en vc vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* FILTER
* the loop is first order: the pump integrates and the delay stage is static; at 5.8 pF the typical
* corner's 0.57 /V duty gain gave a time constant of about 130 ns
xc_filter1 vc vss cap_cmim w=36u l=36u $ 1.95 pF each, 3.9 pF: 10 mV pp ripple from 40 uA
xc_filter2 vc vss cap_cmim w=36u l=36u
* WIRE LOAD
xc_enb enb vss cparasitic c=2f
xc_ck ck vss cparasitic c=4f
xc_ckb ckb vss cparasitic c=4f
xc_rtop rtop vss cparasitic c=2f
xc_vbn vbn vss cparasitic c=6f
xc_vbp vbp vss cparasitic c=4f
xc_tail tail vss cparasitic c=1f
xc_btail btail vss cparasitic c=1f
xc_bd bd vss cparasitic c=1f
xc_up up vss cparasitic c=3f
xc_dn dn vss cparasitic c=3f
xc_rup rup vss cparasitic c=2f
xc_rdn rdn vss cparasitic c=2f
xc_rep_w rep vss cparasitic c=2f
xc_idle_w idle vss cparasitic c=4f
.ends
