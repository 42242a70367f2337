* rx_amp: delay, duty cycle and supply current at 800 MHz

.param period=1.25n edge=60p

* strobe pair, 40 ohm drivers with pad capacitance
vt st 0 pulse(0.4 0.8 0.5n {edge} {edge} {period/2-edge} {period})
vc sc 0 pulse(0.8 0.4 0.5n {edge} {edge} {period/2-edge} {period})
rt st inp 40
rc sc inn 40
ct inp 0 150f
cc inn 0 150f

vamp vamp 0 {vdd}
vgate vgate 0 {vdd}
xamp vamp 0 inp inn out rx_amp

* next stage: dqs_gate held open, ctr_delay input and wire as its load
xgate vgate 0 out vgate gout dqs_gate
cload gout 0 15f
xwire gout 0 cparasitic C=20f

* single-ended copy: DQ0 against rx_vref, pd_core D as load
vdq sd 0 pulse(0.4 0.8 0.5n {edge} {edge} {period/2-edge} {period})
rdq sd dq 40
cdq dq 0 150f
vvref vvref 0 {vdd}
xref vvref 0 vref vrefpd rx_vref
vse vse 0 {vdd}
xse vse 0 dq vref seout rx_amp
cse seout 0 15f

.control
set num_threads=1
tran 1p 11n
let half = v(vamp)[0] / 2
let diff = v(inp) - v(inn)
let dqdiff = v(dq) - v(vref)

meas tran in_rise when diff=0 rise=7
meas tran in_fall when diff=0 fall=7
meas tran out_rise when v(out)=$&half rise=7
meas tran out_fall when v(out)=$&half fall=7
meas tran amp_avg avg i(vamp) from=5.5n to=10.5n
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let dcd_ps = abs(out_fall - out_rise - 625e-12) * 1e12
let idd_ua = -amp_avg * 1e6

meas tran se_in_rise when dqdiff=0 rise=7
meas tran se_in_fall when dqdiff=0 fall=7
meas tran se_out_rise when v(seout)=$&half rise=7
meas tran se_out_fall when v(seout)=$&half fall=7
meas tran se_avg avg i(vse) from=5.5n to=10.5n
let se_delay_rise_ps = (se_out_rise - se_in_rise) * 1e12
let se_delay_fall_ps = (se_out_fall - se_in_fall) * 1e12
let se_dcd_ps = abs(se_out_fall - se_out_rise - 625e-12) * 1e12
let se_idd_ua = -se_avg * 1e6

echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "dcd_ps = $&dcd_ps"
echo "idd_ua = $&idd_ua"
echo "se_delay_rise_ps = $&se_delay_rise_ps"
echo "se_delay_fall_ps = $&se_delay_fall_ps"
echo "se_dcd_ps = $&se_dcd_ps"
echo "se_idd_ua = $&se_idd_ua"
.endc
.end
