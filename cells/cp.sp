.subckt cp up upb dn dnb ibias out vdda vss
* UP MIRROR REFERENCE
* The bias block sinks 15 uA from ibias. Wide-swing cascodes need about 0.29 V, and at 1.14 V and 125 C
* the window's ends leave 0.28 V: the source at 0.85 V and the sink at 0.30 V lose 2-3 % of current.
xmpr pg_x pg vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u $ 1/10 of the source
xmpq pg ibias pg_x vdda sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
xrp pg ibias vss rppd w=1u l=10u b=0 $ 2.6 kOhm: cascode gate 40 mV below the source gate

* DOWN MIRROR REFERENCE
xmpcr nc_x pg vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
xmpcq ng ibias nc_x vdda sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
xmnq ng ng_t ng_x vss sg13_lv_nmos w=10.1u l=2u ng=1 as=2.93p ad=2.93p ps=20.8u pd=20.8u $ 140 mV across it at ff, 1.14 V, 125 C
xmnr ng_x ng vss vss sg13_lv_nmos w=20.2u l=5.6u ng=2 as=5.86p ad=5.86p ps=41.6u pd=41.6u $ 1/10 of the sink, 1 % wide

* SINK CASCODE BIAS
* A long-channel diode of its own sets the cascode gates, so the drop it leaves on the mirror
* tracks the threshold over the corners.
xmpbr nb_x pg vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
xmpbq ng_t ibias nb_x vdda sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
xmnb ng_t ng_t vss vss sg13_lv_nmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* UP SOURCE AND SWITCHES
xmps sp_x pg vdda vdda sg13_lv_pmos w=400u l=2u ng=40 as=116p ad=116p ps=823u pd=823u $ 150 uA at 0.38 uA/um
xmpc sp ibias sp_x vdda sg13_lv_pmos w=200u l=1u ng=20 as=58p ad=29p ps=412u pd=206u $ drains shared
xmpo out upb sp vdda sg13_lv_pmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=68.6u pd=68.6u $ 0.38 V drop at 0.30 V, ss, 1.14 V, -40 C
xmpx dump up sp vdda sg13_lv_pmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=68.6u pd=68.6u

* DOWN SINK AND SWITCHES
xmns sn_x ng vss vss sg13_lv_nmos w=200u l=5.6u ng=20 as=58p ad=58p ps=412u pd=412u $ 145-160 mV across it at ff, 1.14 V, 125 C
xmnc sn ng_t sn_x vss sg13_lv_nmos w=100u l=2u ng=10 as=29p ad=14.5p ps=206u pd=103u $ drains shared
xmno out dn sn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u $ 0.38 V drop at 0.85 V, ss, 1.14 V, -40 C
xmnx dump dnb sn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u

* DUMP NODE FOLLOWER
* Idle source and sink currents meet at the dump node, which two followers hold near vctrl so that sp
* and sn keep their voltage whether switched or idle. The PMOS pair covers the low end of the window
* and the NMOS pair the high end, and each one's tail starves beyond its end. Output resistance is
* 260-670 Ohm, but the pairs' drain voltages differ, so dump sits 7.5 mV above vctrl at 0.30 V and
* 16.6 mV below it at 0.85 V (ff, 1.14 V, 125 C). The capacitor carries the one-sided current of a
* wide phase error.
xmft ft pg vdda vdda sg13_lv_pmos w=640u l=2u ng=64 as=186p ad=186p ps=1317u pd=1317u $ 240 uA
xmfa fl out ft vdda sg13_lv_pmos w=160u l=0.5u ng=16 as=46.4p ad=46.4p ps=329u pd=329u
xmfb dump dump ft vdda sg13_lv_pmos w=160u l=0.5u ng=16 as=46.4p ad=46.4p ps=329u pd=329u
xmfl fl fl vss vss sg13_lv_nmos w=48u l=1u ng=8 as=13.9p ad=13.9p ps=101u pd=101u
xmfm dump fl vss vss sg13_lv_nmos w=48u l=1u ng=8 as=13.9p ad=13.9p ps=101u pd=101u
xmgt gt ng vss vss sg13_lv_nmos w=160u l=5.6u ng=16 as=46.4p ad=46.4p ps=329u pd=329u $ 120 uA
xmga gl out gt vss sg13_lv_nmos w=60u l=1u ng=8 as=17.4p ad=17.4p ps=124u pd=124u
xmgb dump dump gt vss sg13_lv_nmos w=60u l=1u ng=8 as=17.4p ad=17.4p ps=124u pd=124u
xmgl gl gl vdda vdda sg13_lv_pmos w=128u l=0.5u ng=16 as=37.1p ad=37.1p ps=265u pd=265u
xmgm dump gl vdda vdda sg13_lv_pmos w=128u l=0.5u ng=16 as=37.1p ad=37.1p ps=265u pd=265u
xcd dump vss cap_cmim w=36.5u l=36.5u $ 2 pF: 150 uA for 4 ns moves it 0.3 V

* WIRE LOADS
xc1 sp vss cparasitic c=4f
xc2 sn vss cparasitic c=4f
xc3 sp_x vss cparasitic c=4f
xc4 sn_x vss cparasitic c=4f
xc5 dump vss cparasitic c=6f $ 30 um between the dump switches and the followers
xc6 ft vss cparasitic c=2f
xc7 pg vss cparasitic c=8f $ 40 um along the source array and the tails
xc8 ng vss cparasitic c=6f
xc9 ng_t vss cparasitic c=6f
xc10 ibias vss cparasitic c=6f $ 30 um from the bias block
xc11 out vss cparasitic c=4f
xc12 pg_x vss cparasitic c=1f
xc13 nc_x vss cparasitic c=1f
xc14 ng_x vss cparasitic c=1f
xc15 fl vss cparasitic c=1f
xc16 gt vss cparasitic c=2f
xc17 gl vss cparasitic c=1f
xc18 nb_x vss cparasitic c=1f
.ends
