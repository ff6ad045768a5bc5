.subckt clkbuf in out vddr vss
* TAPER
* four stages, 3 to 4 each, from 9 um to the 0.5 pF load
xmn_s1 s1 in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmp_s1 s1 in vddr vddr sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmn_s2 s2 s1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xmp_s2 s2 s1 vddr vddr sg13_lv_pmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
xmn_s3 s3 s2 vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=51.48u pd=42.9u
xmp_s3 s3 s2 vddr vddr sg13_lv_pmos w=80u l=0.13u ng=20 as=12.76p ad=11.6p ps=94.38u pd=85.8u $ sharp input edge for the last stage
xmn_s4 out s3 vss vss sg13_lv_nmos w=120u l=0.13u ng=30 as=18.56p ad=17.4p ps=137.28u pd=128.7u $ 100 um gave 60.7 ps edges into 0.5 pF at the slow corner
xmp_s4 out s3 vddr vddr sg13_lv_pmos w=240u l=0.13u ng=60 as=35.96p ad=34.8p ps=265.98u pd=257.4u $ twice the NMOS for equal edges
* WIRE LOAD
xc_s1 s1 vss cparasitic c=1f
xc_s2 s2 vss cparasitic c=2f
xc_s3 s3 vss cparasitic c=4f
.ends
