* cp
.subckt cp up upb dn dnb ibias out vdda vss
* UP MIRROR REFERENCE
* The bias block sinks 15 uA from ibias. Wide-swing cascodes, biased by the drop on a kit resistor, keep
* source and sink in saturation with 0.29 V left at the window's ends at 1.14 V.
xmpr pg_x pg vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u $ 1/10 of the source
xmpq pg ibias pg_x vdda sg13_lv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
xrp pg ibias vss rppd w=1u l=10u b=0 $ 2.6 kOhm: cascode gate 40 mV below the source gate

* DOWN MIRROR REFERENCE
xmpcr nc_x pg vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
xmpcq ng_t ibias nc_x vdda sg13_lv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
xrn ng_t ng vss rppd w=1u l=36u b=0 $ 9.4 kOhm: 0.14 V on the sink at 15 uA
xmnq ng ng_t ng_x vss sg13_lv_nmos w=20.25u l=2u ng=2 as=5.87p ad=5.87p ps=41.7u pd=41.7u
xmnr ng_x ng vss vss sg13_lv_nmos w=20.25u l=2u ng=2 as=5.87p ad=5.87p ps=41.7u pd=41.7u $ 1/10 of the sink, 1 % wide to centre up/dn match over the window

* UP SOURCE AND SWITCHES
xmps sp_x pg vdda vdda sg13_lv_pmos w=400u l=2u ng=40 as=116p ad=116p ps=823u pd=823u $ 150 uA at 0.38 uA/um: weak inversion, saturated at 0.14 V
xmpc sp ibias sp_x vdda sg13_lv_pmos w=400u l=1u ng=40 as=116p ad=116p ps=823u pd=823u
xmpo out upb sp vdda sg13_lv_pmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=68.6u pd=68.6u $ about 10 mV drop at 150 uA
xmpx dump up sp vdda sg13_lv_pmos w=32u l=0.13u ng=8 as=9.28p ad=9.28p ps=68.6u pd=68.6u

* DOWN SINK AND SWITCHES
xmns sn_x ng vss vss sg13_lv_nmos w=200u l=2u ng=20 as=58p ad=58p ps=412u pd=412u $ 150 uA at 0.75 uA/um: weak inversion
xmnc sn ng_t sn_x vss sg13_lv_nmos w=200u l=2u ng=20 as=58p ad=58p ps=412u pd=412u
xmno out dn sn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u
xmnx dump dnb sn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u

* DUMP NODE FOLLOWER
* Idle source and sink currents meet at one dump node held at vctrl, so sp and sn sit at the same
* voltage switched or idle: each pump node carries 0.1-0.3 pF, and the 15 mV step that a diode
* load left at sn moved the zero-charge phase by about 23 ps. The follower supplies only the up/dn mismatch in lock; the
* capacitor carries the one-sided current of a wide phase error.
xmft ft pg vdda vdda sg13_lv_pmos w=104u l=2u ng=13 as=30.2p ad=30.2p ps=213u pd=213u $ 40 uA tail, 0.38 uA/um as the source array
xmfa fl out ft vdda sg13_lv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u $ weak inversion: 1/gm about 1.7 kOhm at 20 uA
xmfb dump dump ft vdda sg13_lv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
xmfl fl fl vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmfm dump fl vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcd dump vss cap_cmim w=36.5u l=36.5u $ 2 pF: 150 uA for 4 ns moves it 0.3 V

* WIRE LOADS
xc1 sp vss cparasitic c=4f
xc2 sn vss cparasitic c=4f
xc3 sp_x vss cparasitic c=4f
xc4 sn_x vss cparasitic c=4f
xc5 dump vss cparasitic c=4f $ 20 um between the two dump switches
xc6 ft vss cparasitic c=2f
xc15 fl vss cparasitic c=1f
xc7 pg vss cparasitic c=6f $ 30 um along the source array
xc8 ng vss cparasitic c=6f
xc9 ng_t vss cparasitic c=6f
xc10 ibias vss cparasitic c=6f $ 30 um from the bias block
xc11 out vss cparasitic c=4f
xc12 pg_x vss cparasitic c=1f
xc13 nc_x vss cparasitic c=1f
xc14 ng_x vss cparasitic c=1f
.ends
