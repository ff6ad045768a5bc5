.subckt pw_pump clk en vc vddr vss
* ENABLE
xmn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_enb enb en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* CLOCK PHASES
* both phases are made here from clk_adc: a complement from a kit inverter at the level above
* trailed by 50-85 ps, which left one gate of each side on longer and moved the lock by up to
* 0.7 % of duty at the slow corner; ck trails ckb by one small inverter (about 20 ps), and a weak
* cross-coupled pair pulls the phases into line
xmn_ckb ckb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives 14 um of gates and about 33 fF of drawn wire
xmp_ckb ckb clk vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_ckd ckd clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives only the ck inverter, so its delay is the skew
xmp_ckd ckd clk vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_ck ck ckd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmp_ck ck ckd vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_al1 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ a quarter of the drivers: aligns, never latches
xmp_al1 ck ckb vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_al2 ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_al2 ckb ck vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* SELF-BIASED MIRROR
* the bias runs while disabled, so the source, the replica and the follower start at balance
xr_ref vddr vbn vss rhigh w=0.5u l=23u b=0 $ about 68 kOhm: 11.6 uA at typical
xmn_ref vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ 5 um fingers throughout the 1 um mirror: a 10 um finger carries a third more
* SOURCE BIAS
* the diode takes 5 uA fixed plus the amplifier's share of 10 uA: the loop trims the source by
* +-50 %, enough for the PMOS-to-NMOS spread of the corners
xmp_dio vbp vbp vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u $ 1:4 to the source at its length, 10 uA at balance
xmn_fix vbp vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ half of the diode's current
* REPLICA AMPLIFIER
* rep above vc takes current from the diode's side and lowers the source
xmn_tail tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ 10 uA
* at ff, 1.14 V, 125 C the lock falls to vc 0.23 V, below this pair's range: rep sits 64 mV
* above vc there and the duty misses by 2.16 % (not mended)
xmn_ina vbp vc tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ 0.5 uA/um, weak inversion: rep within 9 mV of vc at vc 0.37 V (fast), where the tail leaves saturation
xmn_inb vddr rep tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
* REPLICA
* source and sink through always-on gates into rep: with rep held at vc their drains sit where
* the pump's do, so the loop sets the source equal to the sink at any vc; rep's cap returns to vc,
* so rep follows a slew of vc without drawing on the source
xmp_rup rup vbp vddr vddr sg13_lv_pmos w=128u l=1u ng=8 as=23.2p ad=18.56p ps=162.9u pd=130.32u $ equal to the pump's devices
xmp_rus rup vss rep vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_rus rup vddr rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_rds rdn vddr rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_rds rdn vss rep vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_rdn rdn vbn vss vss sg13_lv_nmos w=52.5u l=2u ng=10 as=9.135p ad=7.6125p ps=66.48u pd=55.4u
xc_rep rep vc cap_cmim w=52u l=52u $ 4 pF to vc: dominant pole, crossing about 10 MHz against the diode's 15 MHz
* PUMP
xmp_up up vbp vddr vddr sg13_lv_pmos w=128u l=1u ng=8 as=23.2p ad=18.56p ps=162.9u pd=130.32u $ 40 uA: the W/L of 64/0.5 um keeps the slow corner's headroom; four times its gate area halves the mismatch to the replica
xmn_dn dn vbn vss vss sg13_lv_nmos w=52.5u l=2u ng=10 as=9.135p ad=7.6125p ps=66.48u pd=55.4u $ 40 uA from the 10/1 um reference: the current per um grows with the finger width, so 5.25 um fingers; 105 um2 against the replica sink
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
xmn_btail btail vbn vss vss sg13_lv_nmos w=40u l=1u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u $ 40 uA: twice the current halves how far the idle node moves for an up/down difference
xmn_bp bd vc btail vss sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u $ 0.5 uA/um, weak inversion for the lowest VGS: at vc 0.37 V (fast) idle sits 12 mV above vc
xmn_bn idle idle btail vss sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
xmp_bd bd bd vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u $ 0.6 uA/um, weak inversion: the pair's drain keeps 0.1 V at vc 0.75 V on vddr 1.04 V
xmp_bo idle bd vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u
xc_idle idle vss cap_cmim w=37u l=37u $ 2 pF: takes the steered 40 uA at 500 MHz, 20 mV pp
xmn_pre idle enb vc vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u $ idle tied to vc while disabled; wide, so the source's 40 uA reaches vc and not the follower
xmp_pre idle en vc vddr sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
* FILTER
* the loop is first order: the pump integrates and the delay stage is static; with 1.95 pF the
* extracted block settles within 1.5 % by 71-166 ns after the enable, without ring
xc_filter1 vc vss cap_cmim w=25.5u l=25.5u $ 0.98 pF each, 1.95 pF: 20 mV pp ripple from 40 uA
xc_filter2 vc vss cap_cmim w=25.5u l=25.5u
.ends
