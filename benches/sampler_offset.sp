* sampler_offset: trim search and input offset after trim

.param vref={vdd/2} tper=1250p

* every operating point of the search failed its direct Newton solve and fell back to gmin stepping,
* which reaches the same point, so the direct attempt is skipped
.option noopiter

vdd vdd 0 {vdd}

* clock stand-in for the dsk_delay driver
vclk clksrc 0 pulse({vdd} 0 10p 40p 40p {tper/2-40p} {tper})
rclk clksrc clkin 100
xdrv clk clkin vdd 0 sg13g2_inv_4

* 40 ohm driver into the 150 fF pad
vinp padsrc 0 {vref}
rpad padsrc inp 40
cpad inp 0 150f

* vref stand-in with ladder impedance and decoupling
vinn refsrc 0 {vref}
rref refsrc inn 1k
cref inn 0 20p

vcal cal 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

xsmp vdd 0 inp inn clk cal vdd vdd t0 t1 t2 t3 t4 q qb sampler

* stand-in for the deser flop input and its wire
cq q 0 8f
cqb qb 0 8f

.control
set num_threads=1
let supply = @vdd[dc]
let vmid = supply / 2

* stages: raw offset at code 16, the logic's search (successive approximation, centre, neighbour)
* under cal, and the offset at the code found
let stage = 0
let code = 16
let bit = 16
let downward = 0
let moved = 0
let lo = -64m
let hi = 64m
let start_lo = lo
let start_hi = hi
let bisections = 5
let tries = 0
let widened = 0
let undecided = 0
let runs = 0
let raw = 0
let raw_ok = 0
let offset = 0
let offset_ok = 0

while stage lt 5

  * inputs, cal and code, with inn held at vref as in use
  let vdiff = 0
  let calv = 0
  if stage ge 1 and stage le 3
    let calv = supply
  else
    let vdiff = (lo + hi) / 2
  end
  alter vcal dc = calv
  let vp = vmid + vdiff
  alter vinp dc = vp
  let level = supply * (floor(code / 16) % 2)
  alter vt4 dc = level
  let level = supply * (floor(code / 8) % 2)
  alter vt3 dc = level
  let level = supply * (floor(code / 4) % 2)
  alter vt2 dc = level
  let level = supply * (floor(code / 2) % 2)
  alter vt1 dc = level
  let level = supply * (code % 2)
  alter vt0 dc = level

  * the first evaluation starts from the operating point, where the tail sits higher
  * than in steady clocking, so only the second one is read, late in the hold
  tran 50p 2300p
  let hold = (time gt 2200p) & (time lt 2300p)
  let qread = mean(v(q) * hold) / mean(hold) / supply
  set q_text = "$&qread"
  setplot const
  destroy all
  let qread = $q_text
  let runs = runs + 1
  if qread gt 0.2 and qread lt 0.8
    let undecided = undecided + 1
  end
  let decision = qread gt 0.5

  * a high decision puts the threshold below vdiff
  if stage eq 0 or stage eq 4
    if decision
      let hi = vdiff
    else
      let lo = vdiff
    end
    let tries = tries + 1
    if tries ge bisections
      let result = (lo + hi) / 2
      let span = hi - lo
      let edge = (abs(result - start_lo) lt span) or (abs(result - start_hi) lt span)
      if stage eq 0
        let raw = result
        let raw_ok = not edge
        let stage = 1
        let code = 16
        let bit = 16
      else
        if edge and (widened eq 0)
          let widened = 1
          let lo = -128m
          let hi = 128m
          let start_lo = lo
          let start_hi = hi
          let bisections = 10
          let tries = 0
        else
          let offset = result
          let offset_ok = not edge
          let stage = 5
        end
      end
    end
    continue
  end

  * the logic's search with TRIM_INVERT clear, where a low decision asks for a lower code, one read
  * standing for all its decisions at a code; benches/offset_replay.py replays these records
  echo "offset search $&code $&decision"
  let lower = not decision

  if stage eq 1
    if lower
      let code = code - bit
    end
    let bit = bit / 2
    if bit ge 1
      let code = code + bit
    else
      let stage = 2
    end
    continue
  end

  * centre: one code toward balance
  if stage eq 2
    let downward = lower
    let moved = 0
    if lower and (code gt 0)
      let code = code - 1
      let moved = 1
    end
    if (not lower) and (code lt 31)
      let code = code + 1
      let moved = 1
    end
    let stage = 3
    continue
  end

  * neighbour: a single read lies no nearer balance than the centre's, so the centre is kept
  if moved
    if downward
      let code = code + 1
    else
      let code = code - 1
    end
  end
  let stage = 4
  let lo = -8m
  let hi = 8m
  let start_lo = lo
  let start_hi = hi
  let bisections = 6
  let tries = 0
end

* results
echo "trim_code = $&code"
if raw_ok
  let raw_offset_mv = raw * 1000
  echo "raw_offset_mv = $&raw_offset_mv"
else
  echo "raw offset outside +-64 mV at code 16, not measured"
end
* a metastable read only comes from a run at the threshold, so more than two point to a dead latch
if offset_ok and (undecided le 2)
  let offset_mv = offset * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "offset after trim not measured: undecided $&undecided, outside range $&widened"
end
echo "runs = $&runs"

* ngspice's rusage reports wall time, so the process's own CPU time is read from /proc
echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`
.endc
.end
