* char_mismatch: untrimmed offset of sampler copies at trim 16 with the kit's mismatch models

.param vref={vdd/2} tper=1250p

vdd vdd 0 {vdd}

* clock stand-in for the dsk_delay driver: each copy gets an inv_4 of its own, loaded as one sampler's
* CLK is in rx_bit, with the deserialiser's clock buffer and 10 fF of wire
vclk clksrc 0 pulse({vdd} 0 10p 40p 40p {tper/2-40p} {tper})

* vref stand-in with ladder impedance and decoupling
vinn refsrc 0 {vref}
rref refsrc inn 1k
cref inn 0 20p

vcal cal 0 0
vlow low 0 0

* 10 copies, each input from a 40 ohm driver into the 150 fF pad
vp0 src0 0 {vref}
rp0 src0 p0 40
cp0 p0 0 150f
rclk0 clksrc clkin0 100
xdrv0 clk0 clkin0 vdd 0 sg13g2_inv_4
xld0 ld0 clk0 vdd 0 sg13g2_buf_2
cw0 clk0 0 10f
xs0 vdd 0 p0 inn clk0 cal vdd vdd low low low low vdd q0 qb0 sampler
cq0 q0 0 8f
cqb0 qb0 0 8f
vp1 src1 0 {vref}
rp1 src1 p1 40
cp1 p1 0 150f
rclk1 clksrc clkin1 100
xdrv1 clk1 clkin1 vdd 0 sg13g2_inv_4
xld1 ld1 clk1 vdd 0 sg13g2_buf_2
cw1 clk1 0 10f
xs1 vdd 0 p1 inn clk1 cal vdd vdd low low low low vdd q1 qb1 sampler
cq1 q1 0 8f
cqb1 qb1 0 8f
vp2 src2 0 {vref}
rp2 src2 p2 40
cp2 p2 0 150f
rclk2 clksrc clkin2 100
xdrv2 clk2 clkin2 vdd 0 sg13g2_inv_4
xld2 ld2 clk2 vdd 0 sg13g2_buf_2
cw2 clk2 0 10f
xs2 vdd 0 p2 inn clk2 cal vdd vdd low low low low vdd q2 qb2 sampler
cq2 q2 0 8f
cqb2 qb2 0 8f
vp3 src3 0 {vref}
rp3 src3 p3 40
cp3 p3 0 150f
rclk3 clksrc clkin3 100
xdrv3 clk3 clkin3 vdd 0 sg13g2_inv_4
xld3 ld3 clk3 vdd 0 sg13g2_buf_2
cw3 clk3 0 10f
xs3 vdd 0 p3 inn clk3 cal vdd vdd low low low low vdd q3 qb3 sampler
cq3 q3 0 8f
cqb3 qb3 0 8f
vp4 src4 0 {vref}
rp4 src4 p4 40
cp4 p4 0 150f
rclk4 clksrc clkin4 100
xdrv4 clk4 clkin4 vdd 0 sg13g2_inv_4
xld4 ld4 clk4 vdd 0 sg13g2_buf_2
cw4 clk4 0 10f
xs4 vdd 0 p4 inn clk4 cal vdd vdd low low low low vdd q4 qb4 sampler
cq4 q4 0 8f
cqb4 qb4 0 8f
vp5 src5 0 {vref}
rp5 src5 p5 40
cp5 p5 0 150f
rclk5 clksrc clkin5 100
xdrv5 clk5 clkin5 vdd 0 sg13g2_inv_4
xld5 ld5 clk5 vdd 0 sg13g2_buf_2
cw5 clk5 0 10f
xs5 vdd 0 p5 inn clk5 cal vdd vdd low low low low vdd q5 qb5 sampler
cq5 q5 0 8f
cqb5 qb5 0 8f
vp6 src6 0 {vref}
rp6 src6 p6 40
cp6 p6 0 150f
rclk6 clksrc clkin6 100
xdrv6 clk6 clkin6 vdd 0 sg13g2_inv_4
xld6 ld6 clk6 vdd 0 sg13g2_buf_2
cw6 clk6 0 10f
xs6 vdd 0 p6 inn clk6 cal vdd vdd low low low low vdd q6 qb6 sampler
cq6 q6 0 8f
cqb6 qb6 0 8f
vp7 src7 0 {vref}
rp7 src7 p7 40
cp7 p7 0 150f
rclk7 clksrc clkin7 100
xdrv7 clk7 clkin7 vdd 0 sg13g2_inv_4
xld7 ld7 clk7 vdd 0 sg13g2_buf_2
cw7 clk7 0 10f
xs7 vdd 0 p7 inn clk7 cal vdd vdd low low low low vdd q7 qb7 sampler
cq7 q7 0 8f
cqb7 qb7 0 8f
vp8 src8 0 {vref}
rp8 src8 p8 40
cp8 p8 0 150f
rclk8 clksrc clkin8 100
xdrv8 clk8 clkin8 vdd 0 sg13g2_inv_4
xld8 ld8 clk8 vdd 0 sg13g2_buf_2
cw8 clk8 0 10f
xs8 vdd 0 p8 inn clk8 cal vdd vdd low low low low vdd q8 qb8 sampler
cq8 q8 0 8f
cqb8 qb8 0 8f
vp9 src9 0 {vref}
rp9 src9 p9 40
cp9 p9 0 150f
rclk9 clksrc clkin9 100
xdrv9 clk9 clkin9 vdd 0 sg13g2_inv_4
xld9 ld9 clk9 vdd 0 sg13g2_buf_2
cw9 clk9 0 10f
xs9 vdd 0 p9 inn clk9 cal vdd vdd low low low low vdd q9 qb9 sampler
cq9 q9 0 8f
cqb9 qb9 0 8f

.control
set num_threads=1
* every operating point here ends in gmin stepping, so the plain Newton attempt before it is skipped
option noopiter
let supply = @vdd[dc]
let vmid = supply / 2

* bisection on every copy at once; a high decision puts the threshold below the input
let lo = vector(10) * 0 - 64m
let hi = vector(10) * 0 + 64m
let tries = 0
while tries lt 7
  let mid = (lo + hi) / 2
  let level = vmid + mid[0]
  alter vp0 dc = $&level
  let level = vmid + mid[1]
  alter vp1 dc = $&level
  let level = vmid + mid[2]
  alter vp2 dc = $&level
  let level = vmid + mid[3]
  alter vp3 dc = $&level
  let level = vmid + mid[4]
  alter vp4 dc = $&level
  let level = vmid + mid[5]
  alter vp5 dc = $&level
  let level = vmid + mid[6]
  alter vp6 dc = $&level
  let level = vmid + mid[7]
  alter vp7 dc = $&level
  let level = vmid + mid[8]
  alter vp8 dc = $&level
  let level = vmid + mid[9]
  alter vp9 dc = $&level
  * the first evaluation starts from the operating point, so the second is read
  tran 50p 2100p
  meas tran r0 avg v(q0) from=2000p to=2100p
  set d0 = "$&r0"
  meas tran r1 avg v(q1) from=2000p to=2100p
  set d1 = "$&r1"
  meas tran r2 avg v(q2) from=2000p to=2100p
  set d2 = "$&r2"
  meas tran r3 avg v(q3) from=2000p to=2100p
  set d3 = "$&r3"
  meas tran r4 avg v(q4) from=2000p to=2100p
  set d4 = "$&r4"
  meas tran r5 avg v(q5) from=2000p to=2100p
  set d5 = "$&r5"
  meas tran r6 avg v(q6) from=2000p to=2100p
  set d6 = "$&r6"
  meas tran r7 avg v(q7) from=2000p to=2100p
  set d7 = "$&r7"
  meas tran r8 avg v(q8) from=2000p to=2100p
  set d8 = "$&r8"
  meas tran r9 avg v(q9) from=2000p to=2100p
  set d9 = "$&r9"
  setplot const
  destroy all
  let reads = vector(10)
  let reads[0] = $d0
  let reads[1] = $d1
  let reads[2] = $d2
  let reads[3] = $d3
  let reads[4] = $d4
  let reads[5] = $d5
  let reads[6] = $d6
  let reads[7] = $d7
  let reads[8] = $d8
  let reads[9] = $d9
  let high_read = reads gt vmid
  let hi = high_read * mid + (1 - high_read) * hi
  let lo = high_read * lo + (1 - high_read) * mid
  let tries = tries + 1
end
let offset_mv = (lo + hi) / 2 * 1000
let index = 0
while index lt 10
  let value = offset_mv[index]
  echo "offset_sample_mv = $&value"
  let index = index + 1
end
rusage all
.endc
.end
