.subckt pw_start en vc vddr vss
* start-up circuit after section II.A of "A Fast-Locking, Low-Jitter Pulsewidth Control Loop for High-Speed ADC"
* ENABLE
xmn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_enb enb en vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* PRESET
* the divider's 0.75 vddr, pulled to about 0.66 vddr by the pump's standing sink while disabled,
* holds vc above the lock at the five sign-off corners (0.35 to 0.56 V), so the first cycle has
* the largest duty and the pump only walks vc down; both switches open the divider when enabled.
* At ss, 1.14 V, -40 C the drawn block's delay never comes down to half a period, and the loop
* settles with clk_adc at half the input rate, 50 % duty, vc 0.49 V (not mended)
xmp_pre top en vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ small drop against 10 kOhm
xr_top top vc vss rhigh w=0.5u l=3.5u b=0 $ 10.6 kOhm
xr_bot vc bot vss rhigh w=0.5u l=10.5u b=0 $ 31 kOhm: 26 uA while disabled, 31 ns on the filter
xmn_pre bot enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* WIRE LOAD
xc_en en vss cparasitic c=1f
xc_enb enb vss cparasitic c=1f
xc_top top vss cparasitic c=1f
xc_bot bot vss cparasitic c=1f
.ends
