* dqs_gate: runt pulses for enable edges across the strobe period, and bursts after idle gaps

.param period=1.25n edge=60p
.param window={4*period} step={period/32}
.param part=1
.option klu

vamp vamp 0 {vdd}
vgate vgate 0 {vdd}

.if (part == 1)

* strobe through pads and rx_amp
vt st 0 pulse(0.4 0.8 0.3n {edge} {edge} {period/2-edge} {period})
vc sc 0 pulse(0.8 0.4 0.3n {edge} {edge} {period/2-edge} {period})
rt st dqst 40
rc sc dqsc 40
ct dqst 0 150f
cc dqsc 0 150f
xamp vamp 0 dqst dqsc in rx_amp

* enable edges slide one step a window, each fall half a step off its rise
ven enraw 0 pulse(0 {vdd} 2n 50p 50p {2*period+step/2} {window+step})
ren enraw en 100

xgate vgate 0 in en out dqs_gate

* ctr_delay input and its wire
cload out 0 15f
xwire out 0 cparasitic C=20f

.else

* bursts of four strobe periods from a static low, gate opened and shut in the gaps
vtoggle toggle 0 pulse(0 1 0.3n {edge} {edge} {period/2-edge} {period})
vburst burst 0 pwl(0 0 5.25n 0 5.27n 1 10.25n 1 10.27n 0 15.25n 0 15.27n 1 20.25n 1 20.27n 0 25.25n 0 25.27n 1 30.25n 1 30.27n 0)
bt2 st2 0 v=0.4+0.4*v(toggle)*v(burst)
bc2 sc2 0 v=0.8-0.4*v(toggle)*v(burst)
rt2 st2 dqst2 40
rc2 sc2 dqsc2 40
ct2 dqst2 0 150f
cc2 dqsc2 0 150f
xamp2 vamp 0 dqst2 dqsc2 in2 rx_amp
ven2 enraw2 0 pwl(0 0 3n 0 3.05n {vdd} 12.5n {vdd} 12.55n 0 22.5n 0 22.55n {vdd})
ren2 enraw2 en2 100
xgate2 vgate 0 in2 en2 out2 dqs_gate
cload2 out2 0 15f
xwire2 out2 0 cparasitic C=20f

.endif

.control
set num_threads=1

* the sweep is judged on counts and widths, which a 10 ps step reads within 1 ps, so only the bursts keep 5 ps
tran 5p 164n 0 10p
rusage tranpoints traniter
let supply = v(vgate)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let limit = 0.7 * 625e-12

* crossings counted from the samples
let npts = length(v(out))
let now = v(out)[1,npts-1]
let before = v(out)[0,npts-2]
let up50 = mean((now gt half) * (before le half)) * (npts - 1)
let up10 = mean((now gt low) * (before le low)) * (npts - 1)
let up90 = mean((now gt high) * (before le high)) * (npts - 1)
let down90 = mean((now lt high) * (before ge high)) * (npts - 1)
let down10 = mean((now lt low) * (before ge low)) * (npts - 1)

* swings that miss a rail band
let runts = abs(up10 - up90) + abs(down90 - down10)

* pulse and gap widths at mid rail
let least_width = 1
let least_gap = 1
let k = 1
while k <= up50
  meas tran rise_at when v(out)=$&half rise=$&k
  meas tran fall_at when v(out)=$&half fall=$&k
  let least_width = min(least_width, fall_at - rise_at)
  if fall_at - rise_at lt limit
    let runts = runts + 1
  end
  if k > 1
    let least_gap = min(least_gap, rise_at - last_fall)
    if rise_at - last_fall lt limit
      let runts = runts + 1
    end
  end
  let last_fall = fall_at
  let k = k + 1
end

let least_width_ps = least_width * 1e12
let least_gap_ps = least_gap * 1e12
echo "pulses = $&up50"
echo "runts = $&runts"
echo "least_width_ps = $&least_width_ps"
echo "least_gap_ps = $&least_gap_ps"

* bursts in a run of their own, so the sweep's devices are not carried through it
alterparam part = 2
reset
tran 5p 32n
rusage tranpoints traniter
let supply = v(vgate)[0]
let half = supply / 2
let high = 0.9 * supply
let limit = 0.7 * 625e-12

* delay at the fourth strobe period of the first burst, the gate open throughout
meas tran delay_rise trig v(in2) val=$&half rise=1 td=8.5n targ v(out2) val=$&half rise=1 td=8.5n
meas tran delay_fall trig v(in2) val=$&half fall=1 td=8.5n targ v(out2) val=$&half fall=1 td=8.5n
let delay_ps = max(delay_rise, delay_fall) * 1e12
let dcd_ps = abs(delay_fall - delay_rise) * 1e12
echo "delay_ps = $&delay_ps"
echo "dcd_ps = $&dcd_ps"

* first edge of each opened burst, nothing while shut
let npts2 = length(v(out2))
let now2 = v(out2)[1,npts2-1]
let before2 = v(out2)[0,npts2-2]
let sample_time = time[1,npts2-1]
let shut_edges = mean((now2 gt half) * (before2 le half) * (sample_time gt 12.5n) * (sample_time lt 22.5n)) * (npts2 - 1)
let burst_edges = mean((now2 gt half) * (before2 le half)) * (npts2 - 1)
let first_edge_passed = 1
foreach burst_rise 1 9
  let out_first = 0
  let out_first_fall = 0
  let out_first_max = 0
  meas tran in_first when v(in2)=$&half rise=$burst_rise
  let out_rise = 1 + ($burst_rise - 1) / 2
  meas tran out_first when v(out2)=$&half rise=$&out_rise
  meas tran out_first_fall when v(out2)=$&half fall=$&out_rise
  let first_start = in_first
  let first_end = in_first + 625e-12
  meas tran out_first_max max v(out2) from=$&first_start to=$&first_end
  if abs(out_first - in_first) gt 625e-12
    let first_edge_passed = 0
  end
  if out_first_fall - out_first lt limit
    let first_edge_passed = 0
  end
  if out_first_max lt high
    let first_edge_passed = 0
  end
end

echo "first_edge_passed = $&first_edge_passed"
echo "burst_edges = $&burst_edges"
echo "shut_edges = $&shut_edges"

* ngspice's rusage reports wall time, so the process's own CPU time is read from /proc
echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`
.endc
.end
