.subckt cml2cmos inp inn out vddr vss

* INPUT COUPLING
* 150 fF against about 8 fF of gate keeps over 90 % of the CML swing
xc_inp inp ap cap_cmim w=10u l=10u
xc_inn inn an cap_cmim w=10u l=10u

* INPUT STAGES
* NMOS common-source stages with always-on PMOS loads, each gate self-biased at its own drain. An
* inverter at its trip point starves at ss, -40 C, where both thresholds are 0.52 V on a 0.99 V
* rail, so the loads take their gates to vss and the NMOS alone sets the bias
xr_fbp ap yp vss rhigh w=0.5u l=13.5u    $ 40 kOhm: high-pass corner near 0.1 GHz with the stage's gain
xr_fbn an yn vss rhigh w=0.5u l=13.5u
xmn_ap yp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ rests at 0.82 V at ss, -40 C; 0.24 V a side in at 2.4 GHz gives 0.29 V out
xmp_ap yp vss vddr vddr sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u    $ triode load, 0.17 V across it at ss, -40 C
xmn_an yn an vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_an yn vss vddr vddr sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* GAIN STAGES
* DC-coupled from the input stages; a load of 1.8 um rests the output near 0.58 V, at the driver's
* trip point, and at ss, -40 C it swings 0.82 V pp at 2.4 GHz. No keeper between the halves: at ss, -40 C a keeper latched
* the old stage below 0.22 V a side
xmn_bp zp yp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_bp zp vss vddr vddr sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u    $ sets the chain's speed at ss, wcs, -40 C against the duty at ff
xmn_bn zn yn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_bn zn vss vddr vddr sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u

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
