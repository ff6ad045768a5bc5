.subckt pw_ctrl pulse up2 en out vddr vss
* control stage (M1, M2a, M2b) after section II.C of "A Fast-Locking, Low-Jitter Pulsewidth Control Loop for High-Speed ADC"
* SET LOW: M1
xmn_m1 state pulse nset vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ overpowers the keeper within the pulse
xmn_en nset en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ en gates the set path
* SET HIGH: M2b from up2, M2a while disabled
xmp_m2b state up2 vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ rising edge of out from the low pulse
xmp_m2a state en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds out high while en is low
* KEEPER
xmn_k1 stateb state vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ fan-out 3 into the output inverter
xmp_k1 stateb state vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_k2 state stateb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback, long channel
xmp_k2 state stateb vddr vddr sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* OUTPUT
xmn_o1 out stateb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ drives clkbuf, pw_delay trig and the wire
xmp_o1 out stateb vddr vddr sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
.ends
