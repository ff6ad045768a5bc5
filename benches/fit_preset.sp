copwcl fit: preset of the loop filter onto the bias block's vmid
{header}

* SUPPLIES
vdda vdda 0 {vdd}
vpreset preset 0 pwl(0 0 {switch} 0 {switch_end} {vdd})

* BIAS AND FILTER
xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias
xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xlf vctrl preset vmid vdda 0 lf
xw_vctrl vctrl 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=20f

* the filter starts at the window's low end, as the pump left it
.ic v(vctrl)={start} v(xlf.nz)={start}
.option method=trap
.save v(preset) v(vctrl) v(xlf.nz) v(vmid)
.control
set num_threads=1
tran 0.2n {stop} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata {waves} v(preset) v(vctrl) v(xlf.nz) v(vmid)
.endc
.end
