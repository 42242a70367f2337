* pd_timer: enable, compare and reset edges against the strobe edges, two read bursts, the second held

.param ui=625p tper=1250p
.param tb1=2n tb2=37n trs1=1n trf1=33n trs2=35n trf2=58n thold=34n tstop=61n
.csparam vdd={vdd} ui={ui} tb1={tb1} tb2={tb2} trs1={trs1} trs2={trs2} trf1={trf1} trf2={trf2} tstop={tstop}
.option klu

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
xcompare vdd 0 vint vrefpd cmp 0 0 0 0 0 vdd dec decb sampler
xw_en en 0 cparasitic C=10f
xw_cmp cmp 0 cparasitic C=10f
xw_rst rst 0 cparasitic C=10f

.control
set num_threads=1
save v(en) v(cmp) v(rst)
tran 5p $&tstop 0 20p
rusage tranpoints traniter
linearize v(en) v(cmp) v(rst)

compose burst_start values $&tb1 $&tb2
compose burst_words values 3 2
compose gate_open values $&trs1 $&trs2
compose gate_shut values $&trf1 $&trf2
compose held values 0 1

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

    * en falls at edge 10 of the next word
    if (w < burst_words[b] - 1) and (held[b] eq 0)
      let k10 = floor((t15 + 11 * ui) / dt)
      let k = k10
      while (v(en)[k] gt vh) and (k < k10 + look)
        let k = k + 1
      end
      let position_errors = position_errors + 1
      if (k gt k10) and (k < k10 + look)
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
let position_errors = position_errors + extra_edges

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
