.subckt creg en vddr vddc vss

* ENABLE
xinv_en enb en vddc vss sg13g2_inv_1

* BIAS
* about 8 uA from (vddc - Vsg) over 75 kOhm; en low opens the branch and parks pbias at vddc
xmp_bias pbias pbias vddc vddc sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u    $ 2 uA/um: gm/Id about 7 at L 1 um, ss 125 C
xr_bias pbias rb vss rhigh w=1u l=53u    $ 75 kOhm at 1360 Ohm/sq
xmn_bias_en rb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_bias_off pbias en vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* START PULSE
* en delayed by 240 kOhm and 1.5 pF: the filter is bypassed for about 250 ns after en rises
xr_delay en nd vss rhigh w=0.5u l=81u    $ 240 kOhm
xc_delay nd vss cap_cmim w=31.6u l=31.6u
xmn_delay_reset nd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinv_delay ndb nd vddc vss sg13g2_inv_1
xnand_pulse pulse_b en ndb vddc vss sg13g2_nand2_1
xinv_pulse pulse pulse_b vddc vss sg13g2_inv_1

* REFERENCE
* 0.36 vddc, low-passed at 66 kHz (85 kHz at the fast corner): vddr settles at 0.9 vddc
xmp_div_en dtop enb vddc vddc sg13_lv_pmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u    $ about 50 Ohm, 0.3 % of the divider
xr_div_top dtop vt vss rppd w=1.5u l=88.6u    $ 16 kOhm: 5.7 kOhm at the tap, 25 ns on the filter cap; 1 um short of 0.36 for the switch
xr_div_bot vt vss vss rppd w=1.5u l=50.4u
xr_filter vt vref vss rhigh w=0.5u l=203u    $ 600 kOhm
xc_filter vref vss cap_cmim w=51.6u l=51.6u    $ 4 pF
* the pulse shorts the filter resistor: vref reaches the divider's value with the divider's 25 ns
xmn_bypass vt pulse vref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_bypass vt pulse_b vref vddc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* FEEDBACK
* 0.4 vddr; its 250 uA is also the least load, which keeps the mirrors fast with the path idle
xr_fb_top vddr vfb vss rppd w=4u l=39u
xr_fb_bot vfb vss vss rppd w=4u l=26u

* ERROR AMPLIFIER
* pmos pair with its inputs near 0.42 V, so the tail keeps 0.13 V at ss 125 C; output current into the sink's diode
xmp_tail tail pbias vddc vddc sg13_lv_pmos w=144u l=1u ng=48 as=21.75p ad=20.88p ps=164.5u pd=157.9u    $ 36x the bias: 200-250 uA, 1 mS in the pair for the load-step droop
xmp_ref n1 vref tail vddc sg13_lv_pmos w=20u l=0.3u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u    $ 6 uA/um: gm/Id about 8 at L 0.3 um
xmp_fb drive vfb tail vddc sg13_lv_pmos w=20u l=0.3u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
* the drive node sits at the small diode's 0.34-0.6 V: a Vdsat of 0.12-0.26 V keeps the mirror's output
* in saturation down to the idle path at ff 125 C, and 1 um keeps its current within a few uA of n1's
xmn_mirror n1 n1 vss vss sg13_lv_nmos w=32u l=1u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u    $ 4 uA/um at ff 125 C
xmn_mirror_out drive n1 vss vss sg13_lv_nmos w=32u l=1u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
* 1/16 more sink than the pair gives, so the integrator's pmos always has current to source
xmn_surplus drive n1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* INTEGRATOR
* an 8 uA amplifier on 0.5 pF adds current into the sink's diode, taking out most of the load regulation
* of the proportional path; vfb stays within -6 to +4 mV of vref from idle to 3 mA at every corner
xmp_tail_int tail_int pbias vddc vddc sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmp_int_fb n2 vfb tail_int vddc sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u    $ 1 um for gain
xmp_int_ref vint vref tail_int vddc sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmn_int_mirror n2 n2 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ n2 near vint's operating range, so the mirror's drains sit close
xmn_int_mirror_out vint n2 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xc_int vint vddc cap_cmim w=18.2u l=18.2u    $ 0.5 pF to vddc, so ripple on vddc leaves the vgs of xmp_int alone; with 1 pF the start took over 300 ns at ss -40 C
xmp_int drive vint vddc vddc sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_int_off vint en vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* PASS DRIVE
* two mirrors, 60x then 10x: the pass gate sits on a diode to vddc, so it follows vddc at every frequency
xmn_diode drive drive vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u    $ small gate, so this mirror stays fast with the path idle
xmn_sink pgate drive vss vss sg13_lv_nmos w=30u l=0.13u ng=10 as=5.22p ad=4.35p ps=39.48u pd=32.9u
xmn_drive_off drive enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_diode pgate pgate vddc vddc sg13_lv_pmos w=128u l=0.13u ng=16 as=20.88p ad=18.56p ps=149.2u pd=132.6u
xmp_gate_off pgate en vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* PASS DEVICE
* 3.2 mA with 0.1 vddc across it: in triode or at its edge at every corner (Vds 81 mV under Vdsat at
* ff 125 C 1.14 V), since a larger drop costs the dropout and the rail's users. Its conductance
* against the decoupling sets most of the 20 MHz rejection (17.7 dB at ff 125 C 1.14 V)
xmp_pass vddr pgate vddc vddc sg13_lv_pmos w=1280u l=0.13u ng=128 as=188.5p ad=185.6p ps=1338u pd=1317u
xmn_off vddr enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* DECOUPLING
* 3 x 200 pF of nmos gate (12.7 fF/um2 at 1.08 V) in 10 um fingers 4 um long: under 1 Ohm of channel in all.
* The 48000 um2 of gate is most of the block's area; MIM would take 8.5 times the gate's area
xmn_decap1 vss vddr vss vss sg13_lv_nmos w=4000u l=4u ng=400 as=582.9p ad=580p ps=4303u pd=4292u
xmn_decap2 vss vddr vss vss sg13_lv_nmos w=4000u l=4u ng=400 as=582.9p ad=580p ps=4303u pd=4292u
xmn_decap3 vss vddr vss vss sg13_lv_nmos w=4000u l=4u ng=400 as=582.9p ad=580p ps=4303u pd=4292u

* WIRE LOADS
xw_enb enb vss cparasitic c=4f
xw_pbias pbias vss cparasitic c=4f
xw_rb rb vss cparasitic c=1f
xw_nd nd vss cparasitic c=2f
xw_ndb ndb vss cparasitic c=1f
xw_pulse pulse vss cparasitic c=4f
xw_pulse_b pulse_b vss cparasitic c=4f
xw_dtop dtop vss cparasitic c=2f
xw_vt vt vss cparasitic c=4f
xw_vref vref vss cparasitic c=6f
xw_vfb vfb vss cparasitic c=4f
xw_tail tail vss cparasitic c=4f
xw_n1 n1 vss cparasitic c=2f
xw_drive drive vss cparasitic c=4f
xw_pgate pgate vss cparasitic c=20f
xw_tail_int tail_int vss cparasitic c=1f
xw_n2 n2 vss cparasitic c=1f
xw_vint vint vss cparasitic c=2f
.ends
