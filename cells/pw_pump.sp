* pw_pump: duty integrator, clk_adc averaged by kit RC against half of vddr, OTA into the filter cap
.subckt pw_pump clk clkb en vc vddr vss
* clkb is not used: comparing clk with its inverse would add the inverter's own duty error
* ENABLE
xmn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_enb enb en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* BIAS
xmp_ren rtop enb vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ opens the reference while disabled
xr_ref rtop vbn vss rhigh w=0.5u l=20u b=0 $ about 56 kOhm: 10 uA into the diode
xmn_ref vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ 0.6 uA/um, weak inversion: the tail keeps saturation at 0.19 V
xmn_off vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ en low stops the integrator
* AVERAGE AND REFERENCE
* equal 5 ns time constants, so vddr's ripple reaches both inputs alike
xr_avg clk na vss rhigh w=0.5u l=17.5u b=0 $ 50 kOhm: 110 mV pp ripple at 500 MHz, pole at 32 MHz, well above the loop's
xc_avg na vss cap_cmim w=8.2u l=8.2u $ 100 fF
xr_top vddr nr vss rhigh w=0.5u l=35u b=0 $ 100 kOhm each: half of vddr, 50 kOhm seen from nr
xr_bot nr vss vss rhigh w=0.5u l=35u b=0
xc_ref nr vss cap_cmim w=8.2u l=8.2u
* OTA
* symmetric OTA, both outputs at 2x: 20 uA full scale into the filter cap; a DC sweep puts the
* balance within 2 mV of vddr/2 (0.2 % duty) for vc 0.4 to 0.75 V at all three corners
xmn_tail tail vbn vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ 10 uA, 1:1 to the diode
xmn_inp dp nr tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1.25 uA/um: gm/Id 15 to 18 at tt, VGS about 0.32 V leaves the tail 0.19 to 0.23 V
xmn_inn dn na tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmp_dp dp dp vddr vddr sg13_lv_pmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ 0.31 uA/um: gm/Id 14 to 20 over the corners, the output holds saturation at vc 0.75 V, vddr 1.03 V
xmp_dn dn dn vddr vddr sg13_lv_pmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xmp_up vc dp vddr vddr sg13_lv_pmos w=32u l=1u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u $ 2x: sources while the average is below the reference
xmp_fold nd dn vddr vddr sg13_lv_pmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ 1:1; its drain at two VGS sits within 0.2 V of the diode's
* stacked cascode mirror: both bottom drains at one VGS (0.26 to 0.28 V), so the sink matches
* its diode at any vc above about 0.4 V
xmn_md nm nm vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ long: high output resistance under the cascode
xmn_mdc nd nd nm vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_dn ns nm vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ 2x: sinks while the average is above the reference
xmn_dnc vc nd ns vss sg13_lv_nmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
* FILTER
* 8 pF as in the paper: at 4 pF the fast corner rang for 300 ns
xc_filter1 vc vss cap_cmim w=36u l=36u $ 1.95 pF each; 20 uA slews 2.5 V/us
xc_filter2 vc vss cap_cmim w=36u l=36u
xc_filter3 vc vss cap_cmim w=36u l=36u
xc_filter4 vc vss cap_cmim w=36u l=36u
* WIRE LOAD
xc_enb enb vss cparasitic c=1f
xc_rtop rtop vss cparasitic c=2f
xc_vbn vbn vss cparasitic c=2f
xc_na na vss cparasitic c=2f
xc_nr nr vss cparasitic c=2f
xc_tail tail vss cparasitic c=1f
xc_dp dp vss cparasitic c=2f
xc_dn dn vss cparasitic c=2f
xc_nd nd vss cparasitic c=2f
xc_nm nm vss cparasitic c=1f
xc_ns ns vss cparasitic c=1f
.ends
