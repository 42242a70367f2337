delays: deskew and centring delay against code, each loaded by its next stage

vdd vdd 0 {vdd}

* strobe from a real gate edge
vstrobe source 0 pulse(0 {vdd} 100p 50p 50p 575p 1250p)
rsource source source_r 50
xsource1 source_mid source_r vdd 0 sg13g2_inv_1
xsource2 ctr_in source_mid vdd 0 sg13g2_inv_2

* centring delay into the byte's eight deskew inputs, one inv_1 each, and the spine
xctr vdd 0 ctr_in c0 c1 c2 c3 c4 c5 c6 c7 strobe ctr_delay
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
xspine strobe 0 cparasitic c=60f
xinputs vdd 0 strobe deskew_inputs
.subckt deskew_inputs vdd vss strobe
x1 n1 strobe vdd vss sg13g2_inv_1
x2 n2 strobe vdd vss sg13g2_inv_1
x3 n3 strobe vdd vss sg13g2_inv_1
x4 n4 strobe vdd vss sg13g2_inv_1
x5 n5 strobe vdd vss sg13g2_inv_1
x6 n6 strobe vdd vss sg13g2_inv_1
x7 n7 strobe vdd vss sg13g2_inv_1
x8 n8 strobe vdd vss sg13g2_inv_1
.ends

* deskew fed like ctr_delay's output drives it, with DQ0's clock loads
xdrive1 drive_mid source_r vdd 0 sg13g2_inv_1
xdrive2 dsk_in drive_mid vdd 0 sg13g2_inv_4
xdsk_spine dsk_in 0 cparasitic c=60f
xdsk vdd 0 dsk_in d0 d1 d2 d3 d4 clk clkb dsk_delay
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
xloads vdd 0 clk clkb clock_loads

* two samplers, the deserialiser's clock buffers and the phase-trim deskew input
.subckt clock_loads vdd vss clk clkb
vinp inp vss 0.65
vinn inn vss 0.6
xeven vdd vss inp inn clk vss vss vss vss vss vdd even evenb sampler
xodd vdd vss inp inn clkb vss vss vss vss vss vdd odd oddb sampler
xdeser_clk deser_clk clk vdd vss sg13g2_buf_2
xdeser_clkb deser_clkb clkb vdd vss sg13g2_buf_2
xtrim trim clk vdd vss sg13g2_inv_1
xw_clk clk vss cparasitic c=10f
xw_clkb clkb vss cparasitic c=10f
.ends

.control
set num_threads=1
save v(vdd) v(ctr_in) v(strobe) v(dsk_in) v(clk) v(clkb)
op
let vsup = v(vdd)
setplot const
let half = op1.vsup/2
let supply = op1.vsup
destroy all

* one code pair a step: every deskew code, and every centring step of section 1 with every carry
compose dsk_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31
compose ctr_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 63 64 95 96 127 128 159 160 191 192 223 224 254 255
let steps = length(ctr_codes)

* failed measures stay at -1e6
let dsk_rise = vector(steps)*0 - 1e6
let dsk_fall = vector(steps)*0 - 1e6
let dsk_skew = vector(steps)*0 - 1e6
let ctr_rise = vector(steps)*0 - 1e6
let ctr_fall = vector(steps)*0 - 1e6

* second strobe period, because the first edge after the operating point is not settled
let last = 3000
let index = 0
while index < steps
  let rest = dsk_codes[index]
  foreach bit vd0 vd1 vd2 vd3 vd4
    let level = supply*(rest - 2*floor(rest/2))
    alter $bit dc = $&level
    let rest = floor(rest/2)
  end
  let rest = ctr_codes[index]
  foreach bit vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
    let level = supply*(rest - 2*floor(rest/2))
    alter $bit dc = $&level
    let rest = floor(rest/2)
  end
  let window = 3.1n + last*1e-12
  tran 10p $&window 0 5p
  meas tran dsk_tr trig v(dsk_in) val=$&half rise=2 targ v(clk) val=$&half rise=2
  meas tran dsk_tf trig v(dsk_in) val=$&half fall=2 targ v(clk) val=$&half fall=2
  meas tran dsk_sr trig v(clkb) val=$&half fall=2 targ v(clk) val=$&half rise=2
  meas tran dsk_sf trig v(clkb) val=$&half rise=2 targ v(clk) val=$&half fall=2
  meas tran ctr_tr trig v(ctr_in) val=$&half rise=2 targ v(strobe) val=$&half rise=2
  meas tran ctr_tf trig v(ctr_in) val=$&half fall=2 targ v(strobe) val=$&half fall=2
  let const.dsk_rise[index] = dsk_tr*1e12
  let const.dsk_fall[index] = dsk_tf*1e12
  let const.dsk_skew[index] = max(abs(dsk_sr), abs(dsk_sf))*1e12
  let const.ctr_rise[index] = ctr_tr*1e12
  let const.ctr_fall[index] = ctr_tf*1e12
  setplot const
  destroy all
  let last = max(ctr_rise[index], ctr_fall[index])
  let index = index + 1
end

* steps between adjacent codes only
let dsk_step_max = -1e6
let dsk_step_min = 1e6
let ctr_step_max = -1e6
let ctr_step_min = 1e6
let index = 1
while index < steps
  if dsk_codes[index] - dsk_codes[index - 1] = 1
    let up = max(dsk_rise[index] - dsk_rise[index - 1], dsk_fall[index] - dsk_fall[index - 1])
    let down = min(dsk_rise[index] - dsk_rise[index - 1], dsk_fall[index] - dsk_fall[index - 1])
    let dsk_step_max = max(dsk_step_max, up)
    let dsk_step_min = min(dsk_step_min, down)
  end
  if ctr_codes[index] - ctr_codes[index - 1] = 1
    let up = max(ctr_rise[index] - ctr_rise[index - 1], ctr_fall[index] - ctr_fall[index - 1])
    let down = min(ctr_rise[index] - ctr_rise[index - 1], ctr_fall[index] - ctr_fall[index - 1])
    let ctr_step_max = max(ctr_step_max, up)
    let ctr_step_min = min(ctr_step_min, down)
  end
  let index = index + 1
end

* figures
let dsk_step_ps = dsk_step_max
let dsk_min_step_ps = dsk_step_min
let dsk_range_ps = min(dsk_rise[steps - 1] - dsk_rise[0], dsk_fall[steps - 1] - dsk_fall[0])
let ctr_range_ps = min(ctr_rise[steps - 1] - ctr_rise[0], ctr_fall[steps - 1] - ctr_fall[0])
let ctr_min_step_ps = ctr_step_min
let ctr_step_ratio = ctr_step_max/dsk_step_max
let dsk_skew_ps = vecmax(dsk_skew)
let dsk_delay0_ps = dsk_rise[0]
let ctr_delay0_ps = ctr_rise[0]
echo "dsk_step_ps = $&dsk_step_ps"
echo "dsk_range_ps = $&dsk_range_ps"
echo "dsk_min_step_ps = $&dsk_min_step_ps"
echo "dsk_skew_ps = $&dsk_skew_ps"
echo "dsk_delay0_ps = $&dsk_delay0_ps"
echo "ctr_range_ps = $&ctr_range_ps"
echo "ctr_step_ratio = $&ctr_step_ratio"
echo "ctr_min_step_ps = $&ctr_min_step_ps"
echo "ctr_delay0_ps = $&ctr_delay0_ps"

* table for the lane bench, one row a step
setplot new
let step = vector(const.steps)
let dsk_code = const.dsk_codes
let dsk_rise_ps = const.dsk_rise
let dsk_fall_ps = const.dsk_fall
let ctr_code = const.ctr_codes
let ctr_rise_ps = const.ctr_rise
let ctr_fall_ps = const.ctr_fall
setscale step
set wr_singlescale
set wr_vecnames
wrdata delays_table.txt dsk_code dsk_rise_ps dsk_fall_ps ctr_code ctr_rise_ps ctr_fall_ps
.endc
.end
