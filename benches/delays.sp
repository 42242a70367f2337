delays: deskew and centring delay against code, each loaded by its next stage

.param line=1
.csparam vdd={vdd}

vdd vdd 0 {vdd}

* strobe bursts and codes, from the schedule that the control section writes before each run
.model schedule filesource (file="schedule.txt" amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* strobe from a real gate edge, two gate inputs on the source
rsource source source_r 50
xsource1 source_mid source_r vdd 0 sg13g2_inv_1
xsource_load source_load source_r vdd 0 sg13g2_inv_1

.if (line == 1)

* centring delay into the byte's eight deskew inputs, one inv_1 each, and the spine
aschedule %v([source c0 c1 c2 c3 c4 c5 c6 c7]) schedule
xsource2 line_in source_mid vdd 0 sg13g2_inv_2
xctr vdd 0 line_in c0 c1 c2 c3 c4 c5 c6 c7 line_out ctr_delay
xspine line_out 0 cparasitic c=60f
xinputs vdd 0 line_out deskew_inputs

.else

* deskew fed like ctr_delay's output drives it, with DQ0's clock loads
aschedule %v([source d0 d1 d2 d3 d4 spare5 spare6 spare7]) schedule
xsource2 line_in source_mid vdd 0 sg13g2_inv_4
xspine line_in 0 cparasitic c=60f
xdsk vdd 0 line_in d0 d1 d2 d3 d4 line_out clkb dsk_delay
xloads vdd 0 line_out clkb clock_loads

.endif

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

* two samplers, the deserialiser's clock buffers and the phase-trim deskew input
.subckt clock_loads vdd vss clk clkb
vinp inp vss 0.65
vinn inn vss 0.6
xeven vdd vss inp inn clk vss vdd vdd vss vss vss vss vdd even evenb sampler
xodd vdd vss inp inn clkb vss vdd vdd vss vss vss vss vdd odd oddb sampler
xdeser_clk deser_clk clk vdd vss sg13g2_buf_2
xdeser_clkb deser_clkb clkb vdd vss sg13g2_buf_2
xtrim trim clk vdd vss sg13g2_inv_1
xw_clk clk vss cparasitic c=10f
xw_clkb clkb vss cparasitic c=10f
.ends

.control
set num_threads=1
let supply = vdd
let half = supply/2

* one slot a code: every deskew code, and every centring step of section 1 with every carry
compose dsk_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
compose ctr_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 63 64 95 96 127 128 159 160 191 192 223 224 254 255

* slot timing in seconds
let edge = 50e-12
let guard = 100e-12
compose offsets values 0 50e-12 625e-12 675e-12 1250e-12 1300e-12 1875e-12 1925e-12
compose levels values 0 1 1 0 0 1 1 0

let ctr_rise = vector(length(ctr_codes))*0 - 1e6
let ctr_fall = vector(length(ctr_codes))*0 - 1e6
let dsk_rise = vector(length(dsk_codes))*0 - 1e6
let dsk_fall = vector(length(dsk_codes))*0 - 1e6
let dsk_skew = vector(length(dsk_codes))*0 - 1e6
let late = 0

* each line in a run of its own, its code changed only while no edge is in it
foreach line 1 2
  setplot const
  * after a code change the centring line's switched units need 300 ps at slow, the deskew line's 100 ps
  if $line = 1
    let list = ctr_codes
    let bits = 8
    let reach = 9e-9
    let settle = 300e-12
  else
    let list = dsk_codes
    let bits = 5
    let reach = 3e-9
    let settle = 100e-12
  end
  let lowest = vecmin(list)
  let highest = vecmax(list)
  let probe = vector(2)*0 + reach

  * a coarse run at the lowest and highest codes bounds the delay of every slot
  foreach pass 1 2
    setplot const
    alterparam line = $line
    reset
    if $pass = 1
      compose codes values $&lowest $&highest
      let bound = vector(2)*0 + reach
      let limit = 20e-12
    else
      let codes = list
      let fraction = (codes - lowest)/max(highest - lowest, 1)
      let bound = 1.03*(probe[0] + (probe[1] - probe[0])*fraction)
      let limit = 5e-12
    end
    let steps = length(codes)

    * ten rows a slot and one at zero: strobe, then code bits
    let rows = 10*steps + 1
    let sched_time = vector(rows)*0
    let sched_level = vector(9*rows)*0
    let opened = vector(steps)*0
    let changed = vector(steps)*0
    let start = 100e-12
    let index = 0
    while index < steps
      let opened[index] = start
      let changed[index] = start + 1925e-12 + bound[index] + guard
      let row = 10*index + 1
      let next = min(index + 1, steps - 1)
      let count = 0
      while count < 10
        if count < 8
          let sched_time[row + count] = start + offsets[count]
          let sched_level[9*(row + count)] = supply*levels[count]
        else
          let sched_time[row + count] = changed[index] + (count - 8)*edge
        end
        let rest = codes[index]
        if count = 9
          let rest = codes[next]
        end
        let bit = 1
        while bit <= bits
          let sched_level[9*(row + count) + bit] = supply*(rest - 2*floor(rest/2))
          let rest = floor(rest/2)
          let bit = bit + 1
        end
        let count = count + 1
      end
      let start = changed[index] + edge + settle
      let index = index + 1
    end
    let bit = 1
    while bit < 9
      let sched_level[bit] = sched_level[9 + bit]
      let bit = bit + 1
    end
    let stop_time = changed[steps - 1]

    setplot new
    let t = const.sched_time
    let s0 = t*0
    let s1 = t*0
    let s2 = t*0
    let s3 = t*0
    let s4 = t*0
    let s5 = t*0
    let s6 = t*0
    let s7 = t*0
    let s8 = t*0
    let row = 0
    while row < const.rows
      let s0[row] = const.sched_level[9*row]
      let s1[row] = const.sched_level[9*row + 1]
      let s2[row] = const.sched_level[9*row + 2]
      let s3[row] = const.sched_level[9*row + 3]
      let s4[row] = const.sched_level[9*row + 4]
      let s5[row] = const.sched_level[9*row + 5]
      let s6[row] = const.sched_level[9*row + 6]
      let s7[row] = const.sched_level[9*row + 7]
      let s8[row] = const.sched_level[9*row + 8]
      let row = row + 1
    end
    setscale t
    set wr_singlescale
    wrdata schedule.txt s0 s1 s2 s3 s4 s5 s6 s7 s8
    unset wr_singlescale
    setplot const

    save v(line_in) v(line_out) v(clkb)
    tran 10p $&stop_time 0 $&limit
    rusage tranpoints traniter

    * the probe's bound is the later edge of each code, from the input's last fall
    if $pass = 1
      let index = 0
      while index < 2
        let from = const.opened[index]
        let probe_last = from + 1925e-12 + const.reach
        meas tran probe_last when v(line_out)=$&half fall=2 td=$&from
        let const.probe[index] = probe_last - from - 1925e-12
        let index = index + 1
      end
    end
  end

  * second strobe period of each slot
  let index = 0
  while index < const.steps
    let from = const.opened[index]
    let line_tr = -1
    let line_tf = -1
    let line_last = 1
    meas tran line_tr trig v(line_in) val=$&half rise=2 td=$&from targ v(line_out) val=$&half rise=2 td=$&from
    meas tran line_tf trig v(line_in) val=$&half fall=2 td=$&from targ v(line_out) val=$&half fall=2 td=$&from
    meas tran line_last when v(line_out)=$&half fall=2 td=$&from

    * a slot whose last edge left the line late keeps no delay
    let kept = 1
    if line_last > const.changed[index] - const.guard
      let const.late = const.late + 1
      let kept = 0
    end
    if line_tr < 0 or line_tf < 0
      let kept = 0
    end
    if $line = 1
      if kept = 1
        let const.ctr_rise[index] = line_tr*1e12
        let const.ctr_fall[index] = line_tf*1e12
      end
    else
      let skew_r = 1
      let skew_f = 1
      meas tran skew_r trig v(clkb) val=$&half fall=2 td=$&from targ v(line_out) val=$&half rise=2 td=$&from
      meas tran skew_f trig v(clkb) val=$&half rise=2 td=$&from targ v(line_out) val=$&half fall=2 td=$&from
      if kept = 1
        let const.dsk_rise[index] = line_tr*1e12
        let const.dsk_fall[index] = line_tf*1e12
        let const.dsk_skew[index] = max(abs(skew_r), abs(skew_f))*1e12
      end
    end
    let index = index + 1
  end
end
setplot const

* the row figures come from the table, in delay_figures.py
let dsk_last = length(dsk_codes) - 1
let ctr_last = length(ctr_codes) - 1
let dsk_skew_ps = vecmax(dsk_skew)
echo "dsk_skew_ps = $&dsk_skew_ps"
echo "late_slots = $&late"

* table for the lane bench, one row a slot, the shorter list held at its last code
let rows = max(length(dsk_codes), length(ctr_codes))
setplot new
let step = vector(const.rows)
let dsk_code = step*0 + const.dsk_codes[const.dsk_last]
let dsk_rise_ps = step*0 + const.dsk_rise[const.dsk_last]
let dsk_fall_ps = step*0 + const.dsk_fall[const.dsk_last]
let ctr_code = step*0 + const.ctr_codes[const.ctr_last]
let ctr_rise_ps = step*0 + const.ctr_rise[const.ctr_last]
let ctr_fall_ps = step*0 + const.ctr_fall[const.ctr_last]
let index = 0
while index < const.rows
  if index < length(const.dsk_codes)
    let dsk_code[index] = const.dsk_codes[index]
    let dsk_rise_ps[index] = const.dsk_rise[index]
    let dsk_fall_ps[index] = const.dsk_fall[index]
  end
  if index < length(const.ctr_codes)
    let ctr_code[index] = const.ctr_codes[index]
    let ctr_rise_ps[index] = const.ctr_rise[index]
    let ctr_fall_ps[index] = const.ctr_fall[index]
  end
  let index = index + 1
end
setscale step
set wr_singlescale
set wr_vecnames
wrdata delays_table.txt dsk_code dsk_rise_ps dsk_fall_ps ctr_code ctr_rise_ps ctr_fall_ps

* ngspice's rusage reports wall time, so the process's own CPU time is read from /proc
echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`
.endc
.end
