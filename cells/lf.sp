.subckt lf vctrl preset vmid vdda vss
* SERIES RESISTOR AND CAPACITORS
xr vctrl nz vss rppd w=1u l=15u b=0 $ 3.9 kOhm: crossover about 1.5 MHz at the measured 510-570 MHz/V and 136-160 uA
xc1a nz vss cap_cmim w=68.3u l=68.3u $ 15 x 7.0 pF = 105 pF at 1.5 fF/um2: R C1 kept at 410 ns
xc1b nz vss cap_cmim w=68.3u l=68.3u
xc1c nz vss cap_cmim w=68.3u l=68.3u
xc1d nz vss cap_cmim w=68.3u l=68.3u
xc1e nz vss cap_cmim w=68.3u l=68.3u
xc1f nz vss cap_cmim w=68.3u l=68.3u
xc1g nz vss cap_cmim w=68.3u l=68.3u
xc1h nz vss cap_cmim w=68.3u l=68.3u
xc1i nz vss cap_cmim w=68.3u l=68.3u
xc1j nz vss cap_cmim w=68.3u l=68.3u
xc1k nz vss cap_cmim w=68.3u l=68.3u
xc1l nz vss cap_cmim w=68.3u l=68.3u
xc1m nz vss cap_cmim w=68.3u l=68.3u
xc1n nz vss cap_cmim w=68.3u l=68.3u
xc1o nz vss cap_cmim w=68.3u l=68.3u
xc2 vctrl vss cap_cmim w=70.7u l=70.7u $ 7.5 pF, C1 / 14

* PRESET SWITCHES
xinv presetb preset vdda vss sg13g2_inv_1
xsnz nz preset vmid vss sg13_lv_nmos w=48u l=0.13u ng=8 as=3.48p ad=3.48p ps=28.6u pd=28.6u $ about 130 Ohm with the PMOS at 0.63 V and 1.14 V (slow)
xspz nz presetb vmid vdda sg13_lv_pmos w=96u l=0.13u ng=16 as=6.96p ad=6.96p ps=57.3u pd=57.3u
xsnv vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ small: its charge lands on 7.5 pF
xspv vctrl presetb vmid vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.16p ad=2.32p ps=8.58u pd=18.3u

* WIRE LOADS
xw1 nz vss cparasitic c=14f $ 70 um across the capacitor array
xw2 presetb vss cparasitic c=4f
xw3 vctrl vss cparasitic c=4f
.ends
