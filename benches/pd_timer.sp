* pd_timer: enable, compare and reset edges against the strobe edges, two read bursts, the second held

.param ui=625p tper=1250p
.param tb1=2n tb2=37n trs1=1n trf1=33n trs2=35n trf2=58n thold=34n tstop=61n
.csparam vdd={vdd} ui={ui} tb1={tb1} tb2={tb2} trs1={trs1} trs2={trs2} trf1={trf1} trf2={trf2} tstop={tstop}
.option klu
* trtol 0.5 instead of the default 7 shortens the steps on the edges alone and keeps the margins
* within their printed resolution, for about 1.5 times the iterations
.option trtol=0.5

vdd vdd 0 {vdd}

* strobe: 40 ps edges, 48 edges then 32, static low between bursts
vpulse pulse 0 pulse(0 1 {tb1-20p} 40p 40p {ui-40p} {tper})
vwindow window 0 pwl(0 0 {tb1-ui/2} 0 {tb1-ui/2+10p} 1 {tb1+47.5*ui} 1 {tb1+47.5*ui+10p} 0
+ {tb2-ui/2} 0 {tb2-ui/2+10p} 1 {tb2+31.5*ui} 1 {tb2+31.5*ui+10p} 0)
bclk clksrc 0 v={vdd}*v(pulse)*v(window)
bclkb clkbsrc 0 v={vdd}*(1-v(pulse)*v(window))
rclk clksrc clk 50
rclkb clkbsrc clkb 50
xw_clk clk 0 cparasitic C=8f
xw_clkb clkb 0 cparasitic C=8f

* gate: open before each burst, shut after it
vrstb rstbsrc 0 pwl(0 0 {trs1} 0 {trs1+40p} {vdd} {trf1} {vdd} {trf1+40p} 0
+ {trs2} 0 {trs2+40p} {vdd} {trf2} {vdd} {trf2+40p} 0)
xbrstb rstb rstbsrc vdd 0 sg13g2_buf_1

* hold for the comparator trim, set while the gate is shut between the bursts
vholdsrc holdsrc 0 pwl(0 0 {thold} 0 {thold+40p} {vdd})
xbhold hold holdsrc vdd 0 sg13g2_buf_1

xdut vdd 0 clk clkb rstb hold en cmp rst pd_timer

* loads: the detector, its comparator and 10 fF of route on each output
vvrefpd vrefpd 0 {vdd/2}
xcore vdd 0 0 clk clkb en rst vrefpd vint pd_core
xcompare vdd 0 vint vrefpd cmp 0 0 0 0 0 0 0 vdd dec decb sampler
xw_en en 0 cparasitic C=10f
xw_cmp cmp 0 cparasitic C=10f
xw_rst rst 0 cparasitic C=10f

.control
set num_threads=1

compose burst_start values $&tb1 $&tb2
compose burst_words values 3 2
compose gate_open values $&trs1 $&trs2
compose gate_shut values $&trf1 $&trf2
compose held values 0 1
let missing = 0

save v(en) v(cmp) v(rst) v(clk) v(clkb) v(xcore.enable_late) v(xcore.reset_p) v(xcore.reset_n)
tran 5p $&tstop 0 20p
rusage tranpoints traniter

* margins, read from the simulator's own points
* each delay runs from the 50% crossing of the clock edge that sets it, at pd_core's pins:
* clkb rising for en and the p1 enable, clk falling for rst and the reset switch gates
* every delay is the latest over the words
let last = length(time) - 1
let half = vdd / 2
let spread = 0
let en_rise = 0
let en_fall = 0
let enable_rise = 0
let rst_fall = 0
let release_nmos = 0
let release_pmos = 0
let release_first = 0
let release_other = 0

let b = 0
while b < 2
  let w = 0
  while w < burst_words[b]
    let t15 = burst_start[b] + (16 * w + 15) * ui
    let at = vector(9) * 0
    let open = 1 - held[b]
    let next = open * (w lt burst_words[b] - 1)

    * searches: 0 clkb and 1 clk at edge 15, 2 en and 3 the p1 enable after clkb, 4 rst,
    * 5 the nmos gate through 10% and 6 the pmos gate through 90% after clk,
    * 7 clkb at edge 9 of the next word and 8 en falling after it
    let j = 0
    while j < 9
      let need = 1
      let wave = 0
      let level = half
      let sense = 1
      let from = at[0]
      if j eq 0
        let wave = v(clkb)
        let from = t15 - ui / 4
      end
      if j eq 1
        let wave = v(clk)
        let sense = -1
        let from = t15 - ui / 4
      end
      if j eq 2
        let wave = v(en)
        let need = open
      end
      if j eq 3
        let wave = v(xcore.enable_late)
        let need = open
      end
      if j eq 4
        let wave = v(rst)
        let sense = -1
        let from = at[1]
      end
      if j eq 5
        let wave = v(xcore.reset_p)
        let level = 0.1 * vdd
        let sense = -1
        let from = at[1]
      end
      if j eq 6
        let wave = v(xcore.reset_n)
        let level = 0.9 * vdd
        let from = at[1]
      end
      if j eq 7
        let wave = v(clkb)
        let from = t15 + 9.75 * ui
        let need = next
      end
      if j eq 8
        let wave = v(en)
        let sense = -1
        let from = at[7]
        let need = next
      end

      * first crossing from the near side within two ui of the start
      * a wave still on the far side at the start, such as a reset gate that is not yet fully on
      * at the clock edge at slow, is followed until it turns
      * a wave that is not in the run stays at its one-point placeholder and counts as missing
      if need
        let ok = length(wave) eq length(time)
        if ok
          let k = floor(mean(time lt from) * length(time) + 0.5)
          let ok = (k gt 1) and (k lt last - 1)
        end
        if ok
          let stop = from + 2 * ui
          while (k lt last - 1) and (time[k] lt stop) and (sense * (wave[k] - level) ge 0)
            let k = k + 1
          end
          while (k lt last - 1) and (time[k] lt stop) and (sense * (wave[k] - level) lt 0)
            let k = k + 1
          end
          let t0 = time[k - 2]
          let t1 = time[k - 1]
          let t2 = time[k]
          let t3 = time[k + 1]
          let y0 = wave[k - 2] - level
          let y1 = wave[k - 1] - level
          let y2 = wave[k] - level
          let y3 = wave[k + 1] - level
          let linear = t1 + (t2 - t1) * y1 / (y1 - y2)
          let ok = (sense * y1 lt 0) and (sense * y2 ge 0) and (linear lt stop)
        end
        if ok
          let at[j] = linear

          * the cubic through four points against the line through two gives the resolution
          let c0 = y0 / ((t0 - t1) * (t0 - t2) * (t0 - t3))
          let c1 = y1 / ((t1 - t0) * (t1 - t2) * (t1 - t3))
          let c2 = y2 / ((t2 - t0) * (t2 - t1) * (t2 - t3))
          let c3 = y3 / ((t3 - t0) * (t3 - t1) * (t3 - t2))
          let low = t1
          let high = t2
          let n = 0
          while n < 30
            let mid = (low + high) / 2
            let p = c0 * (mid - t1) * (mid - t2) * (mid - t3) + c1 * (mid - t0) * (mid - t2) * (mid - t3)
            let p = p + c2 * (mid - t0) * (mid - t1) * (mid - t3) + c3 * (mid - t0) * (mid - t1) * (mid - t2)
            if p * y1 gt 0
              let low = mid
            else
              let high = mid
            end
            let n = n + 1
          end
          if abs(mid - linear) gt spread
            let spread = abs(mid - linear)
          end
        else
          let missing = missing + 1
          echo "no crossing: search $&j of word $&w, burst $&b"
        end
      end
      let j = j + 1
    end

    if open
      if at[2] - at[0] gt en_rise
        let en_rise = at[2] - at[0]
      end
      if at[3] - at[0] gt enable_rise
        let enable_rise = at[3] - at[0]
      end
    end
    if next
      if at[8] - at[7] gt en_fall
        let en_fall = at[8] - at[7]
      end
    end
    if at[4] - at[1] gt rst_fall
      let rst_fall = at[4] - at[1]
    end
    if at[5] - at[1] gt release_nmos
      let release_nmos = at[5] - at[1]
    end
    if at[6] - at[1] gt release_pmos
      let release_pmos = at[6] - at[1]
    end
    let release = at[5] - at[1]
    if at[6] gt at[5]
      let release = at[6] - at[1]
    end

    * word 0 comes out of the reset it was held in through the whole word
    if (w eq 0) and (release gt release_first)
      let release_first = release
    end
    if (w gt 0) and (release gt release_other)
      let release_other = release
    end
    let w = w + 1
  end
  let b = b + 1
end

* a delay is read from two crossings and the word 0 lag from four
let delay_resolution_ps = 2 * spread * 1e12
let release_lag_resolution_ps = 4 * spread * 1e12
let en_rise_ps = en_rise * 1e12
let en_fall_ps = en_fall * 1e12
let enable_rise_ps = enable_rise * 1e12
let rst_fall_ps = rst_fall * 1e12
let release_nmos_ps = release_nmos * 1e12
let release_pmos_ps = release_pmos * 1e12
let release_ps = release_other * 1e12
if release_first gt release_other
  let release_ps = release_first * 1e12
end

* word 0's release less the latest of the other words'
let release_word0_lag_ps = (release_first - release_other) * 1e12

if missing eq 0
  echo "en_rise_ps = $&en_rise_ps"
  echo "en_fall_ps = $&en_fall_ps"
  echo "enable_rise_ps = $&enable_rise_ps"
  echo "rst_fall_ps = $&rst_fall_ps"
  echo "release_nmos_ps = $&release_nmos_ps"
  echo "release_pmos_ps = $&release_pmos_ps"
  echo "release_ps = $&release_ps"
  echo "release_word0_lag_ps = $&release_word0_lag_ps"
  echo "delay_resolution_ps = $&delay_resolution_ps"
  echo "release_lag_resolution_ps = $&release_lag_resolution_ps"
end

linearize v(en) v(cmp) v(rst)

let dt = time[1] - time[0]
let vh = vdd / 2
let last = length(time) - 1
let position_errors = 0
let reset_errors = 0
let words = 0
let held_words = 0
let rst_delay = 1
let edge_delay = 0

* each edge is looked for within one ui after its strobe edge
* edge_delay_ps is the latest of them, the delayed rst rise left out
let look = floor(ui / dt)

let b = 0
while b < 2
  let w = 0
  while w < burst_words[b]
    let t14 = burst_start[b] + (16 * w + 14) * ui
    let t15 = t14 + ui
    let k14 = floor(t14 / dt)
    let k15 = floor(t15 / dt)

    * cmp rises at edge 14
    let k = k14
    while (v(cmp)[k] lt vh) and (k < k14 + look)
      let k = k + 1
    end
    let cmp_rise = time[k - 1] + dt * (vh - v(cmp)[k - 1]) / (v(cmp)[k] - v(cmp)[k - 1])
    let position_errors = position_errors + 1
    if (k gt k14) and (k < k14 + look)
      let position_errors = position_errors - 1
      if (k - k14) * dt gt edge_delay
        let edge_delay = (k - k14) * dt
      end
      let words = words + 1
    end

    * rst rises after it, except in word 0, where it is still high
    if w > 0
      let k = k14
      while (v(rst)[k] lt vh) and (k < k14 + look)
        let k = k + 1
      end
      let rst_rise = time[k - 1] + dt * (vh - v(rst)[k - 1]) / (v(rst)[k] - v(rst)[k - 1])
      let position_errors = position_errors + 1
      if (k gt k14) and (k < k14 + look)
        let position_errors = position_errors - 1
      end
      if (rst_rise - cmp_rise) lt rst_delay
        let rst_delay = rst_rise - cmp_rise
      end
    end

    * cmp and rst fall at edge 15, and en rises there unless held
    let k = k15
    while (v(cmp)[k] gt vh) and (k < k15 + look)
      let k = k + 1
    end
    let position_errors = position_errors + 1
    if (k gt k15) and (k < k15 + look)
      let position_errors = position_errors - 1
      if (k - k15) * dt gt edge_delay
        let edge_delay = (k - k15) * dt
      end
    end
    let k = k15
    while (v(rst)[k] gt vh) and (k < k15 + look)
      let k = k + 1
    end
    let position_errors = position_errors + 1
    if (k gt k15) and (k < k15 + look)
      let position_errors = position_errors - 1
      if (k - k15) * dt gt edge_delay
        let edge_delay = (k - k15) * dt
      end
    end
    if held[b] eq 0
      let k = k15
      while (v(en)[k] lt vh) and (k < k15 + look)
        let k = k + 1
      end
      let position_errors = position_errors + 1
      if (k gt k15) and (k < k15 + look)
        let position_errors = position_errors - 1
        if (k - k15) * dt gt edge_delay
          let edge_delay = (k - k15) * dt
        end
      end
    end

    * with hold, en stays low from the word's first boundary to the next word's
    if held[b] eq 1
      let kw0 = floor((burst_start[b] + (16 * w - 0.5) * ui) / dt)
      let kw1 = floor((t15 + 1.5 * ui) / dt)
      let position_errors = position_errors + 1
      if vecmax(v(en)[kw0, kw1]) lt vh
        let position_errors = position_errors - 1
        let held_words = held_words + 1
      end
    end

    * en falls at edge 9 of the next word
    if (w < burst_words[b] - 1) and (held[b] eq 0)
      let k9 = floor((t15 + 10 * ui) / dt)
      let k = k9
      while (v(en)[k] gt vh) and (k < k9 + look)
        let k = k + 1
      end
      let position_errors = position_errors + 1
      if (k gt k9) and (k < k9 + look)
        let position_errors = position_errors - 1
      end
    end
    let w = w + 1
  end

  * reset state: rst high, en and cmp low, from the gate shutting to edge 15 of word 0
  let kopen = floor((gate_open[b] + 0.5e-9) / dt)
  let kfirst = floor((burst_start[b] + 15 * ui) / dt)
  let reset_errors = reset_errors + 1
  if (vecmin(v(rst)[kopen, kfirst]) gt vh) and (vecmax(v(en)[kopen, kfirst]) lt vh)
    let reset_errors = reset_errors - 1
  end
  let kshut = floor((gate_shut[b] + 1e-9) / dt)
  let kend = last
  let kidle = last
  if b < 1
    let kend = floor((burst_start[b + 1] + 15 * ui) / dt)
    let kidle = floor(burst_start[b + 1] / dt)
  end
  let reset_errors = reset_errors + 1
  if (vecmin(v(rst)[kshut, kend]) gt vh) and (vecmax(v(en)[kshut, kend]) lt vh) and (vecmax(v(cmp)[kshut, kidle]) lt vh)
    let reset_errors = reset_errors - 1
  end
  let b = b + 1
end

* no edges other than those placed above
let n = length(time)
let en_high = v(en) gt vh
let cmp_high = v(cmp) gt vh
let rst_high = v(rst) gt vh
let en_edges = mean(abs(en_high[1, n - 1] - en_high[0, n - 2])) * (n - 1)
let cmp_edges = mean(abs(cmp_high[1, n - 1] - cmp_high[0, n - 2])) * (n - 1)
let rst_edges = mean(abs(rst_high[1, n - 1] - rst_high[0, n - 2])) * (n - 1)
* en makes no edge in the held burst
let extra_edges = abs(en_edges - 6) + abs(cmp_edges - 10) + abs(rst_edges - 10)
let position_errors = position_errors + extra_edges + missing

let rst_delay_ps = rst_delay * 1e12
let edge_delay_ps = edge_delay * 1e12
echo "position_errors = $&position_errors"
echo "reset_errors = $&reset_errors"
echo "rst_delay_ps = $&rst_delay_ps"
echo "edge_delay_ps = $&edge_delay_ps"
echo "words = $&words"
echo "held_words = $&held_words"

* ngspice's rusage reports wall time, so the process's own CPU time is read from /proc
echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`
.endc
.end
