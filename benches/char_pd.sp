* char_pd: detector gain and zero against the clock phase, comparator decision delay

vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}
vddcmp vddcmp 0 {vdd}

* VREFPD tap and the comparator at trim 16 on VINT
xref vdd 0 vref vrefpd rx_vref
vlow low 0 0
xcompare vddcmp 0 vint vrefpd cmp low low low low low low low vddcmp dec decb sampler
cdec dec 0 5f
cdecb decb 0 5f

* data through a 40 ohm source and a stand-in of the matching deskew cell's driver
rdata datasrc datain 40
xdata1 databuf datain vdd 0 sg13g2_inv_1
xdata2 d databuf vdd 0 sg13g2_inv_4
xwd d 0 cparasitic C=10f

* clocks through a stand-in of the phase-trim deskew cell's drivers
rclk clksrc clkin 50
rclkb clkbsrc clkbin 50
xclk1 clkn clkin vdd 0 sg13g2_inv_2
xclk2 clk clkn vdd 0 sg13g2_inv_4
xclkb1 clkbn clkbin vdd 0 sg13g2_inv_2
xclkb2 clkb clkbn vdd 0 sg13g2_inv_4
xwclk clk 0 cparasitic C=8f
xwclkb clkb 0 cparasitic C=8f

* word timing from a stand-in of pd_timer's output gates
ren ensrc enin 50
rrst rstsrc rstin 50
rcmp cmpsrc cmpin 50
xen1 enn enin vdd 0 sg13g2_inv_1
xen2 en enn vdd 0 sg13g2_inv_1
xrst1 rstn rstin vdd 0 sg13g2_inv_1
xrst2 rst rstn vdd 0 sg13g2_inv_1
xcmp1 cmpn cmpin vdd 0 sg13g2_inv_1
xcmp2 cmp cmpn vdd 0 sg13g2_inv_2

xcore vddpd 0 d clk clkb en rst vrefpd vint pd_core

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(d) v(clk) v(clkb) v(cmp) v(vint) v(vrefpd) v(dec) i(vddpd) i(vddcmp)
tran 20p {tstop} 0 {tmax}
wrdata pd.txt v(d) v(clk) v(clkb) v(cmp) v(vint) v(vrefpd) v(dec) i(vddpd) i(vddcmp)
rusage all
.endc
.end
