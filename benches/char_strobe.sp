* char_strobe: strobe path and deskew against code, sampler clock duty, detector amplifier

* supplies by share
vstb vdd_stb 0 {vdd}
vbit vdd_bit 0 {vdd}
vctr vdd_ctr 0 {vdd}
vref vdd_ref 0 {vdd}
vload vdd_load 0 {vdd}

xref vdd_ref 0 vref vrefpd rx_vref
xw_vref vref 0 cparasitic C=80f

* far-end drivers, 40 ohm, the aggressors parked low
rdrv_dq src_dq dqf 40
rdrv_a1 src_a1 a1f 40
rdrv_a2 src_a2 a2f 40
rdrv_st src_st stf 40
rdrv_sc src_sc scf 40
va1 src_a1 0 0.4
va2 src_a2 0 0.4
xchannel a1f dqf a2f stf scf a1n dqn a2n stn scn 0 channel

* strobe path, gate held open
vgate gate_src 0 {vdd}
rgate gate_src gate_en 200
xstrobe vdd_stb 0 stn scn gate_en c0 c1 c2 c3 c4 c5 c6 c7 stb rx_strobe

* the other seven deskew inputs on the strobe spine
xother1 other1 stb vdd_load 0 sg13g2_inv_1
xother2 other2 stb vdd_load 0 sg13g2_inv_1
xother3 other3 stb vdd_load 0 sg13g2_inv_1
xother4 other4 stb vdd_load 0 sg13g2_inv_1
xother5 other5 stb vdd_load 0 sg13g2_inv_1
xother6 other6 stb vdd_load 0 sg13g2_inv_1
xother7 other7 stb vdd_load 0 sg13g2_inv_1

* dq0's deskew with its samplers at trim 16, the deserialiser's clock buffers and the phase trim input
vcal cal 0 0
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
xdeskew vdd_bit 0 stb d0 d1 d2 d3 d4 clk0 clkb dsk_delay
xeven vdd_bit 0 dqn vref clk0 cal vdd_bit vdd_bit trim_low trim_low trim_low trim_low trim_high even even_b sampler
xodd vdd_bit 0 dqn vref clkb cal vdd_bit vdd_bit trim_low trim_low trim_low trim_low trim_high odd odd_b sampler
xdeser_clk deser_clk clk0 vdd_bit 0 sg13g2_buf_2
xdeser_clkb deser_clkb clkb vdd_bit 0 sg13g2_buf_2
xw_dq dqn 0 cparasitic C=6f
xw_clk clk0 0 cparasitic C=10f
xw_clkb clkb 0 cparasitic C=10f

* detector data amplifier, matching delay and phase trim at mid-code, loaded as in rx_centre
xamp vdd_ctr 0 dqn vref pd_amp rx_amp
xmatch vdd_ctr 0 pd_amp 0 0 0 0 vdd_ctr pd_data pd_datab dsk_delay
xtrim vdd_ctr 0 clk0 0 0 0 0 vdd_ctr pd_clk pd_clkb dsk_delay
xw_pd_data pd_data 0 cparasitic C=10f
xw_pd_datab pd_datab 0 cparasitic C=10f
xw_pd_clk pd_clk 0 cparasitic C=8f
xw_pd_clkb pd_clkb 0 cparasitic C=8f
* pd_core's and pd_timer's pins, from char_input
cpd_data pd_data 0 {pd_data_load_ff}
cpd_clk pd_clk 0 {pd_clk_load_ff}
cpd_clkb pd_clkb 0 {pd_clkb_load_ff}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(stn) v(scn) v(xstrobe.amp_out) v(xstrobe.gate_out) v(stb) v(clk0) v(clkb) v(dqn) v(vref) v(pd_amp) v(pd_data) v(pd_clk) v(pd_clkb) i(vstb) i(vbit) i(vctr) i(vref)
tran 20p {tstop} 0 {tmax}
wrdata strobe.txt v(stn) v(scn) v(xstrobe.amp_out) v(xstrobe.gate_out) v(stb) v(clk0) v(clkb) v(dqn) v(vref) v(pd_amp) v(pd_data) v(pd_clk) v(pd_clkb) i(vstb) i(vbit) i(vctr) i(vref)
rusage all
.endc
.end
