.subckt pw_core in clk en vc out vddr vss
xfall in pulse vddr vss pw_fall
xdelay out vc dly vddr vss pw_delay
xrise dly out up2 vddr vss pw_rise
xctrl pulse up2 en out vddr vss pw_ctrl
xpump clk en vc vddr vss pw_pump
.ends
