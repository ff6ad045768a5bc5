.subckt tspc_div2 clk out outb vddr vss

* INPUT STAGE
* transparent while clk is low: s1 = not qb
xmp_in n1 qb vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ two in series: 2x the nmos
xmp_clk1 s1 clk n1 vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_in s1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* PRECHARGE STAGE
* precharged while clk is low, evaluates not s1 on the rising edge
xmp_pre s2 clk vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_eval s2 s1 n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      $ stack of two: discharge within 0.2 ns at ss 125 C
xmn_clk2 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* OUTPUT STAGE
* qb = not s2 while clk is high, held while clk is low
xmp_out qb s2 vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_clk3 qb clk n3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_out n3 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* OUTPUT BUFFERS
* qb is dynamic: one small inverter is its only load besides the feedback
xmn_buf out qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ drives the next stage's 8 um of clock gates
xmp_buf out qb vddr vddr sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmn_bufb outb out vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
xmp_bufb outb out vddr vddr sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u

* WIRE LOADS
xw_n1 n1 vss cparasitic c=1f
xw_s1 s1 vss cparasitic c=2f
xw_s2 s2 vss cparasitic c=2f
xw_n2 n2 vss cparasitic c=1f
xw_n3 n3 vss cparasitic c=1f
xw_qb qb vss cparasitic c=3f
xw_out out vss cparasitic c=4f
xw_outb outb vss cparasitic c=2f
.ends
