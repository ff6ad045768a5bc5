.subckt pw_fall in pulse vddr vss
* falling-edge differentiator after Fig. 6 of "A Fast-Locking, Low-Jitter Pulsewidth Control Loop for High-Speed ADC":
* NOR of the inverted input and the delayed input
* INVERTED INPUT
xmn_inv inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one gate ahead of the NOR: pulse starts on in's rising edge
xmp_inv inb in vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS for equal edges
* DELAYED INPUT
* four stages set the pulse width, about 150 ps typical
xmn_d1 d1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverters, 4 delays
xmp_d1 d1 in vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn_d2 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_d2 d2 d1 vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn_d3 d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_d3 d3 d2 vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn_d4 ind d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp_d4 ind d3 vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* NOR
xmn_a pulse inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ pulse drives the 2 um set device of pw_ctrl
xmn_b pulse ind vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_a norm ind vddr vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ series pair, 4x the NMOS for a fast rise
xmp_b pulse inb norm vddr sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ inb nearest the output: first to switch
.ends
