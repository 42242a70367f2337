Design notes
============

Changes to the plan
-------------------

Burst format
   The strobe path from the pad to the sampler clock (receiver, gate, eight centring sections and deskew) is more than one UI long at every corner and code. With the plan's static 2 tCK preamble, the first strobe edge would sample bit 1, and bit 0 of every burst would be lost. Every burst's strobe now toggles for 8 UI before the first data bit and 8 UI after the last, so the strobe path may be up to 8 UI late, and a burst carries 32 (BL16) or 48 (BL32) edges, a whole number of groups of eight. The word former drops the leading samples. The lane bench finds the framing once for all bursts and compares every data bit.

Word timer
   pd_timer keeps EN low and RST high through the whole first word after the gate opens, which is the preamble, so the detector never integrates the idle gap before the first strobe edge. RST rises a few gate delays after CMP (at least 100 ps at the fast corner), so the comparator has decided before the integrator is reset.

Deserialiser capture and end of burst
   The sampler's output is valid up to 640 ps after its clock edge at the slow corner, later than the opposite edge. Each sample is therefore captured one whole strobe period after its own sampling edge (DA on the next CLK rise, DB on the next CLKB rise), and group g loads on the CLKB rise of edge 8g+9, two edges after its last sample. The group that holds the last data bit (group 4 of a BL32 burst, group 2 of a BL16 burst) loads and is captured on an RCLK fall inside the postamble, and the pure postamble group is dropped. RCLK is already low when the gate shuts, so the divider's reset makes no extra edge and the output registers hold. The logic needs no separate fetch of the last group.

PD data matching delay
   The phase-trim deskew cell has a code-0 delay of about 475 ps at typical, far more than the 95 ps of the PD's data amplifier, so with the amplifier alone the trim would sit below code 0. rx_centre delays the PD's data through a deskew cell held at mid-code, and the phase trim then lands about one amplifier delay above mid-code, tracking it over corners.

Energy accounting
   rx_lane has separate supplies for DQ0's own cells (deskew, samplers, deserialiser), the strobe path, the centring detector and the reference. The energy figure counts the first in full and the other three divided by eight. The seven deskew cells that stand for the other bits' load on the strobe have a supply of their own and are not counted, because DQ0's cells already stand for one bit.

Rules for the logic
-------------------

The logic is not built yet. These rules come from the circuits and the design review, and its benches must cover them.

- The read FIFO from RCLK to clk holds at least eight groups, because in a seamless read the fifth group is written before the first word has crossed two synchroniser flops at 100 MHz. The logic bench runs a long seamless read at several clk phases.
- While a changed centring code waits for a gap to be applied, the filter is held clear and ignores decisions, and it counts again only with words sampled at the new code. Otherwise a seamless read of 256 words piles up 64 steps.
- The word former drops the samples of the preamble edges that come before bit 0, a number fixed by the codes, and takes every group that the deserialiser delivers. It makes no separate fetch after the gate shuts.
- The gate opens in the idle gap and shuts after the postamble, at least 13 UI after the last strobe edge at the far end, so that the last data group has been captured.

Model
-----

Block characterisation
   model/characterise.py runs five short decks at the corner through the signoff header and netlist, and writes the block parameter file. char_strobe carries the strobe through the channel, rx_amp, dqs_gate, ctr_delay and DQ0's dsk_delay (loaded by both samplers, the deserialiser's clock buffers and the phase-trim input) in one transient, with five code pairs set in idle gaps and five strobe periods a step. The first period and the last two of each burst are left out, because the first edge after idle and the edges at the end of a burst are slower (up to 60 ps at code 255). The same run gives the detector amplifier's delay on PRBS7 data, the duty error at the sampler clock at each code, and the mean supply currents while toggling. char_sampler finds the nominal sampler's offset at trim codes 0, 16 and 31 by bisection, its 10% to 90% aperture from two input steps moved in time, and its clock to Q at 10 mV. char_mismatch finds the untrimmed offset of ten sampler copies under the kit's mismatch models (seed 1). char_pd steps the clock phase word by word at pd_core's pins, with a stand-in word timer of 8 UI and one admitted transition a word, and fits the integrator voltage before CMP against the phase. char_input reads the pad-side capacitances by ac at 800 MHz.

   The trim step is the mean over the whole code range, (offset at 31 minus offset at 0)/31. The duty error is given at the centring code that puts the strobe mid-bit with the least latency, as the lane chooses it. The detector's residual is the comparator's threshold (its offset less the reset pedestal) after the nearest whole trim code, which is what an in-place trim leaves.

Sampler noise
   .noise cannot run on a clocked comparator, so the density is read at the integration nodes with the clock held at 0.4 VDD, where the input pair conducts and the precharge devices still hold those nodes up, as at the start of an evaluation. The input-referred density at 100 MHz is integrated over the noise bandwidth of an integrator as wide as the aperture, 1/(2 aperture). At typical (run ``signoff sim signoff/rdphy.toml model --corner typ``, schematic) this gives 0.86 mV rms, close to the 1 mV that the plan assumed.

Statistical eye
   model/eye.py builds the victim and crosstalk pulse responses from the vector fit of the exact S-parameters (line delay taken out and put back), with 40 ohm drivers at the far end and the characterised DQ input capacitance besides the pads at each near end. At each phase the ISI and crosstalk cursors give exact discrete distributions, convolved with the sampler's Gaussian input noise. Random jitter of 2 ps rms is added as 7.03 sigma each side at 1e-12. The even and odd samplers sit the duty error apart, so the height is the best over the strobe phase of the worse of the two. The aggressors' phase is swept over one UI in 16 steps and the worst is kept for both height and width. The width is read at VREF (VDD/2 against the driver's fixed 0.6 V centre).

   The fit was also written as an ngspice subcircuit, with the 13.6 ps line delay put back by matched T lines (rel=10) on the far-to-near terms only. With a 40 ohm driver and 90 fF at the near ends, its transient pulse and the eye's own FFT pulse both follow the 20-section ladder's within 0.3% of the victim's peak, and the crosstalk within 2.5e-4 of that peak (tests/test_channel.py, which fails at 0.5% and 5e-4). Without the delay the victim misses by 16%.

Centring settle
   model/settle.py runs the loop over one read traffic, repeated sessions of two seamless BL32 reads, each session followed by a gap in which the gate shuts. The next pair's first command comes 9 clk after the previous pair's first, which leaves 80 UI from the last data bit to the next first bit and 64 UI of idle strobe. A session makes five detector words. Word 0 holds the preamble and is dropped, words 1 to 3 admit 11 data boundaries each with the package's window, and the last word, whose decision is read after the gate shuts, admits 8 because the postamble holds the last level. Each data boundary carries a transition with probability 0.1, and only words with at least MIN_TRANS_RESET admitted transitions are counted. The comparator decides on n·G·Δ plus the residual and the sampler's input noise, and the filter steps the code by one at ±THRESH_RESET, then clears. A session's decisions reach the filter after its own gap has begun, so a new code is copied in the gap after the next session. The filter ignores that session's words and counts again from the first session at the new code. A code step takes the local step of the ctr_delay table.

   The loop has settled when the applied code puts the phase within one step of the point where a one-transition word balances. settle_words counts the 16 UI data words read before that session, four a session, and is the worst of 20 fixed seeds from a 0.4 UI late start. THRESH_RESET, MIN_TRANS_RESET, WORD_UI and the admit window are read from rtl/rdphy_pkg.sv.

   The one-session delay was read from rdphy_ctrl in Icarus with the logic testbench's analog model, at typ, slow and fast, over this traffic from a 0.4 UI start on PRBS7 data. For that run the centring block's tracking enable was driven from a net of its own, because Icarus 13 reads the package constant ST_DONE inside a port connection as unknown and the loop never tracked. With the next pair 8 clk after the previous one (48 UI of idle strobe, as in the lane), the gate stayed open at the reset gate_len of 3 and no code moved. With gate_len set to 2 the gate shut in that gap, and the codes moved on the same schedule, so the figure holds for both gaps.

   doc/training_trace.png (``python3 -m model.plot_training``, or ``make plots``) shows the applied code against words read at typ, slow and fast, from the settle model with the committed parameter files and seed 1, carried on 200 words past the settling point. The band is one code either side of the lock point.

Model against the lane
   model/agreement.py folds both waveforms on the same data UIs, centred one channel delay after each far-end slot centre, and reads the eye height (largest gap between the lowest one and the highest zero) and width (longest run of phases at which every bit is on its side of VREF) in the same way. The model waveform is the noiseless response of the fitted channel to the lane's own driver patterns, with VREF at VDD/2.

   On the 128 data bits of the lane bench at typical (``signoff sim signoff/rdphy.toml lane --corner typ``, schematic, DQ and aggressors 20 ps late at the far end), the model's eye is 399.1 mV and 622 ps and the lane's 401.0 mV and 621 ps, an error of 0.5%. Both eyes are nearly a whole UI wide, because the 2 mm channel leaves almost no ISI, so the width compares only the crossing spread.

Crossed corners
---------------

Each block's shortest bench was run at four crossings of the specification's ranges, on the schematic netlists with estimated wire loads. Slow and cold is ss, 1.14 V, 0 °C with wcs passives. Fast and hot at low supply is ff, 1.14 V, 105 °C with bcs passives. The passive crossings keep the locked slow and fast corners and swap only the resistor and capacitor models: ss at 1.14 V and 105 °C with bcs, and ff at 1.26 V and 0 °C with wcs. rx_vref, rx_amp, sampler_offset, dqs_gate and the lane were run at slow and cold through ``signoff sim`` with ``--at temp=0``. Every other run was made by hand with the netlist of a signoff run and a header edited from its own, which for deser, pd_timer and pd_core also includes the kit's standard-cell library because those benches instantiate cells of their own. The sampler figures are for the nominal sampler, without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
     - Figure
   * - rx_vref
     - all four
     - pass
     - VREF 570 mV (630 mV at 1.26 V), 66 to 79 µA
   * - rx_amp
     - slow and cold
     - miss (plan)
     - strobe delay 220 ps rise, 213 ps fall, against 160 ps planned at slow; one-input-static duty error 49.9 ps
   * - rx_amp
     - fast and hot
     - pass
     - 71 ps, 74 ps; duty error 3.2 ps and 13.6 ps
   * - rx_amp
     - ss with bcs
     - pass
     - 138 ps, 141 ps; duty error 3.5 ps and 31.3 ps
   * - rx_amp
     - ff with wcs
     - pass
     - 71 ps, 60 ps; duty error 11.4 ps and 13.8 ps
   * - sampler_offset
     - slow and cold
     - fail
     - 7 of 18 decisions undecided, search ends at code 19, offset after trim not measured
   * - sampler_offset
     - fast and hot, ss with bcs, ff with wcs
     - pass
     - code 15, residual −0.9, +0.1 and −0.9 mV
   * - sampler decisions
     - all four
     - fail at slow and cold
     - 3 of 21 reads undecided near the trip point at slow and cold, none elsewhere (see the design failure below)
   * - dqs_gate
     - slow and cold
     - pass
     - 0 runts, first edge passed, delay 259 ps
   * - dqs_gate
     - fast and hot
     - pass
     - 0 runts, first edge passed, delay 151 ps
   * - dqs_gate
     - ss with bcs
     - pass
     - 0 runts, first edge passed, delay 241 ps
   * - dqs_gate
     - ff with wcs
     - pass
     - 0 runts, first edge passed, delay 124 ps
   * - delays
     - slow and cold
     - pass
     - deskew step 16.8 ps, range 414 ps, code-0 delay 653 ps; centring range 2,657 ps, step ratio 0.79
   * - delays
     - fast and hot
     - pass
     - deskew step 9.1 ps, range 233 ps, code-0 delay 419 ps; centring range 1,483 ps, step ratio 0.93
   * - delays
     - ss with bcs
     - pass
     - deskew step 12.3 ps, range 309 ps, code-0 delay 636 ps; centring range 2,053 ps, step ratio 0.87
   * - delays
     - ff with wcs
     - pass
     - deskew step 11.3 ps, range 288 ps, code-0 delay 365 ps; centring range 1,758 ps, step ratio 0.81
   * - deser
     - slow and cold
     - pass
     - 0 group errors, RCLK low after reset, samples 275 to 575 ps after their edge
   * - deser
     - fast and hot
     - pass
     - 0 group errors, RCLK low after reset, 170 to 290 ps
   * - deser
     - ss with bcs
     - pass
     - 0 group errors, RCLK low after reset, 260 to 485 ps
   * - deser
     - ff with wcs
     - pass
     - 0 group errors, RCLK low after reset, 150 to 265 ps
   * - pd_timer
     - slow and cold
     - pass
     - 0 edges off place, CMP to RST 298 ps
   * - pd_timer
     - fast and hot
     - pass
     - 0 edges off place, CMP to RST 201 ps
   * - pd_timer
     - ss with bcs
     - pass
     - 0 edges off place, CMP to RST 303 ps
   * - pd_timer
     - ff with wcs
     - pass
     - 0 edges off place, CMP to RST 163 ps
   * - pd_core
     - slow and cold
     - no row
     - gain 0.42 mV/ps, zero +35.7 ps (+14.8 ps dense), ripple 164 mV, reset residual 21.7 mV
   * - pd_core
     - fast and hot
     - no row
     - gain 0.58 mV/ps, zero −10.7 ps (−29.2 ps dense), ripple 316 mV, reset residual 1.8 mV
   * - pd_core
     - ss with bcs
     - no row
     - gain 0.68 mV/ps, zero +35.6 ps (+10.0 ps dense), ripple 334 mV, reset residual 16.2 mV
   * - pd_core
     - ff with wcs
     - no row
     - gain 0.32 mV/ps, zero −19.1 ps (−3.9 ps dense), ripple 159 mV, reset residual 1.5 mV
   * - lane
     - slow and cold
     - fail
     - operating point not found through the bench; with the trims loaded after it, 0 errors in 128 bits, margin 278.5 ps (see the design failure below)
   * - lane
     - fast and hot
     - pass
     - 0 errors in 128 bits, margin 277.0 ps (left 331.0 ps), 1.018 pJ/bit, codes centring 16, phase 26, trim 15

pd_core has no row of its own, so its figures are set beside those at the locked corners (gain 0.49, 0.53 and 0.43 mV/ps, zero −4.9, +39 and −28 ps, ripple 200, 230 and 237 mV). With ss transistors its zero stays near +36 ps whatever the passives, and its ripple reaches 316 and 334 mV at fast and hot and with bcs passives. The lane at fast and hot took its codes from block runs at that corner, as the lane bench does, and ran for 1,538 CPU s. Each run of delays took 10 to 12 CPU minutes, pd_core about 12, and deser and pd_timer 2 to 4.

Design failures
---------------

Netlists with the subcircuit line commented out
   xschem keeps only the last ``--tcl`` option, so ``set undo_type memory`` given after ``set top_is_subckt 1`` undid the latter, and every leaf came out with its ``.subckt`` line commented. Both settings now go in one option, and the Makefile refuses a netlist without the subcircuit line.

Channel skin-effect fit
   A resistance rising as the square root of frequency with a constant inductance is not causal, and the R-L ladder branches could follow it only within 15% of the impedance. The exact model now gives the skin term its equal internal reactance, and the fit holds within 0.6% with six branches.

Channel dielectric fit
   A constant capacitance with conductance proportional to frequency is not causal either. Fitting the conductance tightly moved the capacitance 2.2%, so the fit is weighted on the admittance magnitude. The loss of the 2 mm line moves by 0.01 dB or less up to 5 GHz.

Vector fit at 0 Hz
   With a 0 Hz sample the scikit-rf fit diverged. The fit now leaves 0 Hz out and enforces the DC value.

Receiver delay
   A classic Bazes amplifier with its tail gates on one branch output took 225 ps at typical, because that output nearly shuts the PMOS tail at the start of each rising edge. The tail gates now take the average of both branch outputs through two 5 kΩ rppd resistors, and OUT is taken from the inverting branch through one inverter.

Receiver duty cycle
   The switching point follows VDD/2 while the strobe swings about a fixed 0.6 V, which spread the duty-cycle error from 19 to 28 ps over corners. A weak cross-coupled pair across OUT and its complement, with a matched dummy load, holds the crossing near mid rail.

Strobe gate delay
   The kit's latch clock gate with a buffer took 256 ps at the slow corner. A custom NAND and driver, with the enable devices sized off the fast path, brought it to 114 ps.

Strobe gate with a master latch
   A master latch open while the strobe is high, ahead of the gating latch, removed runt pulses but held its old value while the strobe sat low, so an enable change in the idle gap never reached the gate, and after a burst the gate stayed open. It was removed.

Strobe gate with one latch
   With the gating latch alone, the runt bench found 2 runt pulses at typical and 4 at slow, because the latch's D-to-Q delay lets the gated enable change after the strobe has risen.

Sampler latch hysteresis
   A NAND SR latch straight on the StrongARM outputs loaded them by its state and gave more than 10 mV of hysteresis. Two inverters now sit between them.

Sampler trim
   Trim legs switched at the drain through one minimum switch a bit were not monotonic (the 15 to 16 step was −42 mV). Unit devices now drive the integration nodes directly, with the code switch in their source.

Sampler calibration path
   The residual offset after trim had a 3σ of 19 mV at typical, because the pass gate and the calibration gate mismatch acted on a 100 mV kick at the gate nodes. Kick-cancelling devices on the inner inputs brought σ to about 2 mV.

Sampler offset bench
   The first decision after the operating point differs, because the tail starts at 0.53 V instead of 0.27 V, so only the second is read. Moving both inputs in the bisection also moved the trim devices' gate bias, so INN stays at VREF and INP moves.

Word timer edges
   A word timer decoded from flop outputs raised RST about 800 ps after edge 14 at the slow corner, more than one UI. CMP and both EN edges are now gated straight from the clock phases, and every edge is within 295 ps of its strobe edge at slow.

Bench that passed on a failed run
   ``tran 1p {tstop}`` is not expanded inside ``.control``, so the deserialiser bench's simulation failed and it still printed ``errors = 0``. Every check now counts a failure unless it positively passes.

Lane run time
   The lane holds about 2,400 transistors, and with PSP models each Newton iteration costs about 25 ms, so a 5 ps maximum step cost 20 CPU seconds a nanosecond. The lane runs with a 20 ps maximum step (the truncation-error control still shortens it at edges) and KLU, which brings a run of four BL32 bursts to about 20 CPU minutes.

Lane framing
   Aligning each burst on its own was ambiguous, because a PRBS7 segment that opens with a run of zeros also fits one UI earlier against the idle zeros. The bench now takes one framing for all bursts together and refuses a run whose next best framing is not clearly worse.

Delay line stages
   All-inverter delay stages spread 2.55 to 1 in step between the slow and fast corners, so the range at fast could not reach its target without the step at slow passing 20 ps. A series rppd resistor now dominates each stage's drive resistance, and it spreads only about 10% over corners.

Switched capacitors on a node that idles high
   With nmos bottom-plate switches on a node that idles high, the first falling edge drove the floating plate below ground and the off units still loaded the edge. Those nodes now have pmos switches to VDD.

Centring delay duty cycle
   The centring delay's duty cycle drifted by up to 340 ps with code, because the second stage was fed from the first stage's slow loaded node, and because the first strobe period after idle is not settled at high codes. A light inverter pair now sits between the stages, and the delays bench measures the second period.

Centring carries
   A carry cost about 1.2 units because section 1's input edge differed from the other sections'. The same inverter pair now drives every section.

Delays bench run time
   With its real next stages, one code of the delays bench costs about 15 CPU seconds at a 5 ps maximum step, and a coarser step adds 0.5 to 2 ps of noise to the steps. The bench measures every deskew code, every step of centring section 1 and every carry, 47 code pairs, because the eight sections are identical and their delays add. The centring delay drives the deskew cells' input inverters, which are its whole load, and the deskew cell drives two real samplers and the deserialiser's clock buffers. The bench so costs about 16 CPU minutes a corner (972 s at typical), against the plan's 1 minute, and stays on the pending list. It runs beside the lane, whose 29 minutes set CI's wall time.

Strobe gate, clocked latch
   A transmission-gate latch with weak enable buffers let the keeper fight the input, and a gate whose halves were switched at different times left the enable at about 0.7 V, the inverter's switching point. The latch is a clocked inverter, data devices next to the storage node, with its keeper clocked by the strobe and its fast complement, and the enable driver on the far side of a small storage loop. The strobe reaches the NAND through three inverters, so the latch has settled before the strobe does. The gate so takes 169 ps at typical and 243 ps at slow, against 120 ps planned, which the 8 UI preamble absorbs.

Strobe gate residual window
   A fine sweep of EN in 0.5 ps steps at typical found a window about 2.5 ps wide, 134 ps before the strobe's rising crossing, in which a falling EN gives a partial pulse. Every gate with an asynchronous enable has such a window. The bench's 64 positions do not land in it, so its runts = 0 does not show that none exists. In use, EN changes only in the idle gap, where the strobe is static.

Deserialiser lock-up latch
   Q7 first took DB straight on the group clock, which trails CLKB by two gates, and a sweep of the arrival time failed at 80 and 100 ps at the fast corner. A lock-up latch on CLKB now holds sample 8g+7 for half a period.

Phase detector bias
   A bias of an rppd resistor into a diode spread the integrator's I/C by 2 to 1 over corners, because the resistor and the MIM capacitor move the same way at slow and fast. A constant-gm core with a start-up now biases the current sources, and I/C spreads 1.00, 1.03 and 1.21 at typical, slow and fast.

Phase detector switches
   Steering switches of 4 µm (PMOS) and 2 µm (NMOS) left the current sources out of saturation. The switches were enlarged, and the PMOS switch bodies are tied to their tails.

Phase detector p1 replica
   The decision cell's real clock-to-output path is its merge multiplexer's select, not the latch, so a latch replica for p1 left rising and falling data 75 ps apart. The replicas now go through the select path, one for each select direction, and dummy loads give every replica and decision output the same load.

Phase detector reset
   A reset switch of 8 µm (NMOS) and 16 µm (PMOS) had a time constant of 340 ps and carried 19% of a word's charge into the next. It is now 32 µm and 64 µm.

Phase detector gating
   Gating the pulses with three-input NANDs shrank every pulse by 40 to 50 ps. Two-input NANDs now gate them, with RST folded into the EN path.

Phase detector current match (open)
   The up and down currents differ by about 13% at typical, against the 2% that the lock needs, because the NMOS mirror runs in weak inversion and its outputs see other drain voltages than its diode, and the currents move with VINT's swing. The kit's XOR is also 100 to 200 ps slower on its A input than on its B input at slow, so rising and falling data lock 52 ps apart at typical. The core's zero is −4.9 ps at typical but +39 ps at slow and −28 ps at fast, and its gain is 0.49, 0.53 and 0.43 mV/ps. Cascoded steering switches driven from a replica of the on-switch stack, mirrors in stronger inversion, and opposite XOR pin orders for paired pulses are the next step. Row pd_lock stays pending.

Lane time-out
   A clean CI run failed because the lane at the slow corner had not finished within the bench's 30-minute time-out, while a second lane simulation shared the machine. A lane run alone takes about 29 minutes of wall time with every corner in parallel (block runs 5 minutes, the transient 23 minutes), so the lane bench now has a 60-minute time-out. Its cost against the plan's 8 CPU minutes stays open (see the next note).

Lane run time, solver settings
   The lane holds 2,821 transistors, counted through every cell of the flattened netlist, of which the deserialiser has 782, pd_core 692 and pd_timer 444. A 25 ns window of the lane at typical (the idle start, preamble and first 16 bits, codes 50, 16, 26 and 15) was run once with each solver setting below. Device evaluation took 182 of its 210 CPU seconds with KLU, 26.5 ms an iteration, or about 9.4 µs for each PSP transistor.

   .. list-table::
      :header-rows: 1

      * - Setting
        - CPU s
        - Iterations
        - Timepoints
      * - KLU, 20 ps maximum step (the bench)
        - 210
        - 6,875
        - 1,804
      * - Sparse 1.3 instead of KLU
        - 335
        - 8,729
        - not read
      * - Gear integration
        - 239
        - 7,552
        - 1,965
      * - reltol 2e-3
        - 240
        - 7,735
        - 1,602
      * - bypass
        - 216
        - 6,875
        - 1,804

   Over a whole burst (55 ns) a 50 ps or 100 ps maximum step saved 8% and 11% of the CPU time, but moved the margin from 273.6 ps to 246.4 ps and 249.8 ps, because the output points on the slow data edges at the sampler input then lie too far apart for the crossing to be interpolated. The bench keeps KLU and a 20 ps step.

   The timepoints follow the strobe. Each strobe edge takes about 2 ns, three UI, through the receiver, gate, centring sections, deskew cell and sampler (the block runs' delays added up), so several edges are in flight at once, some node switches through most of every UI, and the steps average 16 ps over a burst's window. Four BL32 bursts (190 ns) in 8 CPU minutes would need at most 2.5 CPU seconds a nanosecond, against 7.9 in the transient of a whole lane run at typical (1,497 s), so three times fewer device evaluations. Flops of about 24 transistors in place of the 29 kit flops of 34 in the deserialiser and pd_timer would remove about 300 devices, about 10%. The plan's 8 CPU minutes is therefore out of reach for this lane, and the item stays on the pending list with its measured cost.

Centring delay loses the last strobe edge at slow
   At the slow corner with centring code 255 (6.9 ns through ctr_delay), the last rising edge of a five-period strobe burst never leaves ctr_delay (run ``signoff sim signoff/rdphy.toml model --corner slow``, char_strobe, schematic). The edges at the end of a burst also come out up to 60 ps late at high codes at typical. The characterisation reads the settled edges and reports the lost edges in the parameter file (lost_edges). The trained codes lie far below 255, but a postamble edge lost in this way would cost the deserialiser its last group.

Sampler trim step
   The nominal sampler's offset runs from -85 mV at trim code 0 through +1.1 mV at code 16 to +53 mV at code 31 at typical, a mean step of 4.45 mV against the plan's 2.5 mV, and the steps below code 16 are larger than those above it. The untrimmed offset spreads 9.2 mV (one sigma, ten mismatch copies). The characterisation reports the mean step, so a model trim search moves in steps of that size.
Lane operating point at slow and cold (open)
   At ss, 1.14 V and 0 °C with wcs passives, the lane's operating point fails with the codes that the lane bench derives there (centring 33, deskew 16, phase trim 31, sampler trim 19). Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's transient operating point all fail under KLU, and the lane never starts. With sampler trim 15 and the other codes unchanged, the same deck converges by dynamic gmin stepping in 2,024 iterations (51 CPU s, against 42 CPU s for the failing run), and it also converges once either rx_centre or the deserialiser is taken out. rx_strobe, rx_bit, rx_centre, pd_core, the deserialiser and the sampler each converge alone at that corner.

   Each of these was tried in a scratch copy of the lane and left the failure in place: a shunt of 1 TΩ on every node (with 1 GΩ, gmin and source stepping still failed, and that run was stopped in its transient operating point), 1 GΩ from every switched-capacitor plate to its rail, 1 MΩ from each sampler's tail and trim-leg sources, 1 MΩ on each sampler's Q to break its output latch's symmetry, and pd_core's bias without its start-up. No node is therefore floating. The constant-gm bias in pd_core has one DC solution: cut at the gate of its degenerated device, its loop crosses once at every shunt from 1 mS to 1 pS, with or without the start-up. In the solution at trim 15 the detector comparator's output latch sits at its metastable point (DEC and DECB both at 575 mV, because its set and reset inputs are idle and its halves are matched). pd_core's latches on the static detector clock, its six dummy latches with their gates tied low and the deserialiser's data flops, which have no reset, settle at a rail in a state that the solver picks.

   The odd sampler's trim decides the outcome. The deck converges with the odd sampler at code 15 and the even sampler and the detector comparator at code 19 (1,870 iterations), and it fails in each of the three runs with the odd sampler at code 19 and the other two at 15 or 19. While the gate is shut the strobe is parked with CLK low, so the odd sampler, clocked on CLKB, is held in evaluation with its input pair nearly off (DQ idles at 0.4 V and VREF is 0.57 V). Its StrongARM is then a static latch, and the solver starts near its balance point: the sampler alone with its clock held high converges to outputs of 556 mV and 596 mV for every input from 0.3 V to 0.8 V. The trim legs steer the little current left in the tail, so the code moves this balance point and with it the path of gmin stepping.

   Giving the storage elements a state does not mend the deck. Nodesets on their storage nodes (132 nodes in the samplers, pd_core's latches and the deserialiser's flops, taken from a valid solution) leave the failure in place, whereas a nodeset on a single latch, or on one logic node that holds no state (pd_core's data_n), lets gmin stepping converge along another path to the same solution with DEC still metastable. The outcome follows the solver's path and not the state. A scratch netlist with three circuit changes together also fails: a 0.15/4 µm NMOS from each sampler's Q to VSS, the deserialiser's shift flops reset from RSTB, and pd_core's dummy latches made transparent.

   The circuit has a valid operating point at code 19. A transient that starts from the code-15 operating point and moves the odd sampler's code to 19 at 0.5 ns, before the gate opens, settles by 4.5 ns with every latch at a rail and DEC low (83 CPU s). With that state as a nodeset on every node of the lane, the operating point at code 19 converges directly in 23 Newton iterations (14 CPU s). The failure lies in the solver's search, not in the circuit, so no cell is changed. The lane bench can avoid the search as the chip does after reset: hold the sampler trims at code 15 for the operating point and step them to the derived codes in the idle time before the gate opens (the first 5 ns). With that change in a scratch copy of the lane bench (trims stepped from 15 to 19 at 1 ns), the lane at slow and cold carries 128 bits with no error, with a margin of 278.5 ps, 0.853 pJ/bit and a latency of 7 UI (1,592 CPU s). The change belongs to the lane bench, so through ``signoff sim`` the lane still has no result at slow and cold.

   The trim code that breaks the operating point comes from a fault of the sampler at slow and cold, described in the next note.

Sampler decisions at slow and cold (open)
   The nominal sampler (no mismatch, trim code 16) was run alone in a scratch deck with the circuit of the sampler bench: the clock from an inv_4 behind 100 Ω, DQ from 40 Ω into 150 fF, INN from 1 kΩ with 20 pF, and a deserialiser flop on Q. Each input was held for two clock periods and the second decision read, as the offset bench does, from −30 to +30 mV about VREF in 3 mV steps (from −40 mV at slow and cold). The decision time runs from CLK crossing half the supply to the StrongARM outputs differing by half the supply, and τ is read from the growth of that difference from 50 to 300 mV. The trip point and the decision times at 1, 2, 5 and 10 mV from it come from a fit of t = t0 − τ ln|v − v_trip| to the decided reads. The evaluation half period is 620 to 624 ps.

   .. list-table::
      :header-rows: 1

      * - Corner
        - τ (ps)
        - Trip point (mV)
        - Decision at 1, 2, 5, 10 mV (ps)
        - Undecided reads
      * - typ
        - 37 to 45
        - +3.0
        - 313, 287, 253, 228
        - 0 of 21
      * - slow, and ss with bcs
        - 56 to 70
        - +2.5
        - 459, 420, 368, 329
        - 0 of 21
      * - fast, and ff with wcs
        - 23 to 27
        - +3.9
        - 202, 186, 165, 149
        - 0 of 21
      * - fast and hot at low supply
        - 28 to 32
        - +3.9
        - 244, 225, 199, 179
        - 0 of 21
      * - slow and cold
        - 78 to 113
        - −2.5
        - 638, 587, 520, 469
        - 3 of 21

   The passive crossings give the same figures as the locked corners beside them, because this deck holds no kit resistor or capacitor. At slow and cold τ is twice that at typical, the fit leaves 23 ps rms against 2 to 9 ps elsewhere, and the reads at −4, −1 and +8 mV end the half period with the outputs at 745 and 363 mV, 602 and 481 mV, and 695 and 397 mV. Q then takes either value, not the sign of the output difference. Decisions also depend on the input of the period before: after a 50 mV input of the other sign, the input needed to flip the decision moves by about 9 mV at typical, by more than 11 mV at slow, and by 19 mV at slow and cold after a positive input. In this deck, as in the sampler bench, the input settles about 90 ps before the clock edge, while in the lane the data settles about half a UI before it.

   The data path is not at risk. Data inputs lie at least 170 mV from VREF at every sampling edge, and at slow and cold a decision on −170 mV after +170 mV completes in 391 ps, and one on an input 40 mV below VREF in 351 ps, against 621 ps. The offset search is at risk. Within about 10 mV of the trip point at slow and cold a read can end unresolved, and the SR latch then holds a value that the input did not set. A bisection that reads one decision per step, as the offset bench does, follows such a read and ends off the trip point. The nominal search at slow and cold ended at code 19, which at the slow corner's step of 3.6 mV a code leaves about 8 mV from a trip point of −2.5 mV at code 16. A search that takes the majority of many decisions tolerates reads that fail at random, but these reads also follow the previous decision and the previous input, so a majority can settle anywhere in a band of about ±10 mV. The offset after trim at slow and cold is therefore not known to within the specification's 15 mV at 3 sigma.

   Two sizing changes were tried at slow and cold in the same deck, and neither is kept:

   .. list-table::
      :header-rows: 1

      * - Change
        - τ (ps)
        - Decision at 1, 2, 5, 10 mV (ps)
        - Undecided reads
      * - none
        - 78 to 113
        - 638, 587, 520, 469
        - 3 of 21
      * - integration-node precharge 1 µm to 2 µm
        - 83 to 119
        - 664, 613, 545, 493
        - 2 of 21
      * - latch NMOS and PMOS 2 µm to 3 µm
        - 83 to 123
        - 653, 611, 557, 515
        - 3 of 21

   Both add capacitance on nodes that regenerate, so τ grows. The undecided reads near the trip point and their dependence on the preceding input point to charge left in the tail and on the trim-leg sources from the previous period, not to the latch strength. A precharge of the tail and of the leg sources during the low phase is the next step. The offset search at slow and cold stays open until it ends at a measured offset.

Centring loop enable in a port connection
   The centring loop never stepped in Icarus, while Verilator linted the same source clean. Icarus 13 held the expression ``track && !busy && status == ST_DONE``, written straight into the port connection of rdphy_centre, at 0. Every such expression in rdphy_ctrl is now a named net, and the logic bench's drift case found the loop stepping afterwards.

Offset search and the code copy
   With the offset search evaluating one comparator a clk cycle, its 16 cycles overlapped the opening of the gate for the next read, so only the codes already evaluated reached the samplers and the other seven odd samplers were measured again at their old code. The search ended 13 to 19 mV off on those samplers, and the data words still passed because the eye is far larger. Codes are now copied, and the next read issued, only once an evaluation is complete, and the logic bench checks every trimmed residual against one trim step.

Logic size
   The first logic mapped to 16,278 cells of the kit's typical library (Yosys synth, flattened, abc on sg13g2_stdcell_typ_1p20V_25C), against the plan's 5,000. The offset search counted and evaluated all 16 samplers in parallel, the read FIFO was read two groups a cycle through two eight-way multiplexers, and every FIFO bit was a flop with an enable multiplexer and its own clock inverter. The search now runs one lane's two samplers at a time, the FIFO holds four pairs of groups in latches that shut on the RCLK capture edge, and the same synthesis gives 9,769 cells. That is still nearly twice the plan, so the flow's run time and the 5,000-cell target stay open.
