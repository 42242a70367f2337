* char_input: pad-side input capacitance of a DQ input and of the strobe receiver, and the detector's pin loads, at 800 MHz

.param vref={vdd/2}

vdd vdd 0 {vdd}
vinn vinn 0 {vref}
vcal cal 0 0
vlow low 0 0

* dq input: even and odd samplers, one clock high and one low, and the detector's amplifier
vdq dq 0 dc {vref} ac 1
vclk_high clk_high 0 {vdd}
xeven vdd 0 dq vinn clk_high cal vdd vdd low low low low vdd qe qbe sampler
xodd vdd 0 dq vinn low cal vdd vdd low low low low vdd qo qbo sampler
xamp vdd 0 dq vinn amp_out rx_amp
xamp_load amp_load amp_out vdd 0 sg13g2_inv_1
xw_dq dq 0 cparasitic C=6f

* strobe input: the true pad of the receiver with the complement pad held, pulls and wire
vst st 0 dc 0.4 ac 1
vsc sc 0 dc 0.8
xpark vdd 0 st sc dqs_park
xrx vdd 0 st sc rx_out rx_amp
xrx_load rx_load rx_out vdd 0 sg13g2_inv_1
xw_st st 0 cparasitic C=8f

* detector: pd_core and pd_timer on the phase trim's and the matching cell's outputs as in
* rx_centre, timer held in reset, clocks parked. CLKB is driven in antiphase, as it moves, so
* that the coupling between the clocks counts twice, and every net in the one ac run, because
* each further operating point of the detector costs as much as the rest of the deck.
vdet_data det_data 0 dc 0 ac 1
vdet_clk det_clk 0 dc 0 ac 1
vdet_clkb det_clkb 0 dc {vdd} ac 1 180
vdet_ref det_ref 0 {vref}
xdet_core vdd 0 det_data det_clk det_clkb det_en det_rst det_ref det_vint pd_core
xdet_timer vdd 0 det_clk det_clkb low low det_en det_cmp det_rst pd_timer

.control
set num_threads=1
ac lin 1 800meg 800meg
let dq_input_cap_ff = -imag(i(vdq)) / (2 * pi * 800e6) * 1e15
let dqs_input_cap_ff = -imag(i(vst)) / (2 * pi * 800e6) * 1e15
echo "dq_input_cap_ff = $&dq_input_cap_ff"
echo "dqs_input_cap_ff = $&dqs_input_cap_ff"
let pd_data_load_ff = -imag(i(vdet_data)) / (2 * pi * 800e6) * 1e15
let pd_clk_load_ff = -imag(i(vdet_clk)) / (2 * pi * 800e6) * 1e15
let pd_clkb_load_ff = imag(i(vdet_clkb)) / (2 * pi * 800e6) * 1e15
echo "pd_data_load_ff = $&pd_data_load_ff"
echo "pd_clk_load_ff = $&pd_clk_load_ff"
echo "pd_clkb_load_ff = $&pd_clkb_load_ff"
rusage all
.endc
.end
