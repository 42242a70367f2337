* sampler: clock to q at 10 mV, supply current and input capacitance

.param vref={vdd/2} vin=10m tper=1250p
.param tr1={tper+100p} tr2={2*tper+100p} tr3={3*tper+100p}

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* clock stand-in for the dsk_delay driver
vclk clksrc 0 pulse({vdd} 0 200p 40p 40p {tper/2-40p} {tper})
rclk clksrc clkin 100
xdrv clk clkin vdd 0 sg13g2_inv_4

* 40 ohm driver into the 150 fF pad, the input steps while clk is low
vinp padsrc 0 pwl(0 {vref+vin} {tr1} {vref+vin} {tr1+50p} {vref-vin} {tr2} {vref-vin} {tr2+50p} {vref+vin}
+ {tr3} {vref+vin} {tr3+50p} {vref-vin})
rpad padsrc inp 40
cpad inp 0 150f

* vref stand-in with ladder impedance and decoupling
vref refsrc 0 {vref}
rref refsrc inn 1k
cref inn 0 20p

* code 15, the code nearest zero offset without mismatch
vcal cal 0 0
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0

xsmp vdds 0 inp inn clk cal vdds vdds t0 t1 t2 t3 t4 q qb sampler

* deser flop on q, a like dummy on qb
xflop fq fqn 0 q vdd vdd 0 sg13g2_dfrbp_1
xdum dq dqn 0 qb vdd vdd 0 sg13g2_dfrbp_1
cwq q 0 5f
cwqb qb 0 5f

* second instance for input capacitance by ac at both clock levels
vcinp cinp 0 dc {vref} ac 1
vcclk cclk 0 dc 0 ac 0
xcap vdd 0 cinp inn cclk cal vdd vdd t0 t1 t2 t3 t4 cq cqb sampler
vclkac aclk 0 dc 0 ac 1
xclk vdd 0 inn inn aclk cal vdd vdd t0 t1 t2 t3 t4 aq aqb sampler

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2

tran 5p 5200p
meas tran rise2 when v(clk)=half rise=2
meas tran rise3 when v(clk)=half rise=3
meas tran rise4 when v(clk)=half rise=4
meas tran qfall when v(q)=half fall=1 from=rise2
meas tran qrise when v(q)=half rise=1 from=rise3
meas tran qfall2 when v(q)=half fall=1 from=rise4
meas tran iavg avg i(vdds) from=rise2 to=rise4
let fall_ps = (qfall - rise2) * 1e12
let rise_ps = (qrise - rise3) * 1e12
let fall2_ps = (qfall2 - rise4) * 1e12
let clk_to_q_ps = fall_ps
if rise_ps gt clk_to_q_ps
  let clk_to_q_ps = rise_ps
end
if fall2_ps gt clk_to_q_ps
  let clk_to_q_ps = fall2_ps
end
let idd_ua = -iavg * 1e6
echo "q_rise_ps = $&rise_ps"
echo "q_fall_ps = $&fall_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "idd_ua = $&idd_ua"

* precharge, then evaluation with the outputs settled
ac lin 1 800meg 800meg
let cin_low_ff = -imag(i(vcinp)) / (2 * pi * 800e6) * 1e15
let cclk_low_ff = -imag(i(vclkac)) / (2 * pi * 800e6) * 1e15
echo "cin_low_ff = $&cin_low_ff"
echo "cclk_low_ff = $&cclk_low_ff"
alter vcclk dc = supply
alter vclkac dc = supply
ac lin 1 800meg 800meg
let cin_high_ff = -imag(i(vcinp)) / (2 * pi * 800e6) * 1e15
let cclk_high_ff = -imag(i(vclkac)) / (2 * pi * 800e6) * 1e15
echo "cin_high_ff = $&cin_high_ff"
echo "cclk_high_ff = $&cclk_high_ff"
.endc
.end
