.subckt refbuf in out vdda vss
* FIRST STAGE
xmn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 2x input load of a kit inv_1, 15 ps fall into stage 2
xmp1 mid in vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2:1 for equal edges
* SECOND STAGE
xmn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u $ fanout 2, drives the detector's two clock pins and routing
xmp2 out mid vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.16p ad=2.32p ps=8.58u pd=18.32u
* WIRE LOADS
xcw1 mid vss cparasitic c=1f
xcw2 out vss cparasitic c=6f $ 30 um route to the detector
.ends
