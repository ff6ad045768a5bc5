copwcl fit: creg start-up into the divider path's load
{header}

* SUPPLY AND ENABLE
vddc vddc 0 {vdd}
ven en 0 pwl(0 0 {enable} 0 {enable_end} {vdd})
xcreg en vddr vddc 0 creg

* LOAD
* the path before the corrector runs: about 1 mA and its switched capacitance
rload vddr 0 1.08k
cload vddr 0 20p

.option method=trap
.save v(en) v(vddr)
.control
set num_threads=1
tran 0.2n {stop} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata {waves} v(en) v(vddr)
.endc
.end
