* pd_lock: detector lock read from the integrator, comparator trimmed in place in the same transient

vdd vdd 0 {vdd}

* reference taps, VREF loaded by its route to the samplers
xref vdd 0 vref vrefpd rx_vref
xw_vref vref 0 cparasitic C=80f

* DQ0 at the pad: far-end driver levels behind 40 ohm, pad and ESD capacitance
rdata datasrc dq 40
cpad dq 0 150f

* data through the detector's own amplifier and the matching deskew cell at mid-code
xamp vdd 0 dq vref pd_amp rx_amp
xmatch vdd 0 pd_amp 0 0 0 0 vdd d datab dsk_delay
xw_data d 0 cparasitic C=10f
xw_datab datab 0 cparasitic C=10f

* strobe from DQ0's deskew output through the phase-trim cell
rclk clksrc clkin 50
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 {vdd}
xtrim vdd 0 clkin p0 p1 p2 p3 p4 clk clkb dsk_delay
xw_clk clk 0 cparasitic C=8f
xw_clkb clkb 0 cparasitic C=8f

* gate enable and hold from the logic's output drivers
xrstb1 rstbn rstbsrc vdd 0 sg13g2_inv_1
xrstb2 rstb rstbn vdd 0 sg13g2_inv_1
xhold1 holdn holdsrc vdd 0 sg13g2_inv_1
xhold2 hold holdn vdd 0 sg13g2_inv_1

xtimer vdd 0 clk clkb rstb hold en cmp rst pd_timer
xcore vdd 0 d clk clkb en rst vrefpd vint pd_core

* comparator as in the lane, with a bench offset in series with INP, 0 V outside the trim
voffset cmpinp vint 0
vtq tq 0 0
vth th 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
xcompare vdd 0 cmpinp vrefpd cmp 0 tq th t0 t1 t2 t3 t4 dec decb sampler

* the logic's input flops on the decision
cdec dec 0 5f
cdecb decb 0 5f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(dq) v(vref) v(d) v(clk) v(clkb) v(cmp) v(dec) v(en) v(rst) v(hold) v(vint) v(vrefpd) v(xcore.reset_p) v(xcore.reset_n) v(xcore.enable_late) v(xcore.pulse1a) v(xcore.pulse1b)
let supply = @vdd[dc]
let half = supply / 2
let ui = {ui}
let tb = {tb}
let span_low = {offset_low}
let span_high = {offset_high}
let steps = {offset_steps}

* stage 0 successive approximation, 1 centre's balance, 2 neighbour's balance, 3 trimmed
let stage = {first_stage}
let code = 64
let bit = 64
let tries = 0
let lo = span_low
let hi = span_high
let offset = 0
let centre = 64
let neighbour = 64
let word = 1

* each word's decision is read 4 UI into the next word, where the comparator is idle and the
* latch still holds it, and the next setting is applied there for the next compare
let pause = tb + (16 * (word + 1) + 4) * ui
if stage lt 3
  stop when time > $&pause
end
tran {tstep} {stop} 0 {tmax}

while stage lt 3
  let last = length(time) - 1
  let now = time[last]
  let late = v(dec)[last] gt half
  echo "pd_lock record $&word $&now $&stage $&code $&offset $&late"

  if stage eq 0
    * the logic's successive approximation at the documented TRIM_INVERT
    let lower = late
    if {late_lowers} eq 0
      let lower = not late
    end
    if lower
      let code = code - bit
    end
    let bit = floor(bit / 2)
    if bit ge 1
      let code = code + bit
    else
      let stage = 1
      let tries = 0
    end
  else
    * balance by bisection of the bench offset, a late decision puts it below
    if late
      let hi = offset
    else
      let lo = offset
    end
    let tries = tries + 1
    if tries ge steps
      if stage eq 1
        let centre = code
        let centre_lo = lo
        let centre_hi = hi
        * the neighbour lies on the side that the centre's balance points to
        let neighbour = code - 1
        if hi le 0
          let neighbour = code + 1
        end
        if neighbour gt 127
          let neighbour = 127
        end
        if neighbour lt 0
          let neighbour = 0
        end
        let code = neighbour
        let stage = 2
        let tries = 0
        let lo = span_low
        let hi = span_high
      else
        echo "pd_lock balance $&centre $&centre_lo $&centre_hi $&neighbour $&lo $&hi"
        * the neighbour is kept only where its balance lies strictly nearer 0 V, one at an end
        * of the span counting as beyond it
        let guard = 1e-6 * (span_high - span_low)
        let centre_distance = abs(centre_lo + centre_hi) / 2
        if (centre_lo le span_low + guard) or (centre_hi ge span_high - guard)
          let centre_distance = centre_distance + 1
        end
        let neighbour_distance = abs(lo + hi) / 2
        if (lo le span_low + guard) or (hi ge span_high - guard)
          let neighbour_distance = neighbour_distance + 1
        end
        let trimmed = centre
        if (neighbour ne centre) and (neighbour_distance lt centre_distance)
          let trimmed = neighbour
        end
        echo "pd_lock trim $&trimmed"
        let stage = 3
      end
    end
  end

  let offset = 0
  if (stage eq 1) or (stage eq 2)
    let offset = (lo + hi) / 2
  end
  if stage eq 3
    let code = trimmed
  end
  * seven bits, tq and th the quarter and half-weight legs
  let level = supply * (floor(code / 64) % 2)
  alter vt4 dc = level
  let level = supply * (floor(code / 32) % 2)
  alter vt3 dc = level
  let level = supply * (floor(code / 16) % 2)
  alter vt2 dc = level
  let level = supply * (floor(code / 8) % 2)
  alter vt1 dc = level
  let level = supply * (floor(code / 4) % 2)
  alter vt0 dc = level
  let level = supply * (floor(code / 2) % 2)
  alter vth dc = level
  let level = supply * (code % 2)
  alter vtq dc = level
  alter voffset dc = offset

  let word = word + 1
  delete all
  if stage lt 3
    let pause = tb + (16 * (word + 1) + 4) * ui
    stop when time > $&pause
  end
  resume
end

wrdata run.txt v(dq) v(vref) v(d) v(clk) v(clkb) v(cmp) v(dec) v(en) v(rst) v(hold) v(vint) v(vrefpd) v(xcore.reset_p) v(xcore.reset_n) v(xcore.enable_late) v(xcore.pulse1a) v(xcore.pulse1b)
rusage all
.endc
.end
