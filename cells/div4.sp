.subckt div4 clk rst_n out q1 q0 vddr vss

* JOHNSON COUNTER
* states q1 q0 = 00 01 11 10: one bit changes a clock, so the count reads as Gray code
xff0 q0 q0b clk q1b rst_n vddr vss sg13g2_dfrbp_1
xff1 q1 q1b clk q0 rst_n vddr vss sg13g2_dfrbp_1

* OUTPUT
* out is q1 through one inverter from q1b, so the pfd's clock pin does not load q1. It is an inv_4
* because the pfd's flip-flops need equally sharp clocks: a kit buf_1 in its place gave 130 ps edges
* (20-80 %) at the pfd against the reference's 20 ps, dn came 45 ps later than up, and the loop
* settled 60-80 ps off. The inv_4 gives 44 ps edges and a 7 ps skew.
xinv_out out q1b vddr vss sg13g2_inv_4

* WIRE LOADS
xw_q0b q0b vss cparasitic c=1f
xw_q1b q1b vss cparasitic c=4f
xw_q0 q0 vss cparasitic c=4f
xw_q1 q1 vss cparasitic c=4f
xw_out out vss cparasitic c=6f
.ends
