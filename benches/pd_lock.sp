* pd_lock: comparator trimmed in place, residual, then lock against the stepped phase

vdd vdd 0 {vdd}

* reference taps, VREF loaded by its route to the samplers
xref vdd 0 vref vrefpd rx_vref
xw_vref vref 0 cparasitic C=80f

* data and clocks through stand-ins of the deskew cells' output drivers
rdata datasrc datain 40
xdata1 datan datain vdd 0 sg13g2_inv_2
xdata2 d datan vdd 0 sg13g2_inv_4
xw_data d 0 cparasitic C=10f
rclk clksrc clkin 50
xclk1 clkn clkin vdd 0 sg13g2_inv_2
xclk2 clk clkn vdd 0 sg13g2_inv_4
rclkb clkbsrc clkbin 50
xclkb1 clkbn clkbin vdd 0 sg13g2_inv_2
xclkb2 clkb clkbn vdd 0 sg13g2_inv_4
xw_clk clk 0 cparasitic C=8f
xw_clkb clkb 0 cparasitic C=8f

* gate enable and hold from the logic's output drivers
xrstb1 rstbn rstbsrc vdd 0 sg13g2_inv_1
xrstb2 rstb rstbn vdd 0 sg13g2_inv_1
vhold holdsrc 0 {vdd}
xhold1 holdn holdsrc vdd 0 sg13g2_inv_1
xhold2 hold holdn vdd 0 sg13g2_inv_1

xtimer vdd 0 clk clkb rstb hold en cmp rst pd_timer
xcore vdd 0 d clk clkb en rst vrefpd vint pd_core

* comparator as in the lane, with a bench offset in series with INP that is 0 V in the lock run
voffset cmpinp vint 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
xcompare vdd 0 cmpinp vrefpd cmp 0 t0 t1 t2 t3 t4 dec decb sampler

* the logic's input flops on the decision
cdec dec 0 5f
cdecb decb 0 5f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(d) v(clk) v(clkb) v(cmp) v(dec) v(en) v(rst) v(rstb) v(vint) v(vrefpd)
let supply = @vdd[dc]
let half = supply / 2
let ui = {ui}
let tb = {tb}

* search state: stage 0 successive approximation, 1 centre, 2 neighbour, 3 residual, 4 done
let stage = 0
let code = 16
let bit = 16
let counted = 0
let ones = 0
let centre = 16
let spread = 0
let moved = 0
let lo = {offset_low}
let hi = {offset_high}
let tries = 0
let offset = 0
let word = 1

* each word's decision is read 4 UI into the next word, where the comparator is idle and the
* latch still holds it, and the next setting is applied there for the next compare
let pause = tb + (16 * (word + 1) + 4) * ui
stop when time > $&pause
tran {tstep} {trim_stop} 0 {tmax}

while stage lt 4
  let last = length(time) - 1
  let now = time[last]
  let late = v(dec)[last] gt half
  echo "pd_lock record $&word $&now $&stage $&code $&offset $&late"
  let counted = counted + 1
  let ones = ones + late
  let decided = 0
  if stage eq 0
    if counted ge {search_words}
      let decided = 1
    end
  end
  if (stage eq 1) or (stage eq 2)
    if counted ge {refine_words}
      let decided = 1
    end
  end
  if stage eq 3
    let decided = 1
  end

  if decided
    let high = (2 * ones) gt counted
    let distance = abs(2 * ones - counted)

    * successive approximation, a late majority keeps the bit
    if stage eq 0
      if not high
        let code = code - bit
      end
      let bit = floor(bit / 2)
      if bit ge 1
        let code = code + bit
      else
        let stage = 1
      end
    else
      if stage eq 1
        let centre = code
        let spread = distance
        let moved = 0
        if high and (code lt 31)
          let code = code + 1
          let moved = 1
        else
          if (not high) and (code gt 0)
            let code = code - 1
            let moved = 1
          end
        end
        let stage = 2
      else
        if stage eq 2
          * back to the centre unless the neighbour balances better
          if moved and (distance ge spread)
            let code = centre
          end
          echo "pd_lock trim $&code"
          let stage = 3
          let offset = (lo + hi) / 2
        else
          * bisection of the bench offset, a late decision puts the residual below it
          if late
            let hi = offset
          else
            let lo = offset
          end
          let tries = tries + 1
          if tries ge {offset_steps}
            let stage = 4
          else
            let offset = (lo + hi) / 2
          end
        end
      end
    end
    let counted = 0
    let ones = 0
  end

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
  alter voffset dc = offset

  let word = word + 1
  delete all
  if stage lt 4
    let pause = tb + (16 * (word + 1) + 4) * ui
    stop when time > $&pause
  end
  resume
end
echo "pd_lock residual $&lo $&hi"
wrdata trim.txt v(en) v(cmp) v(rst) v(rstb) v(dec)
rusage all
{lock_run}
.endc
.end
