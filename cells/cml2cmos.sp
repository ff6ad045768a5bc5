.subckt cml2cmos inp inn out vddr vss

* INPUT COUPLING
* 150 fF against about 11 fF of inverter input keeps 93 % of the CML swing
xc_inp inp ap cap_cmim w=10u l=10u
xc_inn inn an cap_cmim w=10u l=10u

* SELF-BIASED INVERTERS
* each input sits at its own inverter's trip point, so the duty does not follow the CML common mode
xr_fbp ap yp vss rhigh w=0.5u l=13.5u    $ 40 kOhm: high-pass corner near 0.1 GHz with the gain's Miller factor
xr_fbn an yn vss rhigh w=0.5u l=13.5u
xmn_sbp yp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_sbp yp ap vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_sbn yn an vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_sbn yn an vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* GAIN STAGE
xmn_gp zp yp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_gp zp yp vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_gn zn yn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_gn zn yn vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* CROSS-COUPLED KEEPER
* a quarter of the gain stage: pulls the two halves into antiphase. At ss, 1.14 V, -40 C it holds
* them latched below about 0.22 V of drive a side, where cml_div2 gives 0.29 V
xmn_lp zp zn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_lp zp zn vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn_ln zn zp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_ln zn zp vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* OUTPUT DRIVER
* drives the first tspc_div2's 8 um of clock gates
xmn_out out zn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_out out zn vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* equal load on the other half keeps the two halves' delays equal
xmn_dummy dummy zp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_dummy dummy zp vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* WIRE LOADS
xw_ap ap vss cparasitic c=2f
xw_an an vss cparasitic c=2f
xw_yp yp vss cparasitic c=2f
xw_yn yn vss cparasitic c=2f
xw_zp zp vss cparasitic c=3f
xw_zn zn vss cparasitic c=3f
xw_dummy dummy vss cparasitic c=4f
xw_out out vss cparasitic c=4f
.ends
