.subckt pw_delay trig vc out vddr vss
* amplifier and current-starved delay stage after Fig. 5 of "A Fast-Locking, Low-Jitter Pulsewidth Control Loop for High-Speed ADC"
* AMPLIFIER
* common source with degeneration: the discharge current follows vc nearly linearly
xmn_amp vp vc src vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ wide: the current follows (vc - VT) / R
xr_deg src vss vss rppd w=0.5u l=12u b=0 $ about 6.3 kOhm: the drawn block locks at vc 0.54-0.56 V at slow and sf, 0.35-0.37 V at fast and fs
xmp_dio vp vp vddr vddr sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u $ load diode, mirrored 1:1; wide for headroom
xmp_mir vn vp vddr vddr sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
xmn_dio vn vn vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 1:1 to the starving device
* DELAY STAGE
xmn_tinv trigb trig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_tinv trigb trig vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_pre out trigb vddr vddr sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ precharges C1 within the high phase
xmn_sw out trigb ns vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ starts the discharge on trig's falling edge
xmn_starve ns vn vss vss sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ saturated down to the buffer threshold
xc1 out vss cap_cmim w=2.8u l=2.8u $ C1, 12 fF: the drawn wire and the buffer's gates add as much again
.ends
