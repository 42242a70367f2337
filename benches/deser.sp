* deser: bit order, load timing and hold after the strobe stops, two read bursts from real samplers

.param ui=625p tper=1250p vref=0.6 vin=0.2
.param tb1=2n tb2=37n trs1=1n trf1=33n trs2=35n trf2=58n tstop=61n
.csparam vdd={vdd} ui={ui} tper={tper} tb1={tb1} tb2={tb2} trf1={trf1} trf2={trf2} tstop={tstop}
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
xw_clk clk 0 cparasitic C=10f
xw_clkb clkb 0 cparasitic C=10f

* dq: 40 ohm driver into the pad, nrz at 1.6 Gb/s, each bit centred on its strobe edge
vinp padsrc 0 pwl(
+ 0.0p {vref+vin} 2912.5p {vref+vin} 2962.5p {vref-vin} 3537.5p {vref-vin} 3587.5p {vref+vin} 6037.5p {vref+vin}
+ 6087.5p {vref-vin} 6662.5p {vref-vin} 6712.5p {vref+vin} 7912.5p {vref+vin} 7962.5p {vref-vin} 9787.5p {vref-vin}
+ 9837.5p {vref+vin} 11037.5p {vref+vin} 11087.5p {vref-vin} 11662.5p {vref-vin} 11712.5p {vref+vin} 12287.5p {vref+vin}
+ 12337.5p {vref-vin} 13537.5p {vref-vin} 13587.5p {vref+vin} 14162.5p {vref+vin} 14212.5p {vref-vin} 14787.5p {vref-vin}
+ 14837.5p {vref+vin} 16662.5p {vref+vin} 16712.5p {vref-vin} 17287.5p {vref-vin} 17337.5p {vref+vin} 19162.5p {vref+vin}
+ 19212.5p {vref-vin} 20412.5p {vref-vin} 20462.5p {vref+vin} 21662.5p {vref+vin} 21712.5p {vref-vin} 22912.5p {vref-vin}
+ 22962.5p {vref+vin} 23537.5p {vref+vin} 23587.5p {vref-vin} 24162.5p {vref-vin} 24212.5p {vref+vin} 24787.5p {vref+vin}
+ 24837.5p {vref-vin} 25412.5p {vref-vin} 25462.5p {vref+vin} 26037.5p {vref+vin} 26087.5p {vref-vin} 26662.5p {vref-vin}
+ 26712.5p {vref+vin} 31037.5p {vref+vin} 31087.5p {vref-vin} 39787.5p {vref-vin} 39837.5p {vref+vin} 40412.5p {vref+vin}
+ 40462.5p {vref-vin} 43537.5p {vref-vin} 43587.5p {vref+vin} 44787.5p {vref+vin} 44837.5p {vref-vin} 47287.5p {vref-vin}
+ 47337.5p {vref+vin} 47912.5p {vref+vin} 47962.5p {vref-vin} 48537.5p {vref-vin} 48587.5p {vref+vin} 49162.5p {vref+vin}
+ 49212.5p {vref-vin} 51037.5p {vref-vin} 51087.5p {vref+vin} 53537.5p {vref+vin} 53587.5p {vref-vin} 54787.5p {vref-vin}
+ 54837.5p {vref+vin} 55412.5p {vref+vin} 55462.5p {vref-vin})
rpad padsrc inp 40
cpad inp 0 150f

* vref stand-in with ladder impedance and decoupling
vref refsrc 0 {vref}
rref refsrc inn 1k
cref inn 0 20p

* trim code 16, mid-range
vcal cal 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* even sampler on clk, odd sampler on clkb
xsmpa vdd 0 inp inn clk cal vdd vdd t0 t1 t2 t3 t4 da dab sampler
xsmpb vdd 0 inp inn clkb cal vdd vdd t0 t1 t2 t3 t4 db dbb sampler
cwda da 0 5f
cwdb db 0 5f
cwdab dab 0 5f
cwdbb dbb 0 5f

* gate: open before each burst, shut after it
vrstb rstbsrc 0 pwl(0 0 {trs1} 0 {trs1+40p} {vdd} {trf1} {vdd} {trf1+40p} 0
+ {trs2} 0 {trs2+40p} {vdd} {trf2} {vdd} {trf2+40p} 0)
xbrstb rstb rstbsrc vdd 0 sg13g2_buf_1

xdut vdd 0 da db clk clkb rstb q0 q1 q2 q3 q4 q5 q6 q7 rclk deser

* logic inputs and route, 20 fF each
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
crclk rclk 0 20f

.control
set num_threads=1
save v(rclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(da) v(db)
tran 5p $&tstop 0 20p
rusage tranpoints traniter
linearize v(rclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(da) v(db)

compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
compose burst_start values $&tb1 $&tb2
compose burst_groups values 6 4
compose burst_required values 5 3
compose gate_shut values $&trf1 $&trf2

let dt = time[1] - time[0]
let vh = vdd / 2
let last = length(time) - 1

* sampler clock to q, from each change of da and db to its strobe edge at the source
let kfirst = floor(tb1 / dt)
let tt = time[kfirst + 1, last]
let dach = abs((v(da)[kfirst + 1, last] gt vh) - (v(da)[kfirst, last - 1] gt vh))
let dbch = abs((v(db)[kfirst + 1, last] gt vh) - (v(db)[kfirst, last - 1] gt vh))
let pha = tt - tb1 - tper * floor((tt - tb1) / tper)
let phb = tt - tb1 - ui - tper * floor((tt - tb1 - ui) / tper)
let ph = dach * pha + dbch * phb
let ch = dach + dbch gt 0
let sampler_delay_max_ps = vecmax(ch * ph) * 1e12
let sampler_delay_min_ps = vecmin(ch * ph + (1 - ch) * 1) * 1e12

* group g loads on the clkb edge of sample 8g+9, two edges after its last sample
* a bit must settle within settle_margin of the rclk rise and hold until the next load
* q_early_ps is the earliest change of a bit ahead of its rclk rise
let settle_margin = 250e-12
let errors = 0
let groups = 0
let groups_required = 0
let rclk_errors = 0
let shut_ok = 0
let q_settle = -1
let q_early = -1

let b = 0
let base = 0
while b < 2
  let groups_required = groups_required + burst_required[b]
  let g = 0
  while g < burst_required[b]
    let tload = burst_start[b] + (8 * g + 9) * ui
    let kload = floor(tload / dt)
    let k = kload
    while (v(rclk)[k] lt vh) and (k < kload + 1e-9 / dt)
      let k = k + 1
    end
    let krise = k
    let rclk_errors = rclk_errors + 1
    if (time[krise] - tload) lt 1e-9
      let rclk_errors = rclk_errors - 1
      let groups = groups + 1
    end

    * hold window: to the next load, or for the last group to the next burst's first load
    if g < burst_required[b] - 1
      let kend = floor((tload + 8 * ui) / dt)
      if v(rclk)[floor((tload + 6.5 * ui) / dt)] gt vh
        let rclk_errors = rclk_errors + 1
      end
    else
      let kend = last
      if b < 1
        let kend = floor((burst_start[b + 1] + 9 * ui) / dt)
      end
      if vecmax(v(rclk)[floor((tload + 6.5 * ui) / dt), kend]) gt vh
        let rclk_errors = rclk_errors + 1
      end
      let kshut = floor(gate_shut[b] / dt)
      if vecmax(v(rclk)[kshut, kend]) lt vh
        let shut_ok = shut_ok + 1
      end
    end

    let span = vector(kend - kload + 1)
    let bit = 0
    while bit < 8
      let want = pattern[base + 8 * g + bit] * vdd
      if bit = 0
        let seg = v(q0)[kload, kend]
      end
      if bit = 1
        let seg = v(q1)[kload, kend]
      end
      if bit = 2
        let seg = v(q2)[kload, kend]
      end
      if bit = 3
        let seg = v(q3)[kload, kend]
      end
      if bit = 4
        let seg = v(q4)[kload, kend]
      end
      if bit = 5
        let seg = v(q5)[kload, kend]
      end
      if bit = 6
        let seg = v(q6)[kload, kend]
      end
      if bit = 7
        let seg = v(q7)[kload, kend]
      end
      let wrong = abs(seg - want) gt vh
      let settle = (vecmax(wrong * span) + 1 + kload - krise) * dt
      let errors = errors + 1
      if settle le settle_margin
        let errors = errors - 1
      end
      if settle gt q_settle
        let q_settle = settle
      end
      if wrong[0] gt 0
        let early = (krise - kload - vecmin(wrong * 1e9 + span)) * dt
        if early gt q_early
          let q_early = early
        end
      end
      let bit = bit + 1
    end
    let g = g + 1
  end
  let base = base + 8 * burst_groups[b]
  let b = b + 1
end

let q_settle_ps = q_settle * 1e12
let q_early_ps = q_early * 1e12
let rclk_low_after_reset = shut_ok = 2
echo "errors = $&errors"
echo "groups = $&groups"
echo "groups_required = $&groups_required"
echo "rclk_low_after_reset = $&rclk_low_after_reset"
echo "rclk_errors = $&rclk_errors"
echo "q_settle_ps = $&q_settle_ps"
echo "q_early_ps = $&q_early_ps"
echo "sampler_delay_min_ps = $&sampler_delay_min_ps"
echo "sampler_delay_max_ps = $&sampler_delay_max_ps"

* ngspice's rusage reports wall time, so the process's own CPU time is read from /proc
echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`
.endc
.end
