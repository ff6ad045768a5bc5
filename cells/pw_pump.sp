.subckt pw_pump clk en vc vddr vss
* ENABLE
xmn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_enb enb en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* CLOCK PHASES
* both phases are made here from clk_adc, each two stages from it: ck through two inverters, ckb
* through an always-on gate and an inverter. With ckb one inverter from clk_adc it switched about
* 20 ps before ck. At a lock voltage where one half of each switch drops out (PMOS at ff and fs, NMOS at ss
* and sf, cold) only the other half's phase counts, and that skew put the lock at fs and sf 1.9 %
* of duty apart, against 0.6 % now. A weak cross-coupled pair pulls the phases into line.
xmn_ckt ckt vddr clk vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ stands in for ckd's delay
xmp_ckt ckt vss clk vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_ckb ckb ckt vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives 14 um of gates and about 33 fF of drawn wire
xmp_ckb ckb ckt vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_ckd ckd clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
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
* PMOS BIAS
xmn_pbias vpb vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ half the reference: 6.5 uA at typical, 3.6 uA at ss, -40 C
xmp_pbias vpb vpb vddr vddr sg13_lv_pmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* SOURCE BIAS
* fix is cut from the sink's own fingers and the diode is a fifth of the source, so at balance the
* diode carries fix alone at every corner; the amplifier only corrects for drain voltage
xmp_dio vbp vbp vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u $ 1:5 to the source at its length
xmn_fix vbp vbn vss vss sg13_lv_nmos w=10.5u l=2u ng=2 as=3.045p ad=1.5225p ps=22.16u pd=11.08u $ two of the sink's ten fingers: 9.6 uA at typical, 15.3 uA at ff, 125 C
* REPLICA AMPLIFIER
* two transconductors in parallel into vbp, each with no output at balance: an NMOS pair for a high
* vc and a PMOS pair for a low one. At ss, -40 C the NMOS tail starves below about 0.3 V and the
* PMOS tail above about 0.55 V. rep sits 4-13 mV above vc at the lock of every corner run, and rep
* above vc lowers the source.
xmn_tail tail vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ 4.9 uA at typical; both pairs add their gain mid-range
xmn_ina vbp vc tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ weak inversion for the lowest VGS
xmn_inb ax rep tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
xmp_ax ax ax vddr vddr sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u $ returns inb's and pa's currents into vbp
xmp_ao vbp ax vddr vddr sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
xmp_ptail ptail vpb vddr vddr sg13_lv_pmos w=48u l=1u ng=3 as=9.28p ad=9.28p ps=65.16u pd=65.16u $ 19 uA at typical, three times the NMOS tail: rep must track vc closely at a low vc, where the sink runs near triode
xmp_ia py1 vc ptail vddr sg13_lv_pmos w=60u l=0.5u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
xmp_ib py2 rep ptail vddr sg13_lv_pmos w=60u l=0.5u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
xmn_py1 py1 py1 vss vss sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
xmn_pa ax py1 vss vss sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
xmn_py2 py2 py2 vss vss sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
xmn_pb vbp py2 vss vss sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
* REPLICA
* source and sink through always-on gates into rep: with rep held at vc their drains sit where
* the pump's do, so the loop sets the source equal to the sink at any vc; rep's cap returns to vc,
* so rep follows a slew of vc without drawing on the source
xmp_rup rup vbp vddr vddr sg13_lv_pmos w=160u l=1u ng=10 as=27.84p ad=23.2p ps=195.48u pd=162.9u $ equal to the pump's devices
xmp_rus rup vss rep vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_rus rup vddr rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_rds rdn vddr rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_rds rdn vss rep vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_rdn rdn vbn vss vss sg13_lv_nmos w=52.5u l=2u ng=10 as=9.135p ad=7.6125p ps=66.48u pd=55.4u
xc_rep rep vc cap_cmim w=52u l=52u $ 4 pF to vc: the dominant pole, crossing below the diode's pole with both pairs on
* PUMP
xmp_up up vbp vddr vddr sg13_lv_pmos w=160u l=1u ng=10 as=27.84p ad=23.2p ps=195.48u pd=162.9u $ 40 uA: 0.25 uA/um keeps the slow corner's headroom, and the gate area the mismatch to the replica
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
* two unity-gain amplifiers share idle: the switched nodes carry charge between vc and idle in
* proportion to their difference, about 0.6 % duty for 10 mV. Each pair's drains sit apart away
* from its own end of the range, which pulls idle up at a low vc and down at a high one; together
* idle stays within -10 and +9 mV of vc at the lock of every corner run
xmn_btail btail vbn vss vss sg13_lv_nmos w=40u l=1u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u $ 38 uA at typical
xmn_bp bd vc btail vss sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u $ 0.5 uA/um, weak inversion for the lowest VGS
xmn_bn idle idle btail vss sg13_lv_nmos w=42u l=1u ng=4 as=9.135p ad=6.09p ps=64.74u pd=43.16u $ 5 % wider than bp: idle sits 4-6 mV lower, which centres the lock between ff, 125 C (+0.9 %) and ss, 1.26 V, 125 C (-0.95 %)
xmp_bd bd bd vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u $ 0.6 uA/um, weak inversion: the pair's drain keeps 0.1 V at vc 0.75 V on vddr 1.04 V
xmp_bo idle bd vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u
xmp_fbt fbt vpb vddr vddr sg13_lv_pmos w=128u l=1u ng=8 as=23.2p ad=18.56p ps=162.9u pd=130.32u $ 49 uA at typical, 18 uA at ss, -40 C and vc 0.55 V, where it starts to starve
xmp_fa fd vc fbt vddr sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
xmp_fb idle idle fbt vddr sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
xmn_fd fd fd vss vss sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u $ 0.5 uA/um, weak inversion, for fo's headroom with idle at 0.2 V
xmn_fo idle fd vss vss sg13_lv_nmos w=40u l=1u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
xc_idle idle vss cap_cmim w=37u l=37u $ 2 pF: takes the steered 40 uA at 500 MHz, 20 mV pp
xmn_pre idle enb vc vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u $ idle tied to vc while disabled; wide, so the source's 40 uA reaches vc and not the follower
xmp_pre idle en vc vddr sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
* FILTER
* the loop is first order: the pump integrates and the delay stage is static; with 1.95 pF the
* extracted block settles within 1.5 % by 48-98 ns after the enable; with fast transistors the
* duty then wobbles by up to 0.7 % about its final value for about 100 ns
xc_filter1 vc vss cap_cmim w=25.5u l=25.5u $ 0.98 pF each, 1.95 pF: 20 mV pp ripple from 40 uA
xc_filter2 vc vss cap_cmim w=25.5u l=25.5u
.ends
