* char_sampler: offset against trim code, aperture and clock to q of the nominal sampler

.param vref={vdd/2} tper=1250p

vdd vdd 0 {vdd}

* clock stand-in for the dsk_delay driver: each copy gets an inv_4 of its own, loaded as one sampler's
* CLK is in rx_bit, with the deserialiser's clock buffer and 10 fF of wire; on a shared driver the
* slower edge nearly doubled the trip point at code 0
vclk clksrc 0 pulse({vdd} 0 10p 40p 40p {tper/2-40p} {tper})

* vref stand-in with ladder impedance and decoupling
vinn refsrc 0 {vref}
rref refsrc inn 1k
cref inn 0 20p

vcal cal 0 0
vlow low 0 0
vhigh high 0 {vdd}

* offset at codes 0, 16 and 31, each input from a 40 ohm driver into the 150 fF pad
vp0 p0src 0 {vref}
rp0 p0src p0 40
cp0 p0 0 150f
rclk0 clksrc clkin0 100
xdrv0 clk0 clkin0 vdd 0 sg13g2_inv_4
xld0 ld0 clk0 vdd 0 sg13g2_buf_2
cw0 clk0 0 10f
xs0 vdd 0 p0 inn clk0 cal vdd vdd low low low low low q0 qb0 sampler
vp16 p16src 0 {vref}
rp16 p16src p16 40
cp16 p16 0 150f
rclk16 clksrc clkin16 100
xdrv16 clk16 clkin16 vdd 0 sg13g2_inv_4
xld16 ld16 clk16 vdd 0 sg13g2_buf_2
cw16 clk16 0 10f
xs16 vdd 0 p16 inn clk16 cal vdd vdd low low low low high q16 qb16 sampler
vp31 p31src 0 {vref}
rp31 p31src p31 40
cp31 p31 0 150f
rclk31 clksrc clkin31 100
xdrv31 clk31 clkin31 vdd 0 sg13g2_inv_4
xld31 ld31 clk31 vdd 0 sg13g2_buf_2
cw31 clk31 0 10f
xs31 vdd 0 p31 inn clk31 cal vdd vdd high high high high high q31 qb31 sampler

* detector comparator's 7-bit codes 63 to 66 (c5 15 TH TQ high, c5 16 both low, c5 16 TQ high, c5 16 TH high),
* each clocked by an inv_4 of its own as pd_timer's CMP drives it
* each copy gets a reference of its own, because on a shared one their kick-back moved all four
* by 0.5 mV at fast and one step by a bracket
vclkf clkfsrc 0 pulse({vdd} 0 10p 40p 40p {tper/2-40p} {tper})
vinnf63 refsrcf63 0 {vref}
rreff63 refsrcf63 innf63 1k
creff63 innf63 0 20p
vf63 f63src 0 {vref}
rf63 f63src f63 40
cf63 f63 0 150f
rclkf63 clkfsrc clkfin63 100
xdrvf63 clkf63 clkfin63 vdd 0 sg13g2_inv_4
xf63 vdd 0 f63 innf63 clkf63 cal high high high high high high low qf63 qbf63 sampler
vinnf64 refsrcf64 0 {vref}
rreff64 refsrcf64 innf64 1k
creff64 innf64 0 20p
vf64 f64src 0 {vref}
rf64 f64src f64 40
cf64 f64 0 150f
rclkf64 clkfsrc clkfin64 100
xdrvf64 clkf64 clkfin64 vdd 0 sg13g2_inv_4
xf64 vdd 0 f64 innf64 clkf64 cal low low low low low low high qf64 qbf64 sampler
vinnf65 refsrcf65 0 {vref}
rreff65 refsrcf65 innf65 1k
creff65 innf65 0 20p
vf65 f65src 0 {vref}
rf65 f65src f65 40
cf65 f65 0 150f
rclkf65 clkfsrc clkfin65 100
xdrvf65 clkf65 clkfin65 vdd 0 sg13g2_inv_4
xf65 vdd 0 f65 innf65 clkf65 cal high low low low low low high qf65 qbf65 sampler
vinnf66 refsrcf66 0 {vref}
rreff66 refsrcf66 innf66 1k
creff66 innf66 0 20p
vf66 f66src 0 {vref}
rf66 f66src f66 40
cf66 f66 0 150f
rclkf66 clkfsrc clkfin66 100
xdrvf66 clkf66 clkfin66 vdd 0 sg13g2_inv_4
xf66 vdd 0 f66 innf66 clkf66 cal low high low low low low high qf66 qbf66 sampler

* aperture: a step from 90 mV below to 10 mV above the threshold, and the reverse
vae_base ae_base 0 {vref}
vae_step ae_src ae_base pulse(-90m 10m 1.2n 20p 20p 10n 20n)
rae ae_src ae 40
cae ae 0 150f
rclkae clksrc clkinae 100
xdrvae clkae clkinae vdd 0 sg13g2_inv_4
xldae ldae clkae vdd 0 sg13g2_buf_2
cwae clkae 0 10f
xae vdd 0 ae inn clkae cal vdd vdd low low low low high qae qbae sampler
val_base al_base 0 {vref}
val_step al_src al_base pulse(-10m 90m 1.2n 20p 20p 10n 20n)
ral al_src al 40
cal_pad al 0 150f
rclkal clksrc clkinal 100
xdrval clkal clkinal vdd 0 sg13g2_inv_4
xldal ldal clkal vdd 0 sg13g2_buf_2
cwal clkal 0 10f
xal vdd 0 al inn clkal cal vdd vdd low low low low high qal qbal sampler

* clock to q at 10 mV: low for the first evaluation, high for the second, low for the third
vcq_base cq_base 0 {vref}
vcq_step cq_src cq_base pwl(0 -10m 0.9n -10m 0.95n 10m 1.9n 10m 1.95n -10m)
rcq cq_src cq 40
ccq cq 0 150f
rclkcq clksrc clkincq 100
xdrvcq clkcq clkincq vdd 0 sg13g2_inv_4
xldcq ldcq clkcq vdd 0 sg13g2_buf_2
cwcq clkcq 0 10f
xcq vdd 0 cq inn clkcq cal vdd vdd low low low low high qcq qbcq sampler

* deser flop input and wire on every output
cq0 q0 0 8f
cqb0 qb0 0 8f
cq16 q16 0 8f
cqb16 qb16 0 8f
cq31 q31 0 8f
cqb31 qb31 0 8f
cqf63 qf63 0 8f
cqbf63 qbf63 0 8f
cqf64 qf64 0 8f
cqbf64 qbf64 0 8f
cqf65 qf65 0 8f
cqbf65 qbf65 0 8f
cqf66 qf66 0 8f
cqbf66 qbf66 0 8f
cqae qae 0 8f
cqbae qbae 0 8f
cqal qal 0 8f
cqbal qbal 0 8f
cqcq qcq 0 8f
cqbcq qbcq 0 8f

.control
set num_threads=1
* every operating point here ends in gmin stepping, so the plain Newton attempt before it is skipped
option noopiter
let supply = @vdd[dc]
let vmid = supply / 2

* offsets by bisection, every copy at once; a high decision puts the threshold below the input
* codes 0 and 31 get a wide window, because code 0 lies below -180 mV at fast, and the copies
* about mid-code narrow ones, for the resolution of the trim steps there
let window = vector(7)
let window[0] = 288m
let window[1] = 24m
let window[2] = 288m
let window[3] = 12m
let window[4] = 12m
let window[5] = 12m
let window[6] = 12m
let lo = -window
let hi = window
let tries = 0
let offset_tries = 8
while tries lt offset_tries
  let mid = (lo + hi) / 2
  let level = vmid + mid[0]
  alter vp0 dc = $&level
  let level = vmid + mid[1]
  alter vp16 dc = $&level
  let level = vmid + mid[2]
  alter vp31 dc = $&level
  let level = vmid + mid[3]
  alter vf63 dc = $&level
  let level = vmid + mid[4]
  alter vf64 dc = $&level
  let level = vmid + mid[5]
  alter vf65 dc = $&level
  let level = vmid + mid[6]
  alter vf66 dc = $&level
  * the first evaluation starts from the operating point, so the second is read
  tran 50p 2100p
  meas tran r0 avg v(q0) from=2000p to=2100p
  meas tran r16 avg v(q16) from=2000p to=2100p
  meas tran r31 avg v(q31) from=2000p to=2100p
  meas tran rf63 avg v(qf63) from=2000p to=2100p
  meas tran rf64 avg v(qf64) from=2000p to=2100p
  meas tran rf65 avg v(qf65) from=2000p to=2100p
  meas tran rf66 avg v(qf66) from=2000p to=2100p
  set d0 = "$&r0"
  set d16 = "$&r16"
  set d31 = "$&r31"
  set df63 = "$&rf63"
  set df64 = "$&rf64"
  set df65 = "$&rf65"
  set df66 = "$&rf66"
  setplot const
  destroy all
  let reads = vector(7)
  let reads[0] = $d0
  let reads[1] = $d16
  let reads[2] = $d31
  let reads[3] = $df63
  let reads[4] = $df64
  let reads[5] = $df65
  let reads[6] = $df66
  let high_read = reads gt vmid
  let hi = high_read * mid + (1 - high_read) * hi
  let lo = high_read * lo + (1 - high_read) * mid
  let tries = tries + 1
end
let offsets = (lo + hi) / 2
let offset16 = offsets[1]

* the 7-bit copies idle in precharge from here, so their clock edges add no time steps to the searches below
alter @vclkf[pulse] = [ $&supply $&supply 10p 40p 40p 585p 1250p ]

* sampling instants by bisection on the step time about the second clock edge
let bases = vmid + offset16
alter vae_base dc = $&bases
alter val_base dc = $&bases
alter vcq_base dc = $&bases
let early = vector(2) * 0 + 1000p
let late = vector(2) * 0 + 1600p
let tries = 0
while tries lt 9
  let when = (early + late) / 2
  let at = when[0]
  alter @vae_step[pulse] = [ -90m 10m $&at 20p 20p 10n 20n ]
  let at = when[1]
  alter @val_step[pulse] = [ -10m 90m $&at 20p 20p 10n 20n ]
  tran 50p 2100p
  meas tran rae avg v(qae) from=2000p to=2100p
  meas tran ral avg v(qal) from=2000p to=2100p
  set dae = "$&rae"
  set dal = "$&ral"
  setplot const
  destroy all
  let reads = vector(2)
  let reads[0] = $dae
  let reads[1] = $dal
  * a high decision means the step came early enough to win
  let high_read = reads gt vmid
  let early = high_read * when + (1 - high_read) * early
  let late = high_read * late + (1 - high_read) * when
  let tries = tries + 1
end
let instants = (early + late) / 2

let offset_mv = offsets * 1000
let window_mv = window * 1000
let offset_code0_mv = offset_mv[0]
let offset_code16_mv = offset_mv[1]
let offset_code31_mv = offset_mv[2]
let offset_fine63_mv = offset_mv[3]
let offset_fine64_mv = offset_mv[4]
let offset_fine65_mv = offset_mv[5]
let offset_fine66_mv = offset_mv[6]
let window_code0_mv = window_mv[0]
let window_code16_mv = window_mv[1]
let window_code31_mv = window_mv[2]
let window_fine63_mv = window_mv[3]
let window_fine64_mv = window_mv[4]
let window_fine65_mv = window_mv[5]
let window_fine66_mv = window_mv[6]
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code16_mv = $&offset_code16_mv"
echo "offset_code31_mv = $&offset_code31_mv"
echo "offset_fine63_mv = $&offset_fine63_mv"
echo "offset_fine64_mv = $&offset_fine64_mv"
echo "offset_fine65_mv = $&offset_fine65_mv"
echo "offset_fine66_mv = $&offset_fine66_mv"
echo "window_code0_mv = $&window_code0_mv"
echo "window_code16_mv = $&window_code16_mv"
echo "window_code31_mv = $&window_code31_mv"
echo "window_fine63_mv = $&window_fine63_mv"
echo "window_fine64_mv = $&window_fine64_mv"
echo "window_fine65_mv = $&window_fine65_mv"
echo "window_fine66_mv = $&window_fine66_mv"
echo "offset_tries = $&offset_tries"
let aperture_ps = (instants[1] - instants[0]) * 1e12
echo "aperture_ps = $&aperture_ps"
let instant_ps = (instants[0] + instants[1]) / 2 * 1e12

* clock edge and clock to q at 10 mV, which only training reads
if {clock_to_q}
  tran 10p 4000p
  meas tran clk2 when v(clkcq)=vmid rise=2
  meas tran clk3 when v(clkcq)=vmid rise=3
  meas tran clkae2 when v(clkae)=vmid rise=2
  meas tran qrise when v(qcq)=vmid rise=1 from=1000p
  meas tran qfall when v(qcq)=vmid fall=1 from=2400p
  let rise_ps = (qrise - clk2) * 1e12
  let fall_ps = (qfall - clk3) * 1e12
  let sample_delay_ps = const.instant_ps - clkae2 * 1e12
  echo "clk_to_q_rise_ps = $&rise_ps"
  echo "clk_to_q_fall_ps = $&fall_ps"
  echo "sample_delay_ps = $&sample_delay_ps"
end

rusage all
.endc
.end
