.subckt bias en ib_cp ib_cml ib_vco vmid vdda vss
* ENABLE
xinv enb en vdda vss sg13g2_inv_1
xinvp enp enb vdda vss sg13g2_inv_1 $ drives 114 um2 of thick gate in the feet

* SELF-BIASED CORE
* Beta multiplier in weak inversion, n VT ln(8) / R1: 9.5 uA (ss, -40 C) to 24 uA (ss, bcs, 125 C)
xmp1 pc pc vdda vdda sg13_lv_pmos w=32u l=4u ng=4 as=9.28p ad=9.28p ps=66.3u pd=66.3u $ L 4u, Vsg 0.47-0.64 V: room for the cascode below at 1.14 V
xmp2 ncc pc vdda vdda sg13_lv_pmos w=32u l=4u ng=4 as=9.28p ad=9.28p ps=66.3u pd=66.3u
xmn1c ncc ncc nc vss sg13_lv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u $ cascode bias from the diode side: moves one Vgs with the current
xmn1 nc nc vss vss sg13_lv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=33.2u pd=33.2u
xmn2 pcn nc ns vss sg13_lv_nmos w=128u l=2u ng=16 as=37.1p ad=37.1p ps=265u pd=265u $ 8x the diode
xmn2c pc ncc pcn vss sg13_lv_nmos w=16u l=1u ng=2 as=4.64p ad=4.64p ps=33.2u pd=33.2u $ twice xmn1c: mn2 keeps 0.16 V (ff, wcs, 125 C), mn2c 0.13 V (ss, bcs, 125 C)
xr1 ns vss vss rppd w=1u l=24u b=0 $ 6.3 kOhm

* START-UP
* xms3 senses 1/1.5 of the core against a pull-up of R1's type, so st rises below 4.0-6.3 uA
* of core current, between a starved core's 3.7 uA and the lowest running 9.5 uA
xms1 pc st ns vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ source on ns: under 1 nA once the core runs (ff, 125 C)
xms2 sr enb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrs sr st vss rppd w=0.5u l=420u b=0 $ 220 kOhm
xms3 st nc vss vss sg13_lv_nmos w=10.7u l=2u ng=1 as=3.10p ad=3.10p ps=22.0u pd=22.0u
xms4 pc en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ en low: core off
xms5 nc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xms6 st enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* REFERENCE VOLTAGE
* PTAT drop on R2 plus two diodes' CTAT Vgs: 0.64 to 0.65 V from -40 to 125 C at typical,
* divided to 0.575 V
xmp3 vtop pc vdda vdda sg13_lv_pmos w=32u l=4u ng=4 as=9.28p ad=9.28p ps=66.3u pd=66.3u $ 15 uA
xr2 vtop vd1 vss rppd w=1u l=75u b=0 $ 19.5 kOhm, 3.1 R1: sets the temperature coefficient
xmn3a vd1 vd1 vd2 vss sg13_lv_nmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.6u pd=40.6u $ weak inversion at 15 uA
xmn3b vd2 vd2 vss vss sg13_lv_nmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.6u pd=40.6u
xrd1 vtop vref vss rhigh w=0.5u l=4u b=0 $ 0.9 of vtop
xrd2 vref vss vss rhigh w=0.5u l=34.3u b=0
xcr vref vss cap_cmim w=10u l=10u $ 0.15 pF against switching noise

* CURRENT REFERENCE
* Icp = vref / Ri with Ri of the filter's rppd, so Icp times the filter resistor holds over corners
xma ia_l vi ia_t vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmb ia_o vref ia_t vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmla ia_l ia_l vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmlb ia_o ia_l vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmta ia_t nc vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u $ 5 uA tail: slow first stage, second pole at vi
xcc ia_o vdda cap_cmim w=40u l=40u $ 2.4 pF dominant pole
xmpu ia_o enp vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ ia_o to vdda while off; enabled it leaks 0.5 nA at ff, 125 C, 10 uV at vi
xmpi vi ia_o ptop vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 25 uA
xri vi vss vss rppd w=1u l=86u b=0 $ 22 kOhm, the filter resistor's type

* OUTPUT CURRENTS
xmpm ib_cml ia_o ptop vdda sg13_lv_pmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=34.3u pd=34.3u $ sources 100 uA
xmpn nb ia_o ptop vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 12.5 uA
xmnb nb nb nfoot_d vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnp ib_cp nb nfoot vss sg13_lv_nmos w=2.1u l=1u ng=1 as=0.609p ad=0.609p ps=4.78u pd=4.78u $ sinks 15 uA from the pump
xmnv ib_vco nb nfoot vss sg13_lv_nmos w=14u l=1u ng=7 as=4.06p ad=4.06p ps=32.1u pd=32.1u $ sinks 100 uA from the oscillator

* VMID BUFFER
* Unity-gain follower: 1/gm of the input pair is its output resistance, about 0.3 kOhm at 320 uA
xmc vm_l vref vm_t vss sg13_lv_nmos w=384u l=0.5u ng=32 as=111.4p ad=111.4p ps=786u pd=786u $ 0.42 uA/um: weak inversion for the most gm per uA
xmd vmid vmid vm_t vss sg13_lv_nmos w=384u l=0.5u ng=32 as=111.4p ad=111.4p ps=786u pd=786u
xmlc vm_l vm_l ltop_d vdda sg13_lv_pmos w=96u l=2u ng=16 as=27.8p ad=27.8p ps=202u pd=202u
xmld vmid vm_l ltop vdda sg13_lv_pmos w=96u l=2u ng=16 as=27.8p ad=27.8p ps=202u pd=202u $ L 2u: offset moved 75 mV/V with supply at L 0.5u
xmtb vm_t nb nfoot vss sg13_lv_nmos w=44.8u l=1u ng=16 as=13.0p ad=13.0p ps=98.8u pd=98.8u $ 320 uA tail: the preset's 115 pF settles in 150 ns at slow; every device doubled, so vmid stays put

* POWER-DOWN SWITCHES
* An lv device with its gate on its source still carries 0.5 uA at 14 um / 1 um (ff, 125 C), so
* each mirror's sources go through a thick-oxide switch, which leaks about 0.1 nA/um there, and
* its gates go to the far rail. A diode has a switch of its own at its outputs' current density,
* since its gate on the rail would otherwise leak the outputs' sources past their switch.
xmhp ptop enb vdda vdda sg13_hv_pmos w=240u l=0.4u ng=24 as=69.6p ad=69.6p ps=494u pd=494u $ 137.5 uA: 12 mV at ss, 1.14 V, -40 C
xmhl ltop enb vdda vdda sg13_hv_pmos w=80u l=0.4u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u $ 160 uA: 38 mV at ss, 1.14 V, -40 C
xmhd ltop_d enb vdda vdda sg13_hv_pmos w=80u l=0.4u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xmhn nfoot enp vss vss sg13_hv_nmos w=245u l=0.45u ng=70 as=71.1p ad=71.1p ps=530.6u pd=530.6u $ 435 uA: 7 mV at ss, 1.14 V, -40 C
xmhb nfoot_d enp vss vss sg13_hv_nmos w=7.2u l=0.45u ng=2 as=2.09p ad=2.09p ps=15.6u pd=15.6u $ 12.5 uA: 8 mV
xmsl vm_l enp vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 0.5 nA of 160 uA when enabled
xmsn nb enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ 1.4 nA of 12.5 uA when enabled (ff, 125 C)

* Off, vm_t is tied to vmid so that the follower's diode carries nothing, and ltop goes to vss so
* that xmld's channel stays shut with the filter on its drain. Enabled, every one of these has a
* negative Vgs, or 2 nA against 160 uA (xmsd).
xmst vm_t enb vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ both halves: 0.55-0.6 V of drive at ss, -40 C
xmstp vm_t enp vmid vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u
xmsd ltop enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* WIRE LOADS
xc1 pc vss cparasitic c=2f
xc2 nc vss cparasitic c=2f
xc3 ns vss cparasitic c=1f
xc4 st vss cparasitic c=1f
xc23 ncc vss cparasitic c=2f
xc24 sr vss cparasitic c=1f
xc5 vref vss cparasitic c=3f
xc7 ia_l vss cparasitic c=1f
xc8 ia_o vss cparasitic c=3f
xc9 ia_t vss cparasitic c=1f
xc10 vi vss cparasitic c=2f
xc11 nb vss cparasitic c=3f
xc12 vm_l vss cparasitic c=1f
xc13 vm_t vss cparasitic c=1f
xc14 vmid vss cparasitic c=10f $ 50 um to the filter
xc15 ib_cp vss cparasitic c=4f
xc16 ib_cml vss cparasitic c=20f $ 100 um to the divider
xc17 ib_vco vss cparasitic c=20f $ 100 um to the oscillator
xc18 enb vss cparasitic c=1f
xc19 vtop vss cparasitic c=2f
xc20 vd1 vss cparasitic c=1f
xc21 vd2 vss cparasitic c=1f
xc22 pcn vss cparasitic c=2f
xc25 enp vss cparasitic c=2f
xc26 ptop vss cparasitic c=4f
xc27 ltop vss cparasitic c=4f
xc28 nfoot vss cparasitic c=6f
xc29 nfoot_d vss cparasitic c=2f
xc30 ltop_d vss cparasitic c=4f
.ends
