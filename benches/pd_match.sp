* pd_match: up and down currents of pd_core with VINT held below, at and above VREFPD

.param ui=625p edge=50p swing=150m
.param tstop={41*ui}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}

* VREFPD at the reference tap's level
vvrefpd vrefpd 0 {vdd/2}

* data toggles every 6 ui, midway between clock edges
vdata datasrc 0 pulse(0 {vdd} {4*ui-edge/2} {edge} {edge} {6*ui-edge} {12*ui})
rdata datasrc datain 40
xdata1 databuf datain vdd 0 sg13g2_inv_1
xdata2 d databuf vdd 0 sg13g2_inv_4
xwd d 0 cparasitic C=10f

* clocks through a stand-in of the phase-trim deskew cell's drivers
vclk clksrc 0 pulse(0 {vdd} {ui/2-edge/2} {edge} {edge} {ui-edge} {2*ui})
vclkb clkbsrc 0 pulse({vdd} 0 {ui/2-edge/2} {edge} {edge} {ui-edge} {2*ui})
rclk clksrc clkin 50
rclkb clkbsrc clkbin 50
xclk1 clkn clkin vdd 0 sg13g2_inv_2
xclk2 clk clkn vdd 0 sg13g2_inv_4
xclkb1 clkbn clkbin vdd 0 sg13g2_inv_2
xclkb2 clkb clkbn vdd 0 sg13g2_inv_4
xwclk clk 0 cparasitic C=8f
xwclkb clkb 0 cparasitic C=8f

* enable held high and reset low by stand-ins of pd_timer's output gates
ven ensrc 0 {vdd}
vrst rstsrc 0 0
ren ensrc enin 50
rrst rstsrc rstin 50
xen1 enn enin vdd 0 sg13g2_inv_1
xen2 en enn vdd 0 sg13g2_inv_1
xrst1 rstn rstin vdd 0 sg13g2_inv_1
xrst2 rst rstn vdd 0 sg13g2_inv_1

* vint held at vrefpd - swing, vrefpd, vrefpd + swing, two transitions each
vhold vint 0 pwl(0 {vdd/2-swing} {15.5*ui} {vdd/2-swing} {15.5*ui+edge} {vdd/2}
+ {27.5*ui} {vdd/2} {27.5*ui+edge} {vdd/2+swing})

xcore vddpd 0 d clk clkb en rst vrefpd vint pd_core

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(d) v(clk) v(vint) v(vrefpd) i(vhold) i(vddpd)
tran 5p $&tstop 0 20p
wrdata pd_match.txt v(d) v(clk) v(vint) v(vrefpd) i(vhold) i(vddpd)
* ngspice's rusage reports wall time, so the process's own CPU time is read from /proc
echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`
.endc
.end
