.subckt cml_div2 inp inn outp outn ibias vddc vss

* TAIL MIRROR
* 100 uA diode, 10x tails: about 0.9 mA a latch at typical; wide tails keep Vdsat near 0.1 V
xmn_diode ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmn_tailm tailm ibias vss vss sg13_lv_nmos w=80u l=0.5u ng=40 as=16.2p ad=15.2p ps=103.2u pd=95.2u
xmn_tails tails ibias vss vss sg13_lv_nmos w=80u l=0.5u ng=40 as=16.2p ad=15.2p ps=103.2u pd=95.2u

* CLOCK INPUTS
* AC-coupled and biased at 0.9 V: tails keep 0.3 V of headroom
xr_ctop vddc clkbias vss rppd w=0.5u l=24u
xr_cbot clkbias vss vss rppd w=0.5u l=72u
xc_cbias clkbias vss cap_cmim w=18u l=18u
* 0.3 pF: most of the tank swing reaches the 24u clock gates
xc_inp inp clkp cap_cmim w=14.1u l=14.1u
xc_inn inn clkn cap_cmim w=14.1u l=14.1u
xr_inp clkbias clkp vss rppd w=0.5u l=19.2u
xr_inn clkbias clkn vss rppd w=0.5u l=19.2u

* MASTER LATCH
* transparent while clkp is high; copies outn
* 800 Ohm loads: the latches' own rate falls low enough to divide 0.15 V at 3.4 GHz at the slow corner
xr_mp vddc qm vss rppd w=2u l=6.1u
xr_mn vddc qmb vss rppd w=2u l=6.1u
xmn_mclk dm clkp tailm vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=34.64u pd=27.04u
xmn_mhld hm clkn tailm vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=34.64u pd=27.04u
xmn_md1 qmb outn dm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn_md2 qm outp dm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn_mh1 qmb qm hm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn_mh2 qm qmb hm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* SLAVE LATCH
* transparent while clkn is high; outp follows qm
xr_sp vddc outp vss rppd w=2u l=6.1u
xr_sn vddc outn vss rppd w=2u l=6.1u
xmn_sclk ds clkn tails vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=34.64u pd=27.04u
xmn_shld hs clkp tails vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=34.64u pd=27.04u
xmn_sd1 outn qm ds vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn_sd2 outp qmb ds vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn_sh1 outn outp hs vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn_sh2 outp outn hs vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* WIRE LOADS
xw_ibias ibias vss cparasitic c=4f
xw_tailm tailm vss cparasitic c=2f
xw_tails tails vss cparasitic c=2f
xw_clkbias clkbias vss cparasitic c=2f
xw_clkp clkp vss cparasitic c=3f
xw_clkn clkn vss cparasitic c=3f
xw_dm dm vss cparasitic c=2f
xw_hm hm vss cparasitic c=2f
xw_ds ds vss cparasitic c=2f
xw_hs hs vss cparasitic c=2f
xw_qm qm vss cparasitic c=5f
xw_qmb qmb vss cparasitic c=5f
xw_outp outp vss cparasitic c=5f
xw_outn outn vss cparasitic c=5f
.ends
