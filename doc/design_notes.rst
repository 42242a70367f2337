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

Detector comparator trim
   The plan gives the detector's comparator a finer trim unit or a half-weight sixth leg, for a step of at most 3 mV. A half-weight leg alone left in-place steps of up to 2.875 ± 0.125 mV at fast, because the 5-bit step near mid-code reaches about 5.1 mV there, and the bench resolves the step only to within the held words' scatter. The comparator therefore has two legs below bit 0, a half-weight and a quarter-weight one, and a 7-bit code that the logic searches from 64 (Detector word window). The samplers keep their 5-bit trims and tie both legs high.

Energy accounting
   rx_lane has separate supplies for DQ0's own cells (deskew, samplers, deserialiser), the strobe path, the centring detector and the reference. The energy figure counts the first in full and the other three divided by eight. The seven deskew cells that stand for the other bits' load on the strobe have a supply of their own and are not counted, because DQ0's cells already stand for one bit.

Group capture window
   The plan captures the eight groups on the falling edge of DQ0's RCLK and gives the half period either side, ±2 ns, to bit-to-bit skew. The logic's own RCLK tree behind the FIFO's clock gates delays that edge by about 1.4 ns at slow and 0.6 ns at fast, so with ±2 ns at the ports the routed logic missed by −0.197 ns (setup) and −0.145 ns (hold) at slow. The skew that the byte really has is smaller. In the deser bench a lane's Q changes within 0.25 ns of its own RCLK rising (q_early_ps −105 to −185 ps), and the lanes' RCLKs differ by their deskew codes, at most the deskew range (394 ps at slow), and by their wiring to the logic. The flow now takes ±1.0 ns at the ports, which keeps more than twice that, and the rest of the half period goes to the logic's clock tree. The byte's floorplan must keep the eight RCLK and group routes within 0.3 ns of each other.

Rules for the logic
-------------------

These rules come from the circuits and the design review. The logic follows them, and its bench covers each one.

- The read FIFO from RCLK to clk holds at least eight groups, because in a seamless read the fifth group is written before the first word has crossed two synchroniser flops at 100 MHz. The logic bench runs a long seamless read at several clk phases.
- While a changed centring code waits for a gap to be applied, the filter is held clear and ignores decisions, and it counts again only with words sampled at the new code. Otherwise a seamless read of 256 words piles up 64 steps.
- The word former drops the samples of the preamble edges that come before bit 0, a number fixed by the codes, and takes every group that the deserialiser delivers. It makes no separate fetch after the gate shuts.
- The gate opens in the idle gap and shuts after the postamble, at least 13 UI after the last strobe edge at the far end, so that the last data group has been captured.
- The read FIFO's latches are reset, because the word output and the checkers take the word straight from them in the cycle that pops it. The reset test counts every output bit.

Model
-----

Block characterisation
   model/characterise.py runs six short decks at the corner through the signoff header and netlist, and writes the block parameter file. char_strobe carries the strobe through the channel, rx_amp, dqs_gate, ctr_delay and DQ0's dsk_delay (loaded by both samplers, the deserialiser's clock buffers and the phase-trim input) in one transient of five steps. Each step sets a centring and a deskew code in an idle gap and then toggles the strobe. The codes are paired as (0, 24), (64, 16), (128, 8), (192, 31) and (255, 0), so the path is longest at centring code 255 with deskew code 0, and the centring codes near the lock points see deskew codes near mid-range. Each burst opens with a high pulse of one strobe period, followed by four periods, because the loaded centring line narrows the first pulse after idle at its top codes (see Design failures). Edges are paired by count from the first edge of the burst, and a step whose output carries more or fewer edges than its input fails the run. The delays and the duty error are the means over the second and third periods. Note that deskew code 0 is measured behind centring code 255, whose slower output edges add 7 to 18 ps to it against a pairing with centring code 0. The same run gives the detector amplifier's delay on PRBS7 data, the data's delay from the pad to pd_core's D pin through the amplifier and the matching cell for rising and falling data, the phase trim's delay at code 16 from its input's rise to CLK's rise and from its input's fall to CLKB's rise, and the mean supply currents while toggling, with the burst's charge spread over one UI an edge. The matching cell and the phase trim carry pd_core's and pd_timer's pin loads from char_input besides their wire loads. char_sampler finds the nominal sampler's offset at trim codes 0, 16 and 31 by bisection, its 10% to 90% aperture from two input steps moved in time, and its clock to Q at 10 mV. char_noise holds the noise copy, which has no clock to follow, so it does not load every transient of char_sampler. char_mismatch finds the untrimmed offset of ten sampler copies under the kit's mismatch models (seed 1). char_pd steps the clock phase word by word, with a stand-in word timer of 8 UI and one admitted transition a word, and reads the detector's zero for each data sense and clock edge from the integrator voltage before CMP (see Detector zero). char_input reads the pad-side capacitances, and the loads of pd_core and pd_timer on the detector's data and clocks, by ac at 800 MHz.

   Both delay tables must rise with code, and no step (ps a code between neighbouring table codes) may differ from the step next to it by more than a factor of 2. The characterisation refuses a run that breaks this rule, and ``python3 -m model.characterise --check FILE`` applies it to a parameter file.

   A sampler's offset in the parameter file is its trip point, the input about VREF at which Q goes high, and the model's comparators decide high above it. The trim step is the mean over the whole code range, (offset at 31 minus offset at 0)/31. The duty error is given at the centring code that puts the strobe mid-bit with the least latency, as the lane chooses it. The detector's residual is the comparator's threshold (its offset less the reset pedestal) after the nearest whole trim code, which is what an in-place trim leaves.

Strobe latency limit
   The strobe's latency from the pad to the sampler clock is the sum of rx_amp, dqs_gate, ctr_delay and dsk_delay at code 16. ctr_code_limit in the parameter file is the largest centring code at which it stays below 8 UI (5,000 ps). Centring puts the latency half a UI past a whole number of UI, so the two centre solutions nearest the limit lie at 7.5 UI, where the second strobe edge of the burst samples bit 0, and at 8.5 UI, where the first edge after idle would have to, and that edge leaves the loaded centring line narrowed. The limit lies midway between them. A first version set it at 7.5 UI, which cut through the 7.5 UI solution itself, so at the slow corner no centre was left below it (the logic bench's training ended with NO_WINDOW, DQ0's centre at code 41 against a limit of 37). The figures below come from the committed parameter files (``python3 -m model.make_blocks``, schematic).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Latency at code 0
        - ctr_code_limit
        - Latency passes 8 UI at code
      * - typ
        - 3,116 ps
        - 255
        - never (4,982 ps at code 255)
      * - slow
        - 4,315 ps
        - 68
        - 69
      * - fast
        - 2,328 ps
        - 255
        - never (3,662 ps at code 255)

   The centring line loses no edge at any code that the logic can use. Only the first pulse after idle is at risk, and only at high codes. In the first char_strobe (one-UI pulses, see Design failures) at slow it left ctr_delay 623 ps wide at code 0 and 576 ps at code 64, which lies below the limit of 68, and the deskew cell at code 8 passed the latter at 549 ps. The first loss at slow was at centring code 255, or at deskew code 24 behind centring code 192. At typical and fast no pulse was lost at any pair of codes.

Characterisation run time
   The characterisation must stay within 3 CPU minutes a corner in each bench that runs it, and the model bench within 4. Its decks first cost about 211 CPU s at slow, run one at a time (char_strobe 74 s, char_sampler with the noise copy 53 s, char_mismatch 26 s, char_pd 58 s). Three cuts were kept then: char_strobe's idle gap went from 11 to 7 ns and its run-in from 1.25 to 0.625 ns, the noise copy moved to a deck of its own (char_noise), because its held clock made it half of char_sampler's cost, and char_pd steps six words instead of eight. Three attempts were not kept. A 100 ps maximum step in char_sampler and char_mismatch moved the offset at code 31 by 5 mV and ran slower. A 100 ps maximum step in char_pd moved the detector's figures by 2 to 3% for 7% of its time. Splitting char_sampler into an offset deck and an aperture deck saved about 35 s but halved the load on the clock driver, which moved the trim step at slow by 28%.

   Each bench now runs only the decks whose figures it reads. Training reads every deck: the other samplers' offsets are drawn from the mismatch deck's sigma, the comparators decide with the noise deck's input noise, and its parameter check asks for the clock to Q. The lane therefore runs them all, and ``python3 -m model.characterise --out PATH`` does so by default (``--bench lane``). The model bench's eye and settle loop read the input capacitance, the duty error, the input noise, the centring table and code limit, and the detector's gain and residual. It runs neither char_mismatch nor char_sampler's last transient (clock to Q at 10 mV, 477 of its 2,461 timepoints at typical). ``--bench model`` makes the same choice. Both refuse a parameter file that lacks a key which their bench reads, and the lane's keys cover every key of training's check. python3 -m model.make_blocks sets RDPHY_DECKS=lane for the model bench, because the committed parameter files feed training.

   Every deck ends with ``rusage all``, and the characterisation prints each deck's timepoints and Newton iterations, and the CPU seconds of its ngspice process from the kernel's count (in the runs of this note, ngspice's own analysis time, which ngspice 45 counts as elapsed time). Device evaluation takes 86 to 90% of every deck's analysis time, so CPU time follows the iterations. Two cuts leave the parameter files as they were. Each of char_sampler's 18 operating points and char_mismatch's 7 spends the plain Newton attempt's 100 iterations without converging and then converges by gmin stepping, so both decks skip the attempt (``option noopiter``), and every figure stays the same. char_pd ends with its last word instead of 2 UI later, which leaves its last decision 1.5 UI (937 ps) after the compare strobe to settle, and the run fails if the decision is still between rails at the end. The detector's supply current, averaged up to the last point of the run, moved by 0.002%, below the file's rounding, and no other figure moved.

   The counts below come from runs of each deck alone on the header and cells of a model bench's run folder, old and new deck, and from the model bench itself (``signoff sim signoff/rdphy.toml model``, schematic with pd_core extracted) with the new decks, with RDPHY_DECKS=lane (the lane's set) and without (the model bench's set). char_strobe and char_input did not change. Every parameter file of the lane's set at typ, slow and fast was equal, key for key, to the committed one, and the model bench's set printed the same eye height (387.3, 387.5 and 387.6 mV) and settle words (420, 308 and 572). ``python3 -m tb.train`` on the three files gave the codes as before (centring, deskew, phase trim and the even, odd and detector trims 48, 16, 25, 16, 16, 16 at typ, 41, 16, 29, 16, 16, 15 at slow and 99, 16, 22, 16, 16, 16 at fast).

   .. list-table:: Newton iterations, old deck and new (timepoints in parentheses where they changed)
      :header-rows: 1

      * - Deck
        - typ
        - slow
        - fast
      * - char_strobe
        - 15,272
        - 14,415
        - 15,841
      * - char_sampler with char_noise, lane
        - 11,806 and 9,988
        - 11,327 and 9,509
        - 12,041 and 10,223
      * - char_sampler with char_noise, model bench
        - 11,806 and 8,417 (2,461 and 1,984)
        - 11,327 and 7,994 (2,440 and 1,967)
        - 12,041 and 8,648 (2,468 and 1,990)
      * - char_mismatch, lane only
        - 3,768 and 3,061
        - 3,554 and 2,847
        - 5,411 and 3,272
      * - char_pd
        - 8,403 and 8,234 (1,818 and 1,774)
        - 7,715 and 7,542 (1,785 and 1,740)
        - 9,462 and 9,269 (1,976 and 1,925)
      * - char_input
        - 283
        - 206
        - 33
      * - lane's characterisation
        - 39,532 and 36,838 (−6.8%)
        - 37,217 and 34,519 (−7.2%)
        - 42,788 and 38,638 (−9.7%)
      * - model bench's characterisation
        - 39,532 and 32,206 (−18.5%)
        - 37,217 and 30,157 (−19.0%)
        - 42,788 and 33,791 (−21.0%)

   No quiet machine was available. Every run shared the eight cores with other simulations at a load average of 7 to 9, which roughly doubles CPU time against the uncontended figures in the README. Run in pairs at the same time at typ, the old and new char_sampler took 80.3 and 67.5 CPU s, and char_mismatch 42.1 and 35.7 s. The model bench's analysis seconds (ngspice's own figure, elapsed time) were as below.

   .. list-table:: Characterisation in the model bench, ngspice's analysis seconds on the loaded machine
      :header-rows: 1

      * - Decks
        - typ
        - slow
        - fast
      * - old, every deck (typ and slow side by side)
        - 391.5
        - 356.9
        - not run
      * - new, the lane's set (typ and slow side by side)
        - 352.0
        - 332.5
        - 351.5
      * - new, the model bench's set
        - 289.0
        - 264.5
        - 318.3

   Scaled by the iterations, the uncontended figures of the README (lane 181, 169 and 193 CPU s, model 181, 200 and 228 s) become about 169, 157 and 174 CPU s for the lane's characterisation and 147, 162 and 180 s for the model bench's. The model bench adds about 12 CPU s to its characterisation (channel fit 1.9 s, responses 0.9 s, eye 3.5 s, settle 0.3 s, and 1 to 2 s of start-up for each ngspice run), so it comes to about 159 to 192 CPU s a corner. The second clean run in the README, with lane characterisations of 238 and 214 CPU s, would scale to 222 and 198 s, so the lane's 3 minutes are not shown to hold until a clean CI run measures them, and the row stays on the pending list.

   The planted fault pd_merge_order, applied to a copy of the project, still failed centring_settle with 20,000 words in the model bench's set at typ (detector gain −0.926 mV/ps) and at slow (the comparator held one decision), at 305.6 and 269.2 analysis CPU s on the loaded machine. Its three model runs now cost what the model bench costs.

   Further attempts on the two largest decks were not kept. A relative tolerance of 2e-3 instead of 1e-3 cut char_strobe from 3,214 to 2,195 timepoints (149 to 117 CPU s side by side at typ), but it moved the centring table by +59 to +85 ps, the deskew table by +6 to +23 ps and the duty error by up to 38 ps. So the strobe path's figures are good to a few tens of ps against the solver tolerance, which is worth knowing when the model and the lane disagree. Gear integration took 4,543 timepoints and 184 CPU s against 3,214 and 149. Bursts of four strobe periods instead of five, the last period not being measured, cut char_strobe to 2,774 timepoints and 105 CPU s, but the centring table moved by +4 to +22 ps and the duty error by up to 28 ps, which suggests that the measured edges still feel the later ones in the centring line. char_strobe's operating point takes 1,584 iterations of gmin stepping. Skipping the plain Newton attempt there saved 3 iterations (and 3 of 8,403 in char_pd), and neither source stepping alone (``option gminsteps=0``) nor ten fixed gmin steps (``option gminsteps=10``) found an operating point. A shunt of 1 TΩ on every node (``option rshunt=1e12``), which no physical figure should notice, left that gmin stepping as long as before and moved the centring table by −4 to +9 ps, the deskew table by up to 6 ps and the duty error by up to 10 ps. char_strobe's figures therefore carry numerical scatter of that size. The looser tolerance and the shorter bursts moved the centring table further than that, and in one direction.

Sampler noise
   .noise cannot run on a clocked comparator, so the density is read at the integration nodes with the clock held at 0.4 VDD, where the input pair conducts and the precharge devices still hold those nodes up, as at the start of an evaluation. The input-referred density at 100 MHz is integrated over the noise bandwidth of an integrator as wide as the aperture, 1/(2 aperture). At typical (run ``signoff sim signoff/rdphy.toml model --corner typ``, schematic) this gives 0.86 mV rms, close to the 1 mV that the plan assumed.

Statistical eye
   model/eye.py builds the victim and crosstalk pulse responses from the vector fit of the exact S-parameters (line delay taken out and put back), with 40 ohm drivers at the far end and the characterised DQ input capacitance besides the pads at each near end. At each phase the ISI and crosstalk cursors give exact discrete distributions, convolved with the sampler's Gaussian input noise. Random jitter of 2 ps rms is added as 7.03 sigma each side at 1e-12. The even and odd samplers sit the duty error apart, so the height is the best over the strobe phase of the worse of the two. The aggressors' phase is swept over one UI in 16 steps and the worst is kept for both height and width. The width is read at VREF (VDD/2 against the driver's fixed 0.6 V centre).

   The fit was also written as an ngspice subcircuit, with the 13.6 ps line delay put back by matched T lines (rel=10) on the far-to-near terms only. With a 40 ohm driver and 90 fF at the near ends, its transient pulse and the eye's own FFT pulse both follow the 20-section ladder's within 0.3% of the victim's peak, and the crosstalk within 2.5e-4 of that peak (tests/test_channel.py, which fails at 0.5% and 5e-4). Without the delay the victim misses by 16%.

Centring settle
   model/settle.py runs the loop over one read traffic, repeated gate openings, each of two seamless BL32 reads followed by a gap in which the gate shuts. The next pair's first command comes 9 clk after the previous pair's first, which leaves 80 UI from the last data bit to the next first bit and 64 UI of idle strobe. An opening makes five detector words. Word 0 holds the preamble and is dropped, words 1 to 3 admit 11 data boundaries each with the package's window, and the last word, whose decision is read after the gate shuts, admits 8 because the postamble holds the last level. Each data boundary carries a transition with probability 0.1, and only words with at least MIN_TRANS_RESET admitted transitions are counted. The comparator decides on n·G·Δ plus the residual and the sampler's input noise, and the filter steps the code by one at ±THRESH_RESET, then clears. An opening's decisions reach the filter after its own gap has begun, so a new code is copied in the gap after the next opening. The filter ignores that opening's words and counts again from the first opening at the new code. A code step takes the local step of the ctr_delay table.

   The loop has settled when the applied code puts the phase within one step of the point where a one-transition word balances. settle_words counts the 16 UI data words read before that opening, four a gate opening, and is the worst of 20 fixed seeds from a 0.4 UI late start. The loop starts at code 128, or at the corner's ctr_code_limit where that is lower (68 at slow), so that it walks through codes that the logic uses at that corner. A loop that does not settle prints settle_words of at least the 20,000-word limit with settled = 0, and a line that says whether its code ran off the range, it reached the limit, or the detector has no gain. A negative gain is simulated as it is, and a comparator that the characterisation saw hold one decision through every word (pd_stuck_decision) decides so on every word, so its loop walks off the range. The settle model uses the detector's gain and residual but not its zero, so a detector whose zero lies beyond the phase trim's reach passes both model rows; the phase-trim search of training and the lane see it. THRESH_RESET, MIN_TRANS_RESET, WORD_UI and the admit window are read from rtl/rdphy_pkg.sv.

   The delay of one opening was read from rdphy_ctrl in Icarus with the logic testbench's analog model, at typ, slow and fast, over this traffic from a 0.4 UI start on PRBS7 data. For that run the centring block's tracking enable was driven from a net of its own, because Icarus 13 reads the package constant ST_DONE inside a port connection as unknown and the loop never tracked. With the next pair 8 clk after the previous one (48 UI of idle strobe, as in the lane), that logic held the gate open at the reset GATE_LEN of 3 and no code moved. The logic has since been mended (see Gate held open through a 48 UI gap), and it shuts the gate in that gap too.

   doc/training_trace.png (``python3 -m model.plot_training``, or ``make plots``) shows the applied code against words read at typ, slow and fast, from the settle model with the committed parameter files and seed 1, carried on 200 words past the settling point. The band is one code either side of the lock point.

Model against the lane
   model/agreement.py folds both waveforms on the same data UIs, centred one channel delay after each far-end slot centre, and reads the eye height (largest gap between the lowest one and the highest zero) and width (longest run of phases at which every bit is on its side of VREF) in the same way. The model waveform is the noiseless response of the fitted channel to the lane's own driver patterns, with VREF at VDD/2.

   On the 128 data bits of the lane bench at typical (``signoff sim signoff/rdphy.toml lane --corner typ``, schematic, DQ and aggressors 20 ps late at the far end), the model's eye is 399.1 mV and 622 ps and the lane's 401.0 mV and 621 ps, an error of 0.5%. Both eyes are nearly a whole UI wide, because the 2 mm channel leaves almost no ISI, so the width compares only the crossing spread.

Lane bench
----------

Stimulus
   The lane carries two seamless pairs of BL32 bursts, 64 bits each, so a gate window holds 80 strobe edges (8 UI of preamble, 64 data bits and 8 UI of postamble). The first strobe edge of the second pair comes 49 UI after the last edge of the first, the least gap in which the logic shuts and reopens the gate. GATE_EN falls 13 UI and rises 29 UI after the last far-end strobe edge, which is the earliest phase of the 100 MHz clk and the tightest case for the last group's capture. Before the first pair, GATE_EN rises 4 UI and the strobe driver connects 3 UI ahead of the first preamble edge. DQ0 and both aggressors carry PRBS7 from their own start states (0x7F, 0x1B and 0x65), edge-aligned with each other and 20 ps after the strobe, as DQ0's skew in the byte. All 128 data bits are compared at one framing for both windows.

   The far-end drivers are behavioural sources with a pwl() of the same 60 ps ramps behind 40 Ω. A pwl voltage source sets a breakpoint at each ramp corner, after which ngspice restarts with a short first-order step, and with DQ 20 ps off the strobe those restarts added about 18% to the timepoints of a data UI. pwl() extrapolates its last segment, so each waveform ends on a hold point past the stop time.

Load of the other bits
   The seven other bits' deskew cells load the strobe spine only through their input inverters. Each is modelled as the cell's own input inverter driving the gates of its first driver pair, whose drains sit on their rails. The first lane hung seven whole deskew cells on the spine with 40 fF on each clock output. One instance with seven times the devices was tried and not kept (Lane run time, solver settings).

Codes
   The bench characterises the blocks at the corner (model/characterise.py), trains the logic in Icarus on that parameter file (``python3 -m tb.train``) and runs the lane with the codes found for DQ0: centring, deskew, phase trim, both sampler trims and the detector comparator's trim. No code comes from elsewhere, and a training that does not end in DONE fails the bench.

Detector words
   The detector's decisions are read as the logic reads them. Words are counted from the first strobe edge after the gate opens, word 0 (held in reset) is dropped, each other word's DEC is read 4 UI after its CMP, and the window's last decision is read 1 UI after GATE_EN falls, from the comparator's latch. A window holds five words, so the lane gives eight decisions. A word counts only when DQ0 has at least MIN_TRANS transitions at the admitted boundaries. The model's prediction for the same words is the sign of the residual plus G·(Δ − zero) summed over the admitted transitions, with Δ the detector clock's phase error at pd_core's pins at the trained codes and the zero of the transition's data sense and clock edge. Δ comes from the parameter file's delay tables, the sampling clock's duty error, the phase trim's own delays to CLK and CLKB, and the data path's delays for rising and falling data.

Duty error and detector phase
   The duty error is the sampler clock's high time less 625 ps, over the pulses that sample data bits. The detector's phase is measured at pd_core's pins by model.measure.detector_phases, the one definition that the characterisation, the lock bench and the lane share: each transition of its data is paired with the next CLK or CLKB rise, and the phase is that distance less half a UI, positive when the clock is late. The transitions fall into four kinds, rising or falling data before an even (CLK) or an odd (CLKB) edge. The mean of the four kinds' mean phases less pd_zero_ps is printed as pd_phase_mean_ps, beside the model's figure for the same codes (model_pd_phase_ps). The kinds are weighed equally, as in the characterised zero, so the figure does not move with the pattern's mix of kinds. The means over even and odd edges, over rising and falling data and over each kind are printed without the zero, with the differences pd_phase_parity_ps (even less odd) and pd_phase_sense_ps (rising less falling).

   The rows read the end of each figure's resolution interval that lies farther from its limits, so a row is met only where the whole interval lies inside it. pd_phase_ps is pd_phase_mean_ps moved away from zero by pd_phase_resolution_ps, and pd_phase_spread_ps is the larger magnitude of the two differences plus twice that resolution, because each difference takes two phases.

Detector lock bench
-------------------

In-place trim control
   pd_timer has an input HOLD, a static level from the logic's pd_hold output that changes only while the gate is shut. EN leaves the timer through an a21oi_2 whose third input is HOLD, so with HOLD high EN stays low through whole words while the counters, CMP and RST run as in use. RST is still released at edge 15 and CMP still fires at edge 14 of every word, so the comparator is trimmed over real word cycles, and one code cancels its own offset, the reset switch's charge injection and its kick-back onto VINT. The pd_timer bench runs its second burst with HOLD high, set in the gap before it. timer_positions counts an error for every word of that burst in which EN rises, besides every CMP, RST or EN edge off its place. At typical (``signoff sim signoff/rdphy.toml pd_timer --corner typ``, schematic) the bench gives the figures below.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
      * - position_errors
        - 0
      * - reset_errors
        - 0
      * - rst_delay_ps
        - 217.3
      * - edge_delay_ps
        - 210
      * - words, held_words
        - 5, 2

Lock bench circuit
   benches/pd_lock.py fills the deck benches/pd_lock.sp and runs it. The deck holds the detector as rx_centre connects it: rx_vref, the detector's own rx_amp with INN on VREF, the matching dsk_delay at code 16 (``xmatch``, its CLK output on pd_core's D), the phase-trim dsk_delay at code 16 (``xtrim``) between the clock source and pd_core's CLK and CLKB, pd_core, pd_timer and a sampler as the comparator (INP on VINT through the bench offset, INN on VREFPD, CAL low, DEC loaded by 5 fF), each net with its wire load from rx_centre. DQ0 comes from a pwl source behind 40 Ω with 150 fF at the pad, swinging 0.4 to 0.8 V with 60 ps edges. These are the far-end driver's levels without the channel's loss, so at slow the data sit 30 mV above VREF (0.57 V) on average, as in the lane. The clock is one pulse source behind 50 Ω with 40 ps edges, and RSTB and HOLD come through two inv_1 each. The data source leads the clock source by 120 ps, about the amplifier's delay, so that phase 0 at the source lands near phase 0 at the pins (−1.9 ps at slow).

   Every phase is taken at pd_core's pins by ``model.measure.detector_phases``. A word's reading is VINT − VREFPD 60 ps before its CMP rises at the pins, after every admitted sequence has ended and before the comparator's kick-back or RST act, and its decision is the latch 1.5 UI after CMP. Every transition placed must cross once at D, with the same delay from its source edge within a quarter UI and the sense placed, and every word must have one CMP, 16 UI after the one before.

Trim
   The gate opens with HOLD high and PRBS7 data on D. Word 0 is held in reset, and each later word gives one decision, which the control section reads from the latch 4 UI into the next word, where it also applies the next code and bench offset. The search is the logic's successive approximation over the comparator's seven bits from code 64 with TRIM_INVERT clear, one word a bit at zero offset, a late decision keeping the bit. The script takes it from tb/offset_search.py, the logic's search in Python, which tests/test_offset_search.py holds to rdphy_offset in Icarus, and fills the deck's sense from it. The resulting code (the centre) and then its neighbour, on the side to which the centre's balance points, are each bisected over ±8 mV in seven words from 0 V. The bench offset is a voltage source in series with INP, and a late decision puts the balance below the offset. Each balance is then known within 0.125 mV, on an interval whose ends are multiples of 0.125 mV, so the row's ±2 mV fall on interval ends. The code whose interval middle lies nearer 0 V is kept, and the centre stays on a tie or where the neighbour's interval ends on the span. This is the noiseless form of the logic's rule of keeping the neighbour only where its decisions balance better. The trim therefore always takes 21 words, so the words after it can be laid out before the run. The script replays the echoed decisions through its own copy of the search and refuses a run whose codes or offsets differ from it, or whose kept balance lies beyond the span.

   The residual (pd_trim_residual) is the kept code's interval middle. The balance in VINT's terms is the mean reading of the kept code's seven bisection words plus that middle: with that offset at INP its decisions change, so with none they change where VINT − VREFPD reaches the balance before the compare. HOLD falls 12 UI into the last trim word, after its admit window has shut and before edge 15, and the next word takes the kept code and a zero offset 4 UI in, before its compare.

Carry
   In bench pd_trim (``python3 benches/pd_lock.py --trim-only``) six words follow the trim with EN free and the kept code: an empty word, a second empty word whose reading is the pedestal, two words with a lone transition at the last admitted boundary (Detector word window), a word with five transitions (boundaries 0, 2, 4, 6 and 8) at +150 ps at the source, and an empty word. The charge word lies about 100 ps late of the detector's zero at every corner (about +50, −38 and −103 ps at the source at slow, typical and fast), so it holds a large charge of one sign. carry_pct is the last word's reading less the pedestal, in % of the charge word's reading less the pedestal. A charge word within 20 mV of the pedestal fails the run.

Placement
   pd_lock runs two ngspice processes, because the lock words must lie within about ±25 ps of the lock, where the reading is linear, and the lock is not known before the run. The first runs word 0, then two words of four transitions (boundaries 2, 4, 7 and 9, the last on the last admitted boundary) at −30 and +30 ps at the source, then an empty word, at mid-code (64) with HOLD low, and stops after the last reading. The empty word's reading over the second word's gives the carry, and the two readings, the second cleared of the first's carry, are interpolated for the mixed zero with the pedestal taken as 0. The second process runs word 0, the 21 trim words and 10 lock words in one transient, with the lock words centred on that zero.

   The lock words hold exactly the density's transitions a bit. Each word's transitions are spread evenly over its 16 boundaries, so the data are as dense inside the admit window as outside it. A lone transition sits at boundary 5 or 6, and the first boundary moves by one from word to word, so that both senses meet both clock parities among the admitted transitions at every density. Rising transitions step through −24, +8, −8, +24, +16, −16, 0, +24, −24 and +8 ps about the coarse lock, one level for each word that holds any, and falling ones through +16, −24, +24, −8, −16, +8, +24, −24, 0 and −8 ps, so that the two senses' phases are not tied to each other.

   .. list-table::
      :header-rows: 1

      * - Density
        - Transitions in the 10 lock words
        - Admitted (rising, falling)
      * - 0.05
        - 1, 1, 0, 1, 1, 1, 0, 1, 1, 1
        - 8 (4, 4)
      * - 0.1
        - 2, 1, 2, 0, 2, 2, 1, 2, 2, 2
        - 16 (8, 8)
      * - 0.2
        - 4, 3, 4, 0, 4, 4, 3, 4, 3, 3
        - 23 (11, 12)
      * - 0.35
        - 6, 5, 6, 0, 7, 6, 7, 6, 7, 6
        - 38 (19, 19)
      * - 0.5
        - 9, 8, 9, 0, 10, 9, 8, 9, 9, 9
        - 57 (29, 28)

Lock from the integrator
   model/lock_fit.py fits the reading less the balance of every lock word, by least squares, on a constant (the pedestal), the numbers of admitted rising and falling transitions, the sums of their phases, and the previous word's reading less the balance (the carry). The locks are defined from the fit with the previous word at balance.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Phase at which the reading equals the balance
      * - error_rise_ps
        - a word of one rising transition
      * - error_fall_ps
        - a word of one falling transition
      * - lock_ps
        - a word of one rising and one falling transition at the same phase

   Each lock's uncertainty (``error_rise_uncertainty_ps`` and so on) is its standard error from the fit's covariance, which grows with the fit's residual and shrinks with the spread of the measured phases, with the balance's half interval (0.25 mV) over the lock's slope added in quadrature. error_ps is the end farthest from 0 of the three intervals [lock − u, lock + u], because at low density the senses alternate and the loop can rest anywhere between the rising and falling zeros, and lock_uncertainty_ps is the largest of the three uncertainties (row pd_lock_uncertainty, at most 5 ps). The bench also prints the carry and the pedestal from the fit, the rms residual, the words counted, the rising and falling transitions and those on each clock parity.

   The run fails with a message where no lock is placed (fewer than 9 words, terms that the words do not separate, one sense only, or a slope that is not positive), where the fit's rms residual exceeds 2 mV (worth 4 ps of lock with one transition, the comparator's own allowance), where a word's decision disagrees with the sign of its reading less the balance by more than that residual, or where a lock lies outside the phases measured. The figures are printed before the run fails. The earlier estimator, the threshold that leaves the fewest words' decisions on the wrong side, is printed beside them as decision_lock_ps and never judged.

Lock figures
   The figures below come from ``signoff sim signoff/rdphy.toml pd_lock --corner slow -j 3``, pd_core extracted and the other blocks as schematics, three runs at a time pinned to three cores beside other engineers' runs. The earlier figures come from the earlier bench (inverter stand-ins for the data and clock paths, lock from decisions) in the two-core clean CI run.

   .. list-table::
      :header-rows: 1

      * - Density
        - Rising, falling, mixed lock (ps)
        - error_ps
        - Carry, residual
        - Decisions: this run, earlier bench
        - CPU s: this run (coarse, main), earlier
      * - 0.05
        - +69.9 ± 57.2, −33.2 ± 23.4, +20.1 ± 57.2
        - +127.1, failed (residual)
        - 69%, 24.0 mV
        - +1.9 (2 of 10 wrong), +4.3
        - 832 (100, 731), 748
      * - 0.1
        - +143.3 ± 66.2, −4.2 ± 20.5, +26.3 ± 66.2
        - +209.5, failed (residual)
        - 13%, 13.0 mV
        - no lock (all early), none
        - 847 (104, 742), 644
      * - 0.2
        - no lock, rising slope −1.1 mV/ps
        - failed
        - not fitted
        - no lock (all early), +9.8
        - 861 (106, 754), 594
      * - 0.35
        - no lock, rising slope −0.07 mV/ps
        - failed
        - not fitted
        - no lock (all early), −9.4
        - 933 (120, 813), 675
      * - 0.5
        - −88.8 ± 183.2, −50.0 ± 122.2, −33.7 ± 183.2
        - −272.0, failed (residual)
        - −18%, 119.7 mV
        - −0.5 (1 of 10 wrong), +3.7
        - 966 (132, 833), 606

   Every run counted 10 lock words and kept trim code 18, whose balance in VINT's terms was +6.6 mV, the four bisection words' readings spreading over 0.84 mV, and the coarse pass placed the mixed zero at −1.6 ps. Every run fails, so the row pd_lock and the row pd_lock_uncertainty are not met at any density. The reading of a word is not the linear function of its transitions' phases that the fit assumes (see Detector response by sense, clock parity and spacing under Design failures). Its residual is 13 to 120 mV rms against 2 mV, and the readings depend on the sense and the clock parity of each transition and on how closely the transitions follow each other, which the fit has no terms for. The decision estimator, which counts only which side of 0 each word falls on, places its lock at +1.9 ps at 0.05 and −0.5 ps at 0.5 on the same words whose readings the fit cannot explain, and none at 0.1 to 0.35, where every word decided early.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code, residual, carry, CPU s (this bench)
        - Code, residual, CPU s (earlier bench)
      * - typ
        - 16, +0.75 mV, 5.1% (charge +179.1 mV), 665
        - 16, +0.5 mV, 448
      * - slow
        - 18, −1.25 mV, 50.9% (charge +140.2 mV), 582
        - 18, +0.5 mV, 492
      * - fast
        - 15, −0.75 mV, 1.6% (charge +205.1 mV), 804
        - 15, +0.5 mV, 545

   These come from ``signoff sim signoff/rdphy.toml pd_trim --corner slow,typ,fast -j 2``, pd_core extracted, beside the typical lock runs. The trim's codes and residuals were the same in all four pd_trim runs made with this trim (see Carry word near the detector's zero). The residuals lie within the row at every corner, but at slow the balance moved from between 0 and +1 mV to between −1.5 and −1.0 mV, with the data now reaching D through the amplifier and the deskew cell. carry_pct is unmet at slow and, by 0.1%, at typical. The earlier bench at slow was run again beside the new one (``signoff sim signoff/rdphy.toml pd_trim --corner slow`` before the change) and gave code 18, +0.5 mV and 428 CPU s (23,134 iterations).

   ``make lock-corners`` runs the bench at every density at typ and at fast into build/lock-corners. Only its typical half was run (``signoff sim signoff/rdphy.toml pd_lock --corner typ -j 2 --out build/lock-corners/typ``, pinned to three cores beside the pd_trim runs), and the fast half was not run for lack of time. At typ the trim kept code 16 (balance +2.56 mV, readings spread over 0.22 mV), and the coarse pass placed the mixed zero at −15.7 ps.

   .. list-table::
      :header-rows: 1

      * - Density (typ)
        - Rising, falling, mixed lock (ps)
        - error_ps
        - Carry, residual
        - Decisions
        - CPU s (coarse, main)
      * - 0.05
        - +6.3 ± 12.1, −90.0 ± 112.6, −12.6 ± 112.6
        - −202.6, failed (residual)
        - −1%, 4.1 mV
        - −2.5 (2 of 10 wrong)
        - 990 (144, 845)
      * - 0.1
        - +8.2 ± 28.6, −51.5 ± 31.6, −20.3 ± 31.6
        - −83.1, failed (residual)
        - −26%, 8.3 mV
        - −7.8 (2 of 10 wrong)
        - 983 (145, 837)
      * - 0.2
        - +20.3 ± 26.4, −36.0 ± 29.9, −12.5 ± 29.9
        - −65.9, failed (residual)
        - 6%, 6.3 mV
        - −9.9 (2 of 10 wrong)
        - 1,057 (149, 906)
      * - 0.35
        - −53.7 ± 40.1, +6.6 ± 258.2, −38.7 ± 258.2
        - +264.8, failed (residual)
        - −58%, 9.4 mV
        - −19.7 (1 of 10 wrong)
        - 1,059 (136, 921)
      * - 0.5
        - +13.0 ± 65.0, −14.6 ± 96.6, −4.0 ± 96.6
        - −111.2, failed (residual)
        - −1%, 9.7 mV
        - −12.7 (1 of 10 wrong)
        - 1,136 (146, 989)

   At typ the residual is 4 to 10 mV, below the 13 to 120 mV at slow but still above the bound, and the fit's carry (−58 to +6%, where pd_trim reads 5.1%) and the falling words' slope are poorly held, because the typical core's rising and falling data also lock tens of ps apart (pd-rise-fall).

Lock figures with the rebuilt reset switch
   The clean CI run of the commit that merged the rebuilt reset switch (``.ci/run`` on a fresh clone, pd_core extracted) gave the figures below at slow. The decision estimator is the earlier bench's, applied to the same words and printed beside the fit. Every run kept trim code 14 and failed on the fit's residual or, at 0.2, on a negative rising slope. The carry coefficient of the fit (−45 to +30%) does not agree with pd_trim's 3.5% at slow, so it takes up the readings' dependence on sense, clock edge and spacing rather than a carry.

   .. list-table::
      :header-rows: 1

      * - Density
        - Rising, falling, mixed lock (ps, with uncertainty)
        - error_ps
        - Residual (mV rms)
        - Decision estimator (ps)
        - CPU s (coarse, main)
      * - 0.05
        - +96.5 ± 98.8, −24.5 ± 37.1, +29.9 ± 98.8
        - +195.3
        - 23.1
        - +22.9
        - 829 (119, 709)
      * - 0.1
        - +99.7 ± 38.0, −13.8 ± 19.8, +27.9 ± 38.0
        - +137.7
        - 13.1
        - +32.3
        - 826 (124, 701)
      * - 0.2
        - none (rising slope −1.1 mV/ps)
        - none
        - not printed
        - none
        - 844 (121, 722)
      * - 0.35
        - +215.6 ± 409.5, −225.3 ± 656.7, +32.5 ± 656.7
        - −882.1
        - 36.0
        - +16.5
        - 879 (116, 762)
      * - 0.5
        - −56.5 ± 150.8, −69.0 ± 171.8, −22.6 ± 171.8
        - −240.7
        - 101.2
        - +14.1
        - 863 (123, 739)

   The characterised zero of the same commit at slow is +46.1 ps (+86.6 rising, +5.5 falling). The bench's mixed locks (+27.9 to +32.5 ps where a fit was made) lie 14 to 18 ps from it, but with uncertainties of 38 to 657 ps they cannot confirm or refute it. The difference is not explained further, because neither the fit nor the characterisation's one-gain line describes this core (fit residuals of 13 to 101 mV and 6.9 mV). pd_lock at typ and fast (``make lock-corners``) was not run on this commit. At typ it was run on the earlier reset switch and failed at every density (above).

Lock bench run time
   A word costs about 1,600 Newton iterations at slow, and with the machine loaded as in these runs about 19 ms an iteration, 30 CPU s a word. The data amplifier and the two deskew cells add 389 equations (5,181 against 4,792) and cost about the same a word as before. pd_trim runs word 0, 13 trim words and 4 carry words (29,701 iterations at slow). pd_lock runs a coarse process of word 0 and 3 words (6,149 iterations, about 100 CPU s) and a main process of word 0, 13 trim words and 10 lock words (38,543 to 41,147 iterations). That is 832 to 966 CPU s a density at slow (4,439 s over the five densities, against 40 minutes, 2,400 s) and 983 to 1,136 s at typ, against the budget of 480 s a density, and pd_trim took 582, 665 and 804 CPU s at slow, typ and fast (2,051 s against 720 s). The runs shared the machine with other engineers' runs, so these CPU times are higher than the same iterations would cost alone. The fit needs at least 9 lock words for its six terms, at 0.05 the density's whole transitions need 10, and the trim needs its 13, so no word can go without dropping a figure that the rows need.

Detector zero
-------------

Phase definition
   A transition's phase is the next CLK or CLKB rise at pd_core's pins less the data's crossing at the D pin less half a UI, so it is positive when the clock is late of the data eye's centre. model.measure.detector_phases gives it for every transition with its data sense and its clock edge (even for CLK, odd for CLKB), and the characterisation, the lock bench and the lane read their phases through it. A transition without a clock rise within one UI fails the reading.

Characterisation deck
   char_pd drives pd_core through stand-ins of its drivers and of pd_timer's output gates and steps the phase word by word. Every word is 8 UI long and holds at most one transition, at boundary 1. A word that starts on an even UI puts that transition before a CLKB rise, and one that starts on an odd UI puts it before a CLK rise, so the word before the first even-edge word is 9 UI long and its compare and reset come one UI later. A transition at boundary 2 would meet a CLK rise within 8 UI words, but at slow its sequence was still moving VINT at the compare 4.5 UI later (−126 mV half a UI before CMP and −86 mV at CMP, where a boundary-1 word had settled a UI before its compare). pd_timer compares 4.5 UI after boundary 10 in the lane, so the same may hold there for a transition at boundary 10. The lane was not checked for it.

   The run-in ends with a compare and a reset, as a blank word does, and the first word is blank, so its reading is the reset pedestal after a compare with no charge before it. Eight counted words follow, rising and falling data before even and odd edges, each kind at two nominal phases (+150 ps and −50 ps, about +110 ps and −90 ps at pd_core's pins, because the deck's data driver is slower than its clock drivers). Their order mixes the reading of the word before. Two words at +250 ps and −250 ps come last, so that no counted word follows them, and only make sure that the comparator changes its decision for its delay.

   Each counted word's reading less the pedestal is fitted as G · (phase − zero of its kind) + carry · (the previous word's reading less the pedestal), with one gain, four zeros and one carry from eight words. The parameter file holds the four zeros (pd_zero_by_edge) and their means with equal weights: pd_zero_ps over all four, pd_zero_rise_ps and pd_zero_fall_ps over the senses, pd_zero_even_ps and pd_zero_odd_ps over the edges. The fitted carry (0.38, 0.14 and 0.09 at typ, slow and fast) is not the reset's carry that pd_trim reads (about 4%, 45% and 1%), so the term also takes up other effects of the word before, such as the comparator's kick-back, which follows the previous decision. pd_fit_rms_mv is the fit's residual, 4.0, 7.1 and 0.8 mV. At slow the two words of each even-edge kind rise 0.54 mV/ps and those of each odd-edge kind 0.67 to 0.68 mV/ps, against the fit's one gain of 0.61 mV/ps, which moves each kind's zero by up to about 6 ps.

Placing the detector clock
   The model places the detector's clock as the sampling clock (DQ0's deskew output) through the phase trim, and its data as DQ at the pad through rx_amp and the matching cell. char_strobe measures the phase trim's delay at code 16 from its input's rise to CLK's rise (pd_trim_even_ps) and from its input's fall to CLKB's rise (pd_trim_odd_ps), and the data's delay to D for rising and falling data (pd_data_delay_rise_ps, pd_data_delay_fall_ps). Other trim codes add the deskew table's difference from code 16. Both cells carry pd_core's and pd_timer's pin loads (pd_data_load_ff, pd_clk_load_ff, pd_clkb_load_ff), which char_input reads by ac with the timer in reset and CLKB driven in antiphase: 26.3, 36.5 and 32.7 fF at slow. The model's detector in training (tb/bench.py) and the lane's prediction take each admitted transition's phase for its own sense and edge, less the zero of that kind. Before, the model placed the data at the amplifier's mean delay plus the deskew table at code 16, and both detector edges at the table's trim delay, with only the sampling clock's duty error between them.

   At slow, against the lane at the trained codes (probes of the run below), the phase trim's delays in the model are within 1 ps on CLK and 5 ps on CLKB. Without the pin loads they were 53 ps short. The data's delays are 11 and 9 ps longer than the lane's for rising and falling data, where they were 27 ps short without the load on D, so the ac capacitance of the D pin overstates its load in the transient by about 30%.

Zeros
   The zeros below come from the characterisation inside each lane run (pd_core extracted). Before, every transition of the deck met a CLKB rise, so the earlier figures are odd-edge zeros only, and the pedestal was the mean of the first word (after the run-in's reset) and a blank word after the −250 ps word.

   .. list-table:: Detector zeros in ps, before and after (mixed, rising, falling, even, odd)
      :header-rows: 1

      * - Corner
        - Before
        - After
        - After, by kind (rising even, rising odd, falling even, falling odd)
      * - typ
        - +8.1, +34.9, −24.6, none, all
        - +20.6, +61.7, −20.6, +30.8, +10.3
        - +69.5, +54.0, −7.8, −33.3
      * - slow
        - +47.3, +55.2, +37.2, none, all
        - +48.9, +89.5, +8.2, +26.4, +71.3
        - +109.4, +69.7, −56.6, +72.9
      * - fast
        - −14.5, +3.6, −36.9, none, all
        - −11.0, −4.0, −17.9, −11.1, −10.8
        - −15.4, +7.3, −6.9, −28.9

   The rising and falling zeros now lie 82, 81 and 14 ps apart at typ, slow and fast, and the even and odd zeros 20, 45 and 0.3 ps. At slow a falling transition before a CLK rise reads 65 mV more than one before a CLKB rise at the same phase (+96 ps), with a longer first pulse. These are pd_core's own pulse widths (design review L18 and L26), which the deck now sees on both edges. The mixed zero moved by 12.5 ps at typ, because the earlier deck weighed only the odd edge and took its pedestal after a large word.

Attempts not kept
   The first deck put the even-edge transitions at boundary 2 of words that start on even UI. At slow (scratch run of char_pd on a lane run's header and cells) its rising even-edge zero came out at +151 ps and its falling one at −13 ps, because those sequences had not finished at the compare. A second deck with two blank words before the pedestal word cost 11,322 iterations at slow, against 10,507 with the run-in's compare, and gave the same zeros within 1.1 ps (pedestal 2.36 mV against 3.11 mV). In char_strobe the phase trim's delays were first read over all five steps, and at slow the run failed with "the output is not idle at the window's end", because behind centring code 255 the phase trim's last edge comes after the run ends. They are now read over the first four steps.

Parameter files
   tests/cases/blocks_typ.json, blocks_slow.json and blocks_fast.json were written again by their generator (``python3 -m model.make_blocks``) with the new keys, and each equals, key for key, the parameter file of the lane run at its corner below. The model bench printed the same eye heights (387.3, 387.5 and 387.6 mV) and widths (588, 577 and 577 ps), and settle words of 420, 296 and 584 against 420, 308 and 572, which tests/test_model_settle.py now holds for the committed files. The sampling clock's duty error in the files moved from −25.0, −14.5 and −22.3 ps to −18.8, −12.1 and −31.0 ps, because the loads on the phase trim changed char_strobe's step sequence, and the strobe figures carry scatter of that size (Characterisation run time). ``python3 -m tb.train`` on the new files gives the codes (centring, deskew, phase trim and the even, odd and detector trims) 48, 16, 23, 16, 16, 16 at typ, 40, 16, 26, 16, 16, 15 at slow and 100, 16, 20, 16, 16, 16 at fast.

Lane figures
   The runs are ``signoff sim signoff/rdphy.toml lane --corner CORNER --out DIR``, schematic with pd_core extracted, the bench before the change (with the new phase figures added) and after it, pinned to two cores beside one other run. Phases are at pd_core's pins, means over the four kinds with equal weights less the zero of the same run. The bench of the slow run before printed the mean over every transition (+11.8 ps), so its figures by kind, its mean and its row figure were read from that run's probes with the bench's present functions.

   .. list-table:: Lane at the trained codes, before and after (schematic, pd_core extracted)
      :header-rows: 1

      * - Figure
        - typ, before
        - typ, after
        - slow, before
        - slow, after
        - fast, before
        - fast, after
      * - centring and phase-trim codes
        - 48, 25
        - 48, 23
        - 41, 29
        - 40, 26
        - 99, 22
        - 100, 20
      * - zero of the run (ps)
        - +8.1
        - +20.6
        - +47.3
        - +48.9
        - −14.5
        - −11.0
      * - mean phase less zero, pd_phase_mean_ps
        - +11.3
        - −19.2
        - +14.2
        - −29.9
        - +5.7
        - −5.8
      * - row figure pd_phase_ps (resolution)
        - +11.9 (0.57)
        - −19.8 (0.60)
        - +14.8 (0.60)
        - −30.5 (0.61)
        - +6.6 (0.96)
        - −6.9 (1.04)
      * - model's placement, model_pd_phase_ps
        - −2.7
        - −7.5
        - −1.9
        - −12.7
        - −7.2
        - −5.5
      * - even less odd, pd_phase_parity_ps (model)
        - +48.4
        - +48.9 (+35.2)
        - +38.5
        - +36.5 (+26.1)
        - +20.8
        - +21.2 (+35.4)
      * - rising less falling, pd_phase_sense_ps (model)
        - −26.0
        - −26.5 (−15.1)
        - +9.9
        - +10.6 (+8.9)
        - −13.1
        - −12.9 (−11.7)
      * - row figure pd_phase_spread_ps
        - 49.6
        - 50.1
        - 39.7
        - 37.7
        - 22.7
        - 23.3
      * - phases by kind: rising even, rising odd, falling even, falling odd
        - +34.8, −8.3, +48.5, +2.7
        - +16.4, −26.3, +31.2, −15.6
        - +95.1, +52.0, +74.0, +25.2
        - +50.9, +10.8, +30.9, −16.9
        - −5.2, −34.5, +15.4, −11.0
        - −13.2, −42.2, +7.7, −19.5
      * - early and late words, lane (model)
        - 0 and 8 (4 and 4)
        - 0 and 8 (6 and 2)
        - 0 and 8 (6 and 2)
        - 1 and 7 (2 and 6)
        - 3 and 5 (8 and 0)
        - 0 and 8 (3 and 5)
      * - errors in 128 bits
        - 0
        - 0
        - 0
        - 0
        - 0
        - 0
      * - sampling margin (ps)
        - 291.4
        - 292.0
        - 291.2
        - 280.2
        - 286.7
        - 292.5
      * - model error (%)
        - 0.4
        - 0.4
        - 0.4
        - 0.4
        - 0.3
        - 0.3
      * - energy (pJ/bit)
        - 1.037
        - 1.038
        - 0.923
        - 0.922
        - 1.209
        - 1.209
      * - CPU s: bench, characterisation, ngspice
        - 1721, 318, 1380
        - 1719, 365, 1337
        - 1635, 277, 1344
        - 1660, 338, 1305
        - 2088, 316, 1757
        - 2096, 397, 1676
      * - transient iterations
        - 36,262
        - 36,362
        - 34,568
        - 34,465
        - 39,105
        - 38,843

   Every other lane row stays met: no errors in 128 bits, the sampling margin, the model's agreement and the energy.

Causes of the misses
   Before the change the lane's detector sat 11.3, 14.2 and 5.7 ps late of the zero of its own run, and after it 19.2, 29.9 and 5.8 ps early, so pd_phase_zero is met at fast only, before and after. At fast the detector sits 5.8 ps early of its zero, as the model expects (−5.5 ps). At typical and slow it sits 19.2 and 29.9 ps early, where the model expects 7.5 and 12.7 ps. Two things set these figures. The phase-trim search keeps the highest code whose words are not late in majority, so it stops 0 to 1 code (8 to 12 ps) early of the balance, and with the kinds' zeros this far apart a word's decision follows the kinds that it holds more than their mean. The model places the detector 12 ps (typical) and 17 ps (slow) later than the lane does, mostly through the sampling clock. At slow the lane's sampling edges lie 21 ps earlier than the model's (sampling phase −17.5 ps against +3.8 ps), its duty error is −22.4 ps against the model's −12.1 ps, and the detector's data reaches D 9 to 11 ps sooner than in the model. Together these put the lane's odd edges 26 ps and its even edges 8 ps earlier than the model's. At typical the sampling edges lie 11 ps earlier than the model's and the duty error is 10 ps larger (−28.8 against −18.8 ps). Before the change the model's errors happened to leave the detector 14 ps late at slow: it placed the data at D 51 to 62 ps later than the lane, and both detector edges at the deskew table's delay, 7 ps later than the lane's CLK rise and 29 ps later than its CLKB rise.

   The strobe path's figures in char_strobe are good to a few tens of ps against the solver's step. With a 20 ps maximum step instead of 200 ps, char_strobe at slow put the centring line 27 to 34 ps shorter, the deskew line 9 ps shorter and the duty error at code 40 at −21.2 ps (the lane's −22.4 ps), for 26% more iterations (18,216 against 14,488). That would move the model's sampling clock about 20 ps past the lane's the other way, so the setting was not kept. The samplers' own rows stay met with this error, because their margin is 280 to 292 ps.

   The spread of the phases at pd_core's pins between clock edges and data senses comes from the phase trim and the data path. The phase trim's CLKB rises 14 to 20 ps earlier than its CLK within the cell, on top of the sampling clock's duty error (−28.8, −22.4 and −23.7 ps at typ, slow and fast), and the data amplifier with one input on VREF delays falling data 16 ps more than rising data at slow. pd_phase_spread stays unmet until the phase trim's duty error and the amplifier's skew are mended in the circuit.

Logic bench
   With the new parameter files and the detector placed by sense and edge, the logic bench (``signoff sim signoff/rdphy.toml logic``) fails one check of case i_gaps: at phase 3100 ps the centring code moved from 45 to 48 through the mixed traffic, where the case allows 2 codes. Every other case passes. With the same files and the detector's four zeros set equal, the code moved from 47 to 50. With the phase trim's two edges and the data's two senses also given one delay each, as the model had them before, the case passed. The loop therefore moves with the spread between the detector's clock edges and data senses, which now reaches the model (design review L26), and not with the decisions of word 0 or of idle time, which read late and would lower the code. The check is unchanged, and row logic_failures fails until the spread is mended in the circuit.

Cost
   char_pd grew from 8 words and the run-in (68 UI) to 11 words, the run-in and one spare UI (93 UI). The words added are the four counted words of the even edge and the one-UI shift, less one blank word, whose compare the run-in now makes, and each word costs about 900 Newton iterations. char_input's detector loads add one operating point of pd_core and pd_timer, which cost 11.2 CPU s at fast in the model bench against about 1.5 s for the deck before. A further operating point a net (one ac run each) took char_input at slow to 1,376 iterations and 33.7 CPU s, so the three nets share one ac run. char_strobe gained three capacitors and three probes. The counts below come from the lane runs above, and they do not depend on the machine's load.

   .. list-table:: Newton iterations of the changed decks, before and after (timepoints in parentheses)
      :header-rows: 1

      * - Deck
        - typ
        - slow
        - fast
      * - char_pd
        - 8,234 (1,774) and 11,463 (2,448)
        - 7,542 (1,740) and 10,507 (2,441)
        - 9,269 (1,925) and 12,902 (2,679)
      * - char_input
        - 283 and 375
        - 206 and 344
        - 33 and 321
      * - char_strobe
        - 15,272 and 15,541
        - 14,415 and 14,488
        - 15,841 and 15,941
      * - lane's characterisation, every deck
        - 36,838 and 40,428 (+9.7%)
        - 34,519 and 37,695 (+9.2%)
        - 38,638 and 42,659 (+10.4%)

   In the lane runs the characterisation took 318 and 365, 277 and 338, and 316 and 397 CPU s at typ, slow and fast before and after, on the machine shared with one other run. In the model bench at fast (``python3 -m model.make_blocks``, the lane's decks) the decks took 11.2 (char_input), 125.2 (char_strobe), 57.2 (char_sampler), 30.8 (char_mismatch) and 165.7 CPU s (char_pd), 390 CPU s in all on the loaded machine. The characterisation was already over its 3 CPU minutes (row char-cpu), and this adds about a tenth.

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

pd_core has no row of its own, so its figures are set beside those at the locked corners (gain 0.49, 0.53 and 0.43 mV/ps, zero −4.9, +39 and −28 ps, ripple 200, 230 and 237 mV). With ss transistors its zero stays near +36 ps whatever the passives, and its ripple reaches 316 and 334 mV at fast and hot and with bcs passives. The lane runs at the crossings used the lane bench as it stood before its codes came from training, with codes from block runs at the corner, and the one at fast and hot took 1,538 CPU s. The delays figures come from the delays bench before its faster version. Each run of delays took 10 to 12 CPU minutes, pd_core about 12, and deser and pd_timer 2 to 4.

Detector current match
----------------------

The up currents of pd_core (p1 halves and p4) must equal its down currents (p2 and p3) within 2% wherever VINT swings, because an up to down ratio error of ε moves the lock by about ε·UI (6 ps for 1%). The pd_match bench measures this on pd_core alone. Data and clocks reach the core through the same stand-in drivers as in char_pd, EN is held high and RST low, and a bench source holds VINT at VREFPD − 150 mV, VREFPD and VREFPD + 150 mV for one rising and one falling data edge each. benches/pd_match_figures.py finds the start of p2 where the source current first turns negative after the p1 peak, and averages the current over a quarter UI at the middle of p2, p3 and p4. The mismatch is p4 less each sink, in percent of that sink, and the row takes the value of largest magnitude over the six edges. The bench costs 33 to 37 CPU s a corner.

The present core misses the row at every corner. In ``signoff run signoff/pd_core.toml`` (schematic) the figures were as below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - mismatch, worst
     - +13.3%
     - +12.0%
     - +15.5%
   * - at VREFPD − 150 mV, VREFPD, VREFPD + 150 mV
     - +13.3, +5.0, +0.7%
     - +12.0, +6.2, +0.8%
     - +15.5, +6.8, +1.4%
   * - up and down current at VREFPD
     - 203.0, 193.5 µA
     - 223.1, 210.8 µA
     - 230.3, 216.0 µA
   * - core supply current
     - 1,515 µA
     - 1,555 µA
     - 1,694 µA

The error is not only a ratio of DC currents. The NMOS sinks lose about 5% from VREFPD to 150 mV below it, and at mid-pulse a steered current still carries the charge of its tail settling from the level that the dump switch held. The dump levels are fixed (about 0.63 V on either side at typical), whereas the level of a tail steered to VINT follows VINT, so the plateau error grows with VINT's distance from VREFPD. The steered pulses also reach VINT 0.9 UI (typical) to 1.5 UI (slow) after their clock edge, with 100 to 250 ps edges at the switch gates. The attempts so far are listed under Design failures, and row updown_match stays open.

Integrator reset
----------------

The reset switch returns VINT to VREFPD after each compare, and at the next compare at most 5% of a word's charge may be left on VINT at every corner. The switch is a 64 µm NMOS and a 64 µm PMOS at 0.13 µm, both in 8 µm fingers. The PMOS sits in an n-well of its own that is tied to VREFPD, so it works at mid-rail without body effect. RST reaches the switch through an inv_2 (x43), which keeps pd_timer's load on RST as it was, and two inv_16: x44 drives reset_p (the NMOS gate and x66), and x66 drives reset_n (the PMOS gate).

With 0.57 V of gate drive and 10 mV across it, one 1 µm device conducts as follows at slow (operating point, ss, 1.14 V, 105 °C).

.. list-table::
   :header-rows: 1

   * - Device
     - Body
     - Resistance of 1 µm
     - Resistance in the switch
   * - NMOS
     - VSS
     - 22.8 kΩ
     - 356 Ω (64 µm), 712 Ω before (32 µm)
   * - PMOS
     - VDD (before)
     - 31.9 kΩ
     - 500 Ω (64 µm)
   * - PMOS
     - VREFPD
     - 14.2 kΩ
     - 221 Ω (64 µm)

The switch is so about 136 Ω at slow against 294 Ω before. The PMOS well's junction with the VINT strips is forward-biased when VINT rises above VREFPD. With VINT 150 mV below VDD, about as high as the up sources can lift it, the device takes 94 nA at slow and 2.7 nA at fast, against 0.2 nA with its well on VDD and about 200 µA of steered current.

pd_timer and its RST are unchanged. The edges below were read on the extracted core at slow, at the reset of a word that held +106 mV (before, +30 mV), in ps after CMP rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Before
     - After
   * - RST at the pin, rise and fall (50%)
     - 328, 721
     - 329, 723
   * - PMOS gate below 10% of VDD
     - 631 to 773
     - 631 to 983
   * - NMOS gate above 90% of VDD
     - 823 to 968
     - 631 to 873
   * - both gates off (10% and 90%)
     - from 1,213
     - from 1,076

Before, the switch was a 32 µm NMOS and a 64 µm PMOS with its well on VDD, driven by two inv_2 in series (reset_n, then reset_p). Its two halves were never fully on together, and the NMOS was still on 1.2 ns after CMP. About 45% of a word's charge was left at slow: in the lock runs at density 0.05, words without an admitted transition read −46.3, −23.0 and −10.9 mV before their compare after a word at −100.8 mV, and +41.9 mV after one at +72.3 mV, so each decision followed the words before it. Now both are on for 242 ps and the PMOS for 110 ps more, VINT − VREFPD then decays with a time constant of about 65 ps, and the switch leaves the next word 137 ps earlier than before.

Carry
   The carry was measured on a scratch deck built like the lock bench (rx_vref, pd_core, pd_timer, and a sampler as the comparator held at the corner's trimmed code, 16, 18 and 15 at typ, slow and fast, with the same stand-in drivers and sources), with HOLD low so that EN runs as in use. One transient holds 11 words: word 0 (held in reset), two empty words, a word with four transitions (boundaries 2, 4, 6 and 8) at a phase P above a chosen centre, three empty words, a word with four transitions at P below it, and three empty words. VINT − VREFPD is read 20 ps before each CMP rises. The carry is the reading of the empty word after a large word less the pedestal, over the large word's reading less the pedestal. The pedestal is word 2, the empty word after an empty word that no large word precedes, and the figures in brackets take the third empty word after the large one instead. Centre and P were chosen so that each large word reads 40 to 110 mV, and the table gives the two large words' readings.

   .. list-table::
      :header-rows: 1

      * - Corner, netlist
        - Before: carry after the positive and the negative word (large words)
        - After
      * - typ, schematic
        - +4.56, +3.75% (+3.39, +2.72%), +74.6 and −90.9 mV
        - +3.09, +0.82% (+0.47, +0.34%), +75.5 and −89.8 mV
      * - typ, extracted
        - +5.82, +5.25% (+4.53, +4.60%), +84.0 and −80.6 mV
        - +1.59, +0.32% (+0.57, +0.23%), +82.0 and −82.4 mV
      * - slow, schematic
        - +34.5, +25.4% (+31.5, +22.6%), +87.8 and −103.0 mV
        - +2.54, +1.74% (+1.67, +1.29%), +87.4 and −102.7 mV
      * - slow, extracted
        - +53.5, +49.8% (+41.8, +41.1%), +109.7 and −95.3 mV
        - +2.99, +1.42% (+2.02, +1.32%), +106.4 and −101.5 mV
      * - fast, schematic
        - +1.86, +0.77% (+0.61, −0.03%), +89.3 and −42.2 mV
        - +1.53, +0.34% (+0.27, +0.27%), +91.8 and −40.3 mV
      * - fast, extracted
        - +1.75, +0.68% (+0.50, 0.00%), +86.4 and −63.0 mV
        - +3.13, −1.42% (+1.42, −0.92%), +86.5 and −64.9 mV

   Before the change the third empty word at slow still held 4 to 20% of the large word, so the bracketed figures there understate the carry. After it, the pedestal itself wanders by up to 2 mV over a run, partly with VREFPD (below), which is most of the difference between the two figures. At fast on the extracted core the carry after the positive word rose from 1.75 to 3.13%, although VINT − VREFPD of the large word and of an empty word agree within 0.1 mV from 450 to 600 ps after CMP. The difference arises while the switch turns off (745 to 867 ps at fast), where VINT dipped 5 mV less after the large word than after an empty one, and it was not traced further. The large words' readings show that the integrator's gain is unchanged: at slow on the schematic the positive and the negative word read +87.8 and −103.0 mV before and +87.4 and −102.7 mV after. Every run took 218 to 423 CPU s for its 11 words on the loaded machine, two ngspice processes at a time.

VREFPD
   VREFPD moves when the integrator is dumped into it, because the integrator's charge is shared with the tap's decoupling. On the extracted core at slow a word at +106 mV raised VREFPD by 6.8 mV and one at −101 mV lowered it by 6.8 mV, and the tap then recovered by 0.2 to 0.3 mV a word. VINT is reset to the moved VREFPD, so only that recovery reaches the next compare, about 0.3% of the word. Before the change, with less of the charge dumped in time, words of +110 and −95 mV moved VREFPD by 3.1 and 3.6 mV. The tap is not the cause of the carry, and rx_vref is unchanged.

Pedestal and trim
   The reading of an empty word (the pedestal) is the switch's charge injection and the comparator's kick-back, which the in-place trim cancels together with the comparator's offset. The NMOS now turns off before the PMOS, and with equal widths their injections nearly cancel. On the extracted core the pedestal (word 2) moved from +2.96, +4.92 and −1.86 mV to −4.97, −1.16 and −0.87 mV at typ, slow and fast, and the trim codes moved two and three codes down at typ and slow, far from either end.

   At fast the trim now ends at code 15 with its balance between −3 and −2 mV, so pd_trim_residual (±2 mV) is missed there, where the same code balanced between 0 and +1 mV before. The comparator's trim step at fast is 5.6 mV a code in the fast parameter file, so the nearer of two codes lies within ±2 mV only when the balance falls in 4 of every 5.6 mV, and the neighbour, code 16, balances near +3.1 mV. The empty-word reading of the carry deck moved by only +1.0 mV at fast, while the trim's balance moved by −3 mV, so the carry deck does not predict the trim's balance. Two NMOS widths were tried to move the fast balance back into range, each run with ``signoff sim signoff/rdphy.toml pd_trim`` on its extracted layout. With 80 µm the trim ended at code 11 and −2.5 mV at typ (412 CPU s) and at code 13 and −2.5 mV at fast (477 CPU s). With 68 µm it ended at code 13 and −2.5 mV at typ (399 CPU s), and at fast the search stopped at code 14 with its balance beyond ±4 mV, so the run failed. Both moved the typ balance out of range as well, and the NMOS stays at 64 µm. A trim step within the plan's 2.5 mV would make the residual independent of where the injection lands.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - pd_trim at typ, code and residual (``signoff sim signoff/rdphy.toml pd_trim --corner typ``, pd_core extracted)
        - 16, +0.5 mV (last clean CI run)
        - 14, +0.5 mV, 489 CPU s
      * - pd_trim at slow
        - 18, +0.5 mV, 432 CPU s
        - 15, +0.5 mV, 454 CPU s
      * - pd_trim at fast
        - 15, +0.5 mV (last clean CI run)
        - 15, −2.5 mV (missed), 453 CPU s
      * - pd_match, worst mismatch at typ, slow and fast (``signoff run signoff/pd_core.toml``, extracted)
        - +17.70, +26.08, +16.51%
        - +17.88, +26.27, +16.57%
      * - pd_match at VREFPD, typ, slow and fast
        - +8.68, +14.42, +7.22%
        - +8.76, +14.53, +7.23%
      * - pd_match CPU at typ, slow and fast
        - 86, 84, 91 s
        - 87, 84, 94 s

   The current match moved by 0.06 to 0.19 points, with the switch and its drivers static in that bench. The wider sources row moved the channel tracks, and the five tails now carry 0.3 to 1.1 fF more wiring (Layout), which changes the charge of each short pulse. Row updown_match stays open. In the same run the new layout passed the kit's DRC deck, LVS and extraction, and LVS caught the layout fault reset_drain_via, whose patch now points at the script's new line numbers.

Attempts
   Each variant was run on the carry deck at slow on the schematic, with the centre at 0 ps or +45 ps and P at 60 ps, and B1 also on its extracted layout. The carry is given as in the table above.

   .. list-table::
      :header-rows: 1

      * - Variant
        - Carry after the positive and the negative word
        - Pedestal
        - Not kept because
      * - A1: the 32 and 64 µm switch, driven by inv_2 and inv_8 (reset_p) and by inv_2, inv_4 and inv_16 (reset_n)
        - +11.8, +7.1% (+10.9, +6.5%)
        - +23 mV
        - the switch, not its gates, is too slow at slow
      * - A2: A1 with a 64 and 128 µm switch, PMOS well on VDD
        - +4.5, +2.7% (+3.4, +1.7%)
        - +42 mV
        - the PMOS was still on 1.0 ns after CMP, and the pedestal would move the trim about ten codes (3.6 mV a code at slow)
      * - A3: A1 with the PMOS well on VREFPD
        - +4.6, +3.2% (+3.7, +2.6%)
        - +28 mV
        - B1 did better with one inverter less
      * - B1: the 32 and 64 µm switch, PMOS well on VREFPD, inv_2, inv_8 and inv_16
        - +3.5, +2.9% (+3.2, +2.5%), extracted +4.9, +4.4% (+4.3, +4.0%)
        - +25 mV, extracted +18 mV
        - too close to 5% on the extracted core
      * - B2: B1 with a 96 µm PMOS
        - +3.5, +3.4% (+2.7, +2.6%)
        - +45 mV
        - the heavier gate slowed reset_n as much as the PMOS gained
      * - C2: B1 with the PMOS gate driven from RST by one inv_8, and reset_p by an inv_8 or an inv_4 after it
        - +4.4, +1.6% and +5.0, +2.4%
        - +15 mV
        - no gain, and RST took four times the load
      * - D2: inv_4, inv_16 and two inv_16 in parallel, 32 µm NMOS, 96 µm PMOS
        - +2.5, +1.4% (+1.9, +0.6%)
        - +43 mV
        - the pedestal
      * - D1: the present design with an inv_4 for x43
        - +2.4, −1.4% (+1.3, −1.9%)
        - +5 mV
        - no gain over an inv_2, which keeps RST's load as it was
      * - the present design
        - +2.5, +1.7% (+1.7, +1.3%), extracted +3.0, +1.4% (+2.0, +1.3%)
        - +7 mV, extracted −1 mV
        -

Detector word window
--------------------

A word's reading must hold every admitted transition's whole sequence and nothing of the next word's. pd_core takes 0.9 UI (typ) to 1.5 UI (slow) from a clock edge to current at VINT, and 430, 615 and 303 ps at typ, slow and fast from a data crossing at its D pin to the first move of VINT (p1_latency_ps of bench pd_trim), so the sequence of boundary B ends on VINT up to 1.5 UI after edge B + 3. With B = 10 it ended after the reading at 14.71 UI at slow. pd_timer now admits boundaries 0 to 9, and the logic's admitted counts (ADMIT_LAST in rdphy_pkg), the model, the lane's word plan and the lock bench's words (its coarse words now at boundaries 2, 4, 7 and 9) follow the package.

EN falls on edge 9, a CLKB edge, where it fell on edge 10, a CLK edge. The k counter's state after edge 7 is 1111, the only state with k0 and k3 both high, so sel9 = k0·k3 is latched through a dllrq on CLKB and gated with CLKB (en9_n), as en15_n marks edge 15, and the window level (k3_n + k0)·word covers edge 15 to edge 9. The dllrq and nand2 that left CLK stay on it as dummy loads, so CLK and CLKB carry 24.0 and 24.1 fF of the kit's typical pin capacitance (24.0 and 19.0 fF before). The pd_timer bench checks EN's fall at edge 9 and keeps timer_positions at 0 and rst_delay_ps at 240.7, 340.7 and 176.5 ps at typ, slow and fast (``signoff sim signoff/rdphy.toml pd_timer --corner C``, pd_core extracted).

Tail before the reading
   Bench pd_trim places a lone rising and a lone falling transition at boundary B at phase 0 at the source (+15 to +76 ps at the pins), and reads VINT − VREFPD's move over the half UI before the reading (row pd_tail, at most 0.5 mV). The lock bench prints the same move for every lock word. The table gives every lock word's move at slow before the change (the previous commit's core, timer and bench, run again with ``signoff sim signoff/rdphy.toml pd_lock --corner slow``) and after it (the clean CI run), pd_core extracted, each with its last admitted boundary (none for an empty word), and the fit's residual. Before, every word whose last admitted transition sat at boundary 10 moved by 79 to 99 mV, and three words at density 0.5 whose last admitted boundary was 9 moved by 71 to 78 mV; these were not traced further, because that window is gone.

   .. list-table::
      :header-rows: 1

      * - Density
        - Before: each lock word, last admitted boundary and move (mV)
        - Before: fit residual (mV rms)
        - After: each lock word, last admitted boundary and move (mV)
        - After: fit residual (mV rms)
      * - 0.05
        - 5: +0.09, 6: +0.08, none: +0.08, 6: +0.12, 5: +0.07, 6: +0.13, none: +0.05, 6: +0.06, 5: +0.06, 6: +0.07
        - 23.1
        - 5: +0.096, 6: +0.101, none: +0.092, 6: +0.120, 5: +0.091, 6: +0.134, none: +0.086, 6: +0.097, 5: +0.090, 6: +0.096
        - 21.6
      * - 0.1
        - 9: −0.07, 6: +0.12, 9: −0.09, none: +0.06, 9: −0.19, 10: +92.85, 5: +0.07, 10: +94.15, 9: −0.12, 10: +94.00
        - 13.1
        - 9: −0.051, 6: +0.118, 9: −0.033, none: +0.090, 9: −0.084, 2: +0.065, 5: +0.093, 2: +0.076, 9: −0.078, 2: +0.035
        - 17.4
      * - 0.2
        - 9: −0.03, 7: +0.12, 9: −0.19, none: +0.06, 9: −0.17, 10: +95.78, 6: +0.09, 10: +90.39, 6: +0.09, 7: +0.05
        - no fit (rising slope negative)
        - 9: −0.053, 7: +0.121, 9: −0.148, none: +0.089, 9: −0.142, 6: +0.023, 6: +0.145, 6: +0.076, 6: +0.147, 7: +0.085
        - 27.1
      * - 0.35
        - 9: +0.08, 8: +0.11, 9: −0.32, none: +0.05, 10: +86.84, 10: +92.61, 10: +97.03, 10: +92.66, 10: +87.05, 10: +94.77
        - 36.0
        - 9: +0.122, 8: +0.171, 9: −0.082, none: +0.088, 7: −0.014, 7: −0.003, 7: +0.037, 7: +0.034, 7: −0.012, 7: +0.014
        - 33.0
      * - 0.5
        - 10: +95.24, 9: −0.03, 10: +79.45, none: +0.07, 9: +70.54, 9: −0.22, 10: +98.55, 9: +76.97, 10: +94.61, 9: +78.33
        - 101.2
        - 8: +0.050, 9: −0.053, 8: +0.173, none: +0.106, 9: +0.066, 9: −0.078, 8: +0.061, 9: −0.069, 8: +0.090, 9: −0.059
        - 33.2

   No lock word's reading is still moving at its reading, and the fit still fails at every density, because a word's reading depends on each transition's sense, clock parity and spacing (Detector response by sense, clock parity and spacing). pd_tail reads 0.049, 0.163 and 0.043 mV at typ, slow and fast (runs of ``signoff sim signoff/rdphy.toml pd_trim --corner C``, pd_core extracted).

Reset release before boundary 0
   The later of the two reset switch gates is taken off where the NMOS gate falls through 10% of VDD and the PMOS gate rises through 90%, which leaves the switch well below its threshold. The charge word of pd_trim holds a transition at boundary 0 at +150 ps at the source, later than any phase that the loop holds (+155, +180 and +200 ps at the pins at slow, typ and fast). Its p1 reaches VINT at its data crossing plus the lone transitions' latency, and row pd_reset_margin is the time from the release to then, less the largest sample spacing about the crossings that it reads (10 ps). It reads 125.8, 162.2 and 90.0 ps at typ, slow and fast. The release comes 914, 1,029 and 845 ps after CMP, and word 0's release now lies within 5 ps of the others' (below).

p1 enable before boundary 0
   p1 is gated by pd_core's enable_late, which follows EN through a nand2, a mux2 and an xor2, so that EN's fall lands after the p1 of edge 9 ends. The pd_timer bench reads the enable 621, 883 and 451 ps after edge 15 at typ, slow and fast. The data's own path to the p1 pulse is shorter by about a UI less the phase, so a late boundary-0 transition starts its p1 pulse before the enable. In pd_trim's charge word the enable rises 36.5, 82.2 and 22.2 ps after that pulse at typ, slow and fast, so the front of the p1 of any boundary-0 transition later than +143, +73 and +178 ps at the pins is cut. At slow that lies within 30 ps of the characterised zero of rising data. The same enable falls 65 to 132 ps after the p1 of a boundary-9 transition ends, and about 80 ps before a boundary-10 pulse at phase 0 would start at slow, so its path is not simply too slow. The enable's timing belongs to the detector's redesign, which replaces its pulse and enable paths, and it stands on the pending list (pd-enable-front).

Pedestal of the held words
   Bench pd_trim's held words (the trim words with EN low and the two empty words after them) read −6.55 to +0.90 mV at typ with the bench as it was, with the reset gates' release scattered over 894 to 945 ps after CMP. The same deck run with a 10 ps maximum step read −0.92 to +0.15 mV, and the release came 892 ± 1 ps after CMP in every word. VINT − VREFPD moves by at most 1.2 mV through the comparator's precharge when CMP falls (about 580 ps after it rises) and lies within 0.7 mV of VREFPD from 700 ps on, before the NMOS gate starts to fall at about 775 ps, so the kick-back had settled (a copy of the deck with the gates and the comparator's inner nodes saved). The spread came from the solver's 50 ps step across the switch's turn-off, where VINT is pulled about 22 mV below VREFPD by the NMOS half's charge and recovers through the PMOS half as it turns off, so the final pedestal follows the exact step sequence. The deck now carries a source whose only job is to place breakpoints 20 ps apart from 1.2 to 2.6 ns after each word's edge 14 at the source, which covers the turn-off at every corner, and 0.2 ns before to 1.8 ns after each data transition of the words after the trim, which the tail, latency and enable figures read. A 10 ps spacing read the same readings within 0.1 mV.

   Two circuit effects remained. Word 1 read 0.6 to 0.8 mV off the others at typ, because its release came 28 to 43 ps later: at the end of word 0 RST's nand2 saw done and rst_n rise together. done is now a nand3b of cmp_d, word and en15, so it is high well before edge 15 in word 0 and RST falls on rst_n alone in every word (release lag of word 0 1.1, 3.8 and 0.4 ps at typ, slow and fast, against 28.3, 43.0 and 22.2 ps). RST now rises 8 to 16 ps later, because the new gate loads cmp_d. And VREFPD fell 2.3 mV at fast at the first reset after the gate opened and recovered with the tap's 96 ns time constant (12 kΩ and 8 pF), which moved the readings by 0.2 to 0.37 mV a word. rx_vref's VREFPD capacitor is now 16 pF, which halves the step (1.28 mV at fast in the clean CI run) and moves VREFPD by 0.10 to 0.14 mV a word in its recovery, and at fast the spread fell from 1.11 to 0.53 mV with the present switch.

   .. list-table::
      :header-rows: 1

      * - Held words' spread (pd_held_spread), pd_core extracted
        - typ
        - slow
        - fast
      * - bench as it was (50 ps step; slow from the last clean CI run)
        - 7.45 mV
        - 1.3 mV
        - 7.44 mV
      * - breakpoints over the turn-off
        - 1.07 mV
        - 0.83 mV
        - 1.11 mV
      * - and VREFPD 16 pF
        - 0.97 mV
        -
        - 0.53 mV
      * - and word 0's release mended, seven-bit trim
        - 0.37 mV
        - 0.57 mV
        - 0.88 mV

   The words of the last row differ only in their data, trim code, bench offset and previous decision, and their readings show no pattern with the decision. At fast the readings alternate by about 0.5 mV between some neighbouring words, which follows neither the decision nor the offset, and was not traced further.

Comparator trim step
   The detector's comparator balanced within 2 mV only where its balance happened to fall, with 5-bit steps of 2.3 to 5.1 mV near mid-code. A half-weight sixth leg (TH, one unit steered between the plus node and a dump to VDD, with a held-off copy on the minus node so that both nodes carry the same drain load) gave 6-bit steps of 2.25 and 2.53 mV at fast in the characterisation, but in place the step from code 33 to 34 read 2.875 ± 0.125 mV at fast, because the 5-bit step there is about 5.1 mV (2.25 + 2.875). That left the 3 mV row to the code where the trim lands. A quarter-weight leg (TQ) was added below it, and the comparator's code has seven bits (code = 4·T + 2·TH + TQ). Its first unit, one device of twice the length, carried 1.7 to 3.0 times a unit's current at VDD/2, not half, because of the reverse short-channel effect, and the code was not monotonic (Design failures). Each of its branches is now a stack of two units, doubled (m = 2). One such stack carries 0.40 to 0.43 of a unit at every corner, so the leg tracks the other units over corners. The samplers tie both legs high, so their offsets moved by under 0.4 mV at code 16, and each carries the two dump currents in evaluation.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow
        - fast
      * - largest single step about mid-code, char_sampler (schematic)
        - 1.03 mV
        - 0.94 mV
        - 1.41 mV
      * - in-place step between the two codes bisected (pd_trim_step)
        - 0.38 mV
        - 0.88 mV
        - 0.88 mV
      * - in-place trim code and residual (pd_trim_residual)
        - 65, −0.06 mV
        - 62, +0.06 mV
        - 67, −0.19 mV
      * - carry (carry_pct)
        - 1.0%
        - 3.6%
        - 0.8%

   The trim bisects each of its two codes over ±8 mV in seven words, so a balance is known within 0.125 mV and the step's far end within 0.125 mV, and the whole trim takes 21 words. The logic searches the detector's code from 64 in seven steps, its register TRIM_PD has seven bits, and the model trains the detector's comparator with the characterised step (pd_trim_step_mv, 0.91, 0.69 and 1.22 mV).

Lock bench at typ and fast
   The commands of ``make lock-corners`` (``signoff sim signoff/rdphy.toml pd_lock --corner typ -j 3`` and the same at fast, pd_core extracted) were run with the window fixed. At typ the coarse pass placed the mixed zero at −60.2 ps, where it asked for −403 ps before, and the trim kept code 65 with its balance at +0.09 mV. The fit failed at every density: at 0.05 the falling words read no rising slope against phase (−0.040 mV/ps), and at 0.1 to 0.5 the residual was 9.75, 9.38, 7.38 and 10.93 mV rms against 2 mV. At fast the coarse zero was −31.8 ps, the trim kept code 67 (+2.83 mV), and the residual was 7.55, 5.32, 4.13, 6.80 and 12.25 mV rms at densities 0.05 to 0.5. Every lock word's tail was within 0.1 mV at typ, and within 0.24 to 0.37 mV at fast at densities 0.05 to 0.2, but 0.50 and 0.54 mV at 0.35 and 0.5, in words that hold transitions on most of the admitted boundaries; those were not traced further. Each density cost 311 to 392 CPU s on this machine. The fits fail for the reason they fail at slow (Detector response by sense, clock parity and spacing), and these runs are records, not rows.

Bench cost
   The breakpoints, the longer trim and the words after it raise pd_trim's cost from 34,847 to 83,622 Newton iterations at typ (75,572 and 90,603 at slow and fast) and 69 to 251 CPU s on this machine, and pd_lock's to 79,448 to 81,434 iterations a density at slow (272 to 284 CPU s). With 1,566 MOSFET instances in the deck (pd_core 892, pd_timer 474, the comparator 88) and 28 words that is about 4.7 million device evaluations a word at typ, against the plan's 1.2 million (pd-lock-cpu).

Layout
------

pd_core is drawn by ``layout/pd_core.py`` in five rows: two rows of kit standard cells at the top, the steering pairs, the current sources with the reset switch and the integrator, and the bias block. Every analog part hangs from the top of its row. Between two rows runs a channel of Metal3 tracks, one net a track, with a net's pins reaching it on Metal2 from the row below and on Metal4 from the row above, so wires of two rows never cross on one layer. A net whose rows are not adjacent must have a pin in every row between, which then reaches both channels. Supplies run on every channel to straps on both sides, VSS on Metal4 outside and VDD on Metal2 inside. Tracks are given out by left edge, except that the clock nets (CLK, CLKB and the spine of latch_gate_a, latch_gate_b and select), enable_late, reset_n and the five tails get an empty track on either side, on the side of the channel where their pins are, and paired nets (CLK and CLKB, the spine, replica_a and replica_b, the halves of each latch pair and of the p1 path) are drawn to equal spans. VINT never enters a channel: each steering drain takes a via stack to TopMetal1 at the same height, and one straight finger of equal length runs from the capacitor's top plate to each of them.

The reset switch's PMOS has an n-well of its own, tied to VREFPD by a tap at each end and kept 2.0 µm from the VDD well beside it (NW.b1 asks 1.8 µm). The mirror half of the sources row leaves the same space, so the current sources stay symmetric about the capacitor.

Every transistor is drawn with the finger width of its schematic (w/ng), because the kit's model gives a wide finger more current than LVS, which compares summed widths, would suggest (see Design failures). The wire loads that the schematic estimated with cap_cpara before the layout existed are listed below against the extraction (``signoff extract``, Magic, capacitance only, total to every other net). The schematic no longer carries them.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - latch_gate_a, latch_gate_b, select
     - 15
     - 25, 29, 26
   * - CLK, CLKB
     - 5
     - 6.4, 6.7
   * - data_n, data_p
     - 15
     - 6.9, 5.1
   * - tail1a, tail1b, tail2, tail3, tail4
     - 5
     - 20, 19, 16, 17, 25
   * - VINT (besides the integrator)
     - 10
     - 38
   * - q1, replica_a, replica_b, enable_late, enable_fast
     - none
     - 23, 15, 16, 6.4, 8.5
   * - reset_a, reset_p, reset_n
     - none
     - 7.8, 25, 13

Schematic and extracted detector
   The figures below set the extracted core from the clean CI run against the schematic, both with the admit chain on enable_fast and the detector deck's words at ±100 ps. The schematic figures come from ``signoff sim`` runs of the model bench and of pd_lock at slow, made while the schematic still held its estimated wire loads. pd_match's schematic figures predate the admit change and the reading of p4 at its own middle, and were not run again.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ, schematic and extracted
        - slow, schematic and extracted
        - fast, schematic and extracted
      * - gain (mV/ps per transition)
        - 0.473, 0.577
        - 0.509, 0.553
        - 0.465, 0.444
      * - zero (ps)
        - +21.2, +8.1
        - +45.9, +47.3
        - −17.0, −14.5
      * - rising and falling zeros (ps)
        - +51.0 and −12.9, +34.9 and −24.6
        - +72.9 and +19.1, +55.2 and +37.2
        - −6.6 and −28.7, +3.6 and −36.9
      * - up/down mismatch at VREFPD, worst over the swing (%)
        - +5.0 and +13.3, +7.2 and +16.5
        - +6.2 and +12.0, +14.4 and +26.1
        - +6.8 and +15.5, +8.7 and +17.7

   At slow the lock (pd_lock, error_ps) read as follows, with the comparator trimmed in place to code 18 (residual −0.38 mV) on the schematic and to code 17 (−1.88 mV) on the extracted core.

   .. list-table::
      :header-rows: 1

      * - Density
        - Schematic (ps, window, wrong words)
        - Extracted (ps, window, wrong words)
      * - 0.05
        - +31.8, 10.9, 1 of 11
        - +32.7, 43.8, 1 of 11
      * - 0.1
        - +51.2, 11.9, 2 of 13
        - +14.1, 9.3, 1 of 13
      * - 0.2
        - −1.7, 14.4, 2 of 13
        - +18.2, 22.5, 2 of 13
      * - 0.35
        - +44.7, 29.7, 1 of 14
        - −46.5, 44.7, 5 of 14
      * - 0.5
        - +41.6, 10.4, 0 of 14
        - −1.9, 9.1, 1 of 14

   The gain at typical rose by 22%, and the typical zero moved 13 ps early, rising data 16 ps and falling data 12 ps. The extraction puts 29 to 33 fF on the clock spine (15 fF estimated) and 6 to 8 fF on data_n and data_p (15 fF estimated), so q1 changes later and the replica earlier, and both lengthen p1, which adds up charge and moves the zero early. At slow the zero moved only 1.4 ps, but its rising and falling parts moved 18 ps toward each other. There p4 is 60 ps narrower on the extracted core (385 to 425 ps against 445 to 485 ps), and each tail carries 15 to 24 fF of wiring against the 5 fF estimated, so more of each short pulse goes into the tail's own charge. These are readings of the loads and pulse widths, and no run separates the two effects. The extracted mismatch is larger because p4's plateau reads 241 to 252 µA against 224 to 229 µA on the schematic at slow, while the sinks moved by less than 2%.

   The lock moved by up to 91 ps between the two netlists at one density, while the zero at slow moved 1.4 ps. A word's decision follows its pattern as much as its phase, because rising and falling data lock 18 to 54 ps apart and each word holds only a few admitted transitions. With 11 to 14 counted words a density, the estimator's window reaches 45 ps and up to 5 of 14 words lie on the wrong side (extracted, density 0.35). The lock figures are so good to about ±40 ps at slow, and more words a density would cost 12 to 17 CPU s each.

Circuit faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each names the row that must fail. The sampler fault (sampler_trim_leg.patch) takes the switches of trim bit 3 from the wrong side of the bit's inverter, so the trim is no longer monotonic and the search lands away from balance. In ``signoff sim signoff/rdphy.toml sampler_offset`` on a patched copy, the offset after trim over 30 mismatch samples read −55.3 to −5.2 mV (mean ± 3σ) at typ, −42.1 to +5.4 mV at slow and −76.9 to −21.4 mV at fast, against ±15 mV, at 181 to 202 CPU s a corner.

Three slips of the centring delay were also tried on patched copies. With bit 0's bank drawn as a copy of bit 1's, the delays bench read a centring step ratio of 1.50, 1.52 and 1.47 at typ, slow and fast (at most 1.0) and a least step of −0.03 to −0.06 ps, so centre_step and centre_monotonic fail at every corner, but the run costs about 18 CPU minutes, and it is not kept as a fault. With the line's resistors folded once, or drawn with the deskew cell's length, the delays bench lost an edge at code 255 at some corners and measured nothing, and the model bench once stopped on a lost edge. These show that the delays bench's probe at code 255 is the first to go when the centring line slows by about 8%, and that the clean design's centring step ratio at fast (0.97 against 1.0) has about 3% of margin.

Logic implementation
--------------------

flow/run.tcl takes rdphy_ctrl (file list rtl/rdphy.f) through the stock ihp-sg13g2 platform of OpenROAD-flow-scripts with flow/config.mk, and writes everything to build/flow. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs against the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries together. After the final report, flow/timing.tcl reads 6_final.odb with its SPEF (one OpenRCX extraction with the platform's rules, used at both corners), both libraries and flow/rdphy.sdc with its 5% derate, and writes the worst setup and hold slack at each corner, the cell count and the standard-cell area (cells of class CORE, so fill and antenna diodes are left out). flow/figures.py prints the bench's figures from that report, the detailed router's log and the run time. The CPU time is the kernel's count of every process that the script waited for, read from /proc at the end.

.. list-table:: Clocks and exceptions of flow/rdphy.sdc
   :header-rows: 1

   * - Item
     - Constraint
     - Reason
   * - clk
     - 10 ns on port clk
     - controller clock
   * - rclk
     - 5 ns on port rclk
     - DQ0's RCLK, strobe divided by four
   * - group_q, dec
     - input delay −1.0 to +1.0 ns from rclk rising
     - a group changes within 0.25 ns of its own lane's RCLK rising, and the lanes' RCLKs lie apart by at most the deskew range and their wiring; FIFO latches that shut on the following fall catch it, so setup is met by borrowing (see Group capture window)
   * - controller ports
     - input and output delay 2.0 ns (min 0) on clk
     - a fifth of the period for the controller side
   * - codes, gate_en, cal, pd_hold
     - output delay 5.0 ns (min 0) on clk
     - codes move only while the gate is shut, at least one clk period before it opens again
   * - rclk to clk, clk to rclk
     - set_max_delay -ignore_clock_latency 10 ns and 5 ns, set_false_path -hold
     - mesochronous clocks of unknown phase: a FIFO word is read at least two clk cycles after its pointer moves, and codes, gate and reset reach RCLK's registers only while RCLK is stopped
   * - write pointer into wgray_meta
     - set_max_delay -ignore_clock_latency 5 ns
     - one RCLK period, the least time between two pointer moves, so no more than one Gray bit is in flight
   * - odd latch to FIFO entries
     - multicycle 2 (setup), 1 (hold)
     - the two latch sets open in alternate RCLK periods
   * - all paths
     - set_timing_derate −5% early, +5% late
     - the kit's corners carry no on-chip variation

The clock tree is built with clusters of 8 and 100 µm between buffers, because the kit's Liberty limits fanout to 8. Its latency balancing is off (see Design failures). Timing is repaired after the tree in POST_CTS_TCL, which sets ``::clock_tree_built``, sources the SDC again so that clocks are propagated, and runs the stock repair and detailed placement. Routing tracks follow the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5), global routing takes layer adjustments of 0.85 on Metal2 and 0.7 on Metal3 (0.3 on Metal4 and Metal5), which keep Metal2 for pin escapes, fill uses fill cells only, and antenna diodes are inserted with a 30% ratio margin after global routing. Placement leaves one empty site on either side of every cell. The detailed router runs with the stock arguments and a fixed seed (1), and with ``-no_pin_access`` it takes the access points that global routing stored in the database. The stock metrics reports are skipped (SKIP_REPORT_METRICS = 1). NUM_CORES defaults to every core that the process may run on (nproc with OMP_NUM_THREADS taken out of its environment), so a run pinned to two cores routes on two threads and a run that starts late on an idle machine takes all of it. The routed result does not depend on the thread count (runs B and F1 below).

The group inputs are the critical paths. A FIFO latch shuts 2.5 ns after RCLK rising at the port, plus the logic's own RCLK tree behind the FIFO's clock gates (about 1.4 ns at slow and 0.6 ns at fast), so every group input needs a delay that tracks that latency at both corners, and every latch that one input feeds must shut within a few hundred ps of the others. With the groups allowed ±2 ns at the ports, the routed logic missed by −0.197 ns (setup) and −0.145 ns (hold) at slow (3,202 CPU s, 9,189 cells). With the ±1.0 ns of Group capture window it meets both.

The figures below come from a run of ``tclsh flow/run.tcl`` on the smaller logic with ±1.0 ns at the group inputs (NUM_CORES = 3, on an 8-core machine with nothing else running). The earlier logic gave 14,217 cells, −0.072 ns of setup slack at slow (into the odd latch) and +0.074 ns of hold, 0 violations, 3,518 CPU s and 1,464 s of wall time in ``make flow``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells (class CORE, with clock tree, repair and hold buffers)
     - 9,048
   * - standard-cell area
     - 178,918 µm²
   * - worst setup slack, slow and fast
     - 0.000 ns and 0.000 ns
   * - worst hold slack, slow and fast
     - +0.162 ns and +0.050 ns
   * - detailed router violations
     - 0
   * - CPU time, all processes
     - 2,491 s (41.5 minutes)
   * - wall time
     - 1,007 s (16.8 minutes)

A setup slack of exactly zero marks a latch that borrows within its limit, and the fast hold slack is the HOLD_SLACK_MARGIN that the repair keeps. These figures predate the run-time changes below, which leave the netlist, the constraints and the repair targets as they were.

Hold margin and antennas with the 7-bit detector trim
   The detector comparator's 7-bit code (Detector word window) moved the placement enough that one antenna was left after routing. The stock repair then placed two diodes, and the router's second pass stopped on an assertion (GuideProcessor::coverPins), because it reuses the stored pin access points and the diodes had none. Antennas left after routing are now repaired in flow/post_drt.tcl, which makes access points for the new cells before routing again, and the stock step after routing is skipped. With the 6-bit code the routed hold slack at fast was +0.038 ns; with the 7-bit code it came out at −0.0085 ns with the repair's margin at 0.05 ns, because the routed wires add more than the estimate that the repair sees. HOLD_SLACK_MARGIN is now 0.1 ns, and ``NUM_CORES=3 tclsh flow/run.tcl`` gave setup 0.000 ns at both corners, hold +0.195 and +0.084 ns at slow and fast, no route violation, 9,140 cells and 180,446 µm², in 1,303 CPU s and 635 s of wall time on this machine.

Flow run time
   The flow must cost at most 25 CPU minutes (1,500 s), counted as the user and system time of every process that flow/run.tcl waits for. flow/run.tcl also writes build/flow/stages.rpt, the wall and CPU time of each stage from the ``/usr/bin/time`` line that closes its log, with the mean number of busy threads (CPU over wall).

   Every run in this note was made on the shared 8-core machine while other simulations held it at a load of 5 to 10, so the CPU times are well above those of the quiet run in the table above, and runs are compared stage by stage only against runs made at about the same time. Each run is a full ``tclsh flow/run.tcl`` from synthesis in a scratch copy of the project. The first run of the committed settings (NUM_CORES = 3) was stopped in the router's pass 1, once its profile was complete.

   .. list-table:: CPU seconds by stage (stages.rpt and the router's own counts)
      :header-rows: 1

      * - Stage
        - committed, NUM_CORES 3
        - kept (run B), NUM_CORES 2
        - kept (run F1), NUM_CORES 1
      * - synthesis
        - 17.9
        - 21.1
        - 19.7
      * - floorplan and power grid
        - 23.0
        - 7.9
        - 5.3
      * - global placement
        - 97.5
        - 96.8
        - 53.0
      * - resizing and detailed placement
        - 81.5
        - 21.1
        - 18.6
      * - clock tree and its repair
        - 140.4
        - 60.3
        - 45.8
      * - global routing (pin access)
        - 692.3 (439)
        - 204.0 (47)
        - 188.5 (48)
      * - router's pin access
        - 433
        - 0
        - 0
      * - router's pass 0 (violations left)
        - 1,330 (3,947)
        - 829 (2,903)
        - 922 (2,903)
      * - router's later passes
        - stopped
        - 1,812 (748, 570, 26, 0)
        - 1,842 (748, 570, 26, 0)
      * - router's reading, guides and track assignment
        - 
        - 60
        - 57
      * - fill cells and final report
        - 
        - 39.4
        - 34.4
      * - timing, figures and make
        - 
        - 141.4
        - 125.9
      * - all processes (wall)
        - 
        - 3,295.7 (2,474 s)
        - 3,312.7 (3,514 s)

   .. list-table:: The flow's rows before and after (routed logic, OpenRCX, kit slow and fast libraries with the 5% derate)
      :header-rows: 1

      * - Figure
        - committed settings (quiet run above, NUM_CORES 3)
        - kept settings (run B, NUM_CORES 2)
      * - worst setup slack, slow and fast
        - 0.000 and 0.000 ns
        - 0.000 and 0.000 ns
      * - worst hold slack, slow and fast
        - +0.162 and +0.050 ns
        - +0.179 and +0.058 ns
      * - route violations
        - 0
        - 0
      * - cells (class CORE) and their area
        - 9,048, 178,918 µm²
        - 9,061, 178,653 µm²

   Pin access ran twice and was the one step that cost more than its work explains. The global routing stage computes it for the global router and stores it in the database, and the detailed router then computed it again from scratch (DRT-0165 to DRT-0166). Sampled with ``perf``, its time went into setting up the design-rule checks of each row of abutting cells, 4,216 rows in all. With one empty site between cells every cell stands alone (9,057 groups), and pin access took 47 s. The router now reuses the stored access points (``-no_pin_access``), so the step runs once. Run A, with the metrics reports off but no padding, took 8.3, 22.1 and 61.0 CPU s for the floorplan, resizing with detailed placement, and the clock tree, against 23.0, 81.5 and 140.4 s in the committed run at three threads, and 138 s against 253 s in global routing apart from pin access. Part of that difference is the thread count.

   The detailed router is what is left. Its passes end at 0 violations after pass 4, and ``perf`` places about 60% of their time in the maze search (FlexGridGraph search, expand and isExpandable). Pass 0 ends with 2,903 violations spread over the whole die, nearly all Metal2 spacing and shorts at the cells' Via1 landings, so passes 1 to 3 open almost every worker again. Cell padding cut them from 3,947. The die is not congested, since global routing fills Metal2 and Metal3 to 34% and 29% and Metal4 and Metal5 to 3% and 2%. The padded flow gives the same routed design at every thread count (2,903 violations after pass 0 at NUM_CORES 1 and 2), and the router's CPU time does not fall with fewer threads, whereas placement, the clock tree and global routing cost less at one thread.

   The fill steps (2.6 and 1.6 CPU s), the antenna repair after global routing and the final report with its extraction (35 CPU s) are small. flow/timing.tcl reads 6_final.odb and its SPEF again and costs about 21 CPU s, so folding it into the final report would save little.

   .. list-table:: Wall time and threads by NUM_CORES
      :header-rows: 1

      * - NUM_CORES
        - Settings
        - Wall time
        - Busy threads, router's passes
      * - 3
        - committed
        - pass 0 alone 533 s, stopped in pass 1
        - 2.5
      * - 2
        - kept (run B)
        - 2,474 s
        - 1.45 (machine at a load of 8 to 10)
      * - 2
        - kept, OpenMP waits passive (run F2)
        - 2,004 s
        - 1.82 (machine at a load of 6 to 8)
      * - 1
        - kept (run F1)
        - 3,514 s
        - 1.0

   Every OpenROAD stage runs with NUM_CORES threads and Yosys with one. Only pin access, global placement and the router's passes keep more than one thread busy for long. signoff counts the flow as one core and sets OMP_NUM_THREADS = 1, which flow/run.tcl overrides.

   .. list-table:: Settings tried (each a full flow from synthesis)
      :header-rows: 1

      * - Run
        - Settings against the committed ones
        - NUM_CORES
        - CPU, wall
        - Setup and hold slack (slow, fast)
        - Route violations
      * - committed
        - none
        - 3
        - stopped in pass 1 after about 2,830 CPU s
        - 
        - 3,947 after pass 0
      * - A
        - router reuses the access points, metrics reports off
        - 2
        - stopped in pass 0 (global routing's pin access 418 CPU s)
        - 
        - 
      * - B (kept)
        - A with one empty site either side of every cell
        - 2
        - 3,295.7 CPU s, 2,474 s
        - 0.000, 0.000 ns and +0.179, +0.058 ns
        - 0
      * - C
        - B at 50% utilisation and 0.68 placement density
        - 2
        - stopped in pass 0 (see Design failures)
        - 
        - 
      * - F1
        - B
        - 1
        - 3,312.7 CPU s, 3,514 s
        - 0.000, 0.000 ns and +0.179, +0.058 ns
        - 0
      * - F2
        - B with OMP_WAIT_POLICY = PASSIVE
        - 2
        - 3,357.4 CPU s, 2,004 s
        - 0.000, 0.000 ns and +0.179, +0.058 ns
        - 0

   Before the routing layers were adjusted, the flow missed its budget by far. The best complete run, B, cost 3,295.7 CPU s at NUM_CORES 2 on the loaded machine (3,312.7 s at NUM_CORES 1 and 3,357.4 s with passive waits, both with the same routed design), 2,641 s of it in the router's passes, which alone exceed the 1,500 s. Pin access fell from 872 to 47 CPU s, and the stages that printed the metrics reports cost about 270 s less, part of it from the thread count. The router's passes were attacked three ways in these runs: cell padding (3,947 violations after pass 0 down to 2,903, the passes still 829, 752, 691 and 360 CPU s), a smaller core (run C, more wire) and fewer threads or passive waits (runs F1 and F2, pass 0 922 s and 905 s against 829 s), and the earlier attempts at 30% utilisation and a stronger Metal2 and Metal3 adjustment did not shorten them either. No quiet machine was free for a run of the kept settings, so the figure to set against the quiet 2,491 s above is still to be measured.

   The router's report after its first two passes (run P below, the settings of run B) shows where pass 0 goes wrong. Of the 748 violations left after pass 1, 369 are Metal2 shorts, most of them squares of 0.2 by 0.2 µm on a Metal2 track at the height of a cell pin (1.26, 1.68 or 2.10 µm above the row), where a vertical Metal2 wire of one net crosses the Via1 landing of another net's pin. Another 212 are Metal2 spacing errors within one net, 0.205 by 0.175 µm, between a pin's Via1 landing and a Metal2 shape of the same net on the next Metal3 track. Pass 0 itself ended with 858 Metal2 spacing errors, 818 Metal2 shorts and 703 Metal2 rechecks among its 2,903. Global routing had put 189 mm of the 398 mm of wire on Metal2 and 182 mm on Metal3, and only 27 mm on Metal4 and Metal5, so the router ran long vertical wires on the layer where every pin lands.

   The tracks are not the cause. The technology LEF gives Metal1, Metal3 and Metal5 a pitch of 0.42 µm and Metal2 and Metal4 0.48 µm, the cells' pins lie on that grid, and the core's corner (20.16, 22.68 µm) is a multiple of both pitches, so flow/tracks.tcl matches the cells. The kit's own track script puts Metal1 on a 0.48 µm pitch in y and Metal2 on 0.42 µm in x, off the pins. With its tracks set into the placed design (run T), pin access found 1,420 unique instances against 86 and had used about 1,200 CPU s when it was stopped, against 36 s.

   Global routing now holds Metal2 and Metal3 back with layer adjustments of 0.85 and 0.7, and Metal4 and Metal5 keep 0.3. Long vertical wires then go to Metal4, and Metal2 is left mostly to the pins' escapes. Global routing fills Metal2, Metal3, Metal4 and Metal5 to 67%, 53%, 27% and 9% of their reduced capacity without overflow, and the routed wire is 85, 137, 117 and 53 mm on the four layers (392 mm in all, against 398 mm after pass 0 of run P). Pass 0 ends with 1,595 violations, its Metal2 shorts down from 818 to 47, and the passes after it leave 131, 84 and 0, so pass 2 already opens few workers and pass 3 is a guide-tile pass of 12 CPU s. The layer adjustments were set into the placed design of the committed settings for runs L1 and L2 (global and detailed routing only) and run from synthesis in run K.

   .. list-table:: Routing layer attempts (NUM_CORES 4, ``taskset -c 2-5``; P's pass 0 alone at a load of 2 to 3 and its pass 1 partly beside other runs' global routing, T, L1 and L2 side by side at a load of 8 to 12, K and L3 at a load of 3 to 6 with K's synthesis and placement beside the last passes of L1 and L2)
      :header-rows: 1

      * - Run
        - Settings against run B
        - Violations after each pass
        - CPU s of each pass
        - Result
      * - P
        - none (global and detailed routing from run B's placed design)
        - 2,903, 748
        - 592, 598
        - stopped after pass 1
      * - T
        - the kit's track script
        - 
        - 
        - stopped in global routing's pin access after about 1,200 CPU s
      * - L1
        - Metal2 0.7, Metal3 0.5, Metal4 and Metal5 0.3
        - 1,733, 190, 105, 0
        - 520, 499, 183, 62
        - 1,265 CPU s in the router
      * - L2
        - Metal2 0.85, Metal3 0.7, Metal4 and Metal5 0.3
        - 1,595, 131, 84, 0
        - 474, 480, 170, 7
        - 1,133 CPU s in the router
      * - K (kept)
        - as L2, full flow from synthesis (``make flow``)
        - 1,595, 131, 84, 0
        - 463, 420, 197, 12
        - 1,631.4 CPU s, 602 s wall
      * - L3
        - Metal2 0.85, Metal3 0.8, Metal4 and Metal5 0.2, full flow from synthesis
        - 1,597, 140, 87, 1, 1, 0
        - 497, 465, 256, 10, 0, 51
        - 1,848.2 CPU s, 701 s wall

   .. list-table:: CPU seconds by stage (stages.rpt)
      :header-rows: 1

      * - Stage
        - K (kept)
        - L3
      * - synthesis, canonical form
        - 0.6
        - 0.9
      * - synthesis
        - 11.4
        - 10.6
      * - synthesis, netlist
        - 1.2
        - 0.8
      * - floorplan
        - 2.6
        - 2.5
      * - macro placement
        - 1.1
        - 0.9
      * - tap cells
        - 1.1
        - 0.9
      * - power grid
        - 1.1
        - 1.4
      * - global placement without pins
        - 9.1
        - 13.8
      * - pin placement
        - 0.9
        - 1.2
      * - global placement
        - 56.3
        - 63.6
      * - resizing
        - 8.7
        - 9.0
      * - detailed placement
        - 9.6
        - 8.0
      * - clock tree and its repair
        - 51.5
        - 58.0
      * - global routing (pin access, repair, antennas)
        - 206.6
        - 200.4
      * - detailed routing
        - 1,138.1
        - 1,334.6
      * - fill cells
        - 1.8
        - 2.6
      * - metal fill step
        - 1.7
        - 1.2
      * - final report and extraction
        - 22.2
        - 28.6
      * - all stages
        - 1,525.7
        - 1,739.2
      * - all processes (wall)
        - 1,631.4 (602 s)
        - 1,848.2 (701 s)

   .. list-table:: The flow's rows in run K against run B (routed logic, OpenRCX, kit slow and fast libraries with the 5% derate)
      :header-rows: 1

      * - Figure
        - run B (NUM_CORES 2)
        - run K (NUM_CORES 4)
      * - worst setup slack, slow and fast
        - 0.000 and 0.000 ns
        - 0.000 and 0.000 ns
      * - worst hold slack, slow and fast
        - +0.179 and +0.058 ns
        - +0.138 and +0.042 ns
      * - route violations
        - 0
        - 0
      * - cells (class CORE) and their area
        - 9,061, 178,653 µm²
        - 9,061, 178,653 µm²

   Hold slack at fast fell by 16 ps with the wire on the upper layers and stays positive. Global routing's timing repair still targets the 0.05 ns hold margin on its estimated wires.

   The flow still misses its budget, by 131 s in run K (1,631.4 CPU s pinned to four cores), against 3,296 s for run B at NUM_CORES 2 on a busier machine and 2,491 s on a quiet one. The router costs 1,138 s of it, its first two passes 883 s, and the stages before it 362 s. A stronger hold on Metal3 with more room on Metal4 and Metal5 (run L3) left as many violations after pass 0 (1,597) but made every pass dearer and needed two more, and it cost 1,848.2 CPU s with hold slack at fast down to +0.031 ns, so the kept adjustments are those of run K. What pass 0 leaves is now mostly Metal2 spacing at the pins' landings (360 to 400) and rechecks on Metal2 to Metal4, spread over the die, so pass 1 still opens nearly every worker.

Cost of the cocotb logic bench
------------------------------

The logic bench (``python3 -m tb.logic``) simulates 88,198 clk cycles (882 µs) in its 11 cases. On every clk cycle the model of the analog side runs in Python, and every receiver output (a group load, an RCLK fall or a DEC change) reaches rdphy_ctrl at its own picosecond. The bench and the reset test share a budget of 3 CPU minutes, and the reset test costs under 1 s.

Most of the time went to Python. Under perf, before the change, case a_training_typ spent 46% of its samples in the Python interpreter, 12% in numpy, 21% in vvp and 13% in the C and C++ libraries that both call (VPI look-ups and allocation). cProfile counted 83,277 task resumptions and 127,902 trigger registrations in its 9,702 clk cycles. Per clk cycle these came from the clock, a Python task with two timers and two writes, from the receiver task's clk edge and read-only phase, from a timer and a write phase for each of the 2.6 receiver outputs of an average cycle in training, and from the training wait's own edge and read-only phase. The model (sampling, detector decisions, PRBS and line levels) took about a third of the Python time. Icarus alone, in a scratch test that held the logic idle after reset with the clock running and no Python task awake, cost 90 to 185 µs a clk cycle on the shared machine, which would be 8 to 16 CPU s of a run.

The bench now works as follows, with the logic unchanged.

- clk comes from cocotb's clock in the simulator interface (``impl="gpi"``), not from a Python task.
- The receiver task hands a clk cycle's outputs to the bench's top level, tb/rdphy_bench.sv, in one write after the read-only phase. The wrapper holds rdphy_ctrl and plays them at the same picoseconds, each at least 1 ps after the one before, as the bench's own timers did. Its updates are nonblocking, so logic on clk at the same time step sees the old values, as with cocotb's writes.
- Training waits for a change of status (a register on clk) instead of reading it on every cycle, with the same cycle limit.
- With the gate open, the code outputs are compared with the opening's codes only after a value-change trigger has seen one of them move.
- PRBS bits are read from the stored 127-bit cycle, a line level is one clipped index into the driven bits, and the samples of a clk cycle are one array of samples by lanes.

No random draw moved, so every logged line of every case, codes, counts and words, is the same and comes at the same simulated time. For a_training_typ the bench now takes 29,601 task resumptions and 32,503 trigger registrations (3.1 and 3.4 a clk cycle, against 8.6 and 13.2).

The table gives each case's figures, which are equal before and after, and its CPU time (``time.process_time`` from the case's start to its checks, recorded in build/tb_logic/checks.jsonl). Both trees ran at the same time on one core (``taskset -c 6`` for both), with other engineers' runs keeping the machine at a load of 3.4 to 4.2.

.. list-table:: Logic bench cases before and after (Icarus, model in the loop)
   :header-rows: 1

   * - Case
     - clk cycles
     - Figures (before and after)
     - CPU s before
     - CPU s after
   * - a_training_typ
     - 9,702
     - DONE after 9,579 words, centre 48, phase 25, trims within 3.30 mV, 23 of 23 words, 0 bit errors
     - 17.1
     - 14.0
   * - a_training_slow
     - 6,797
     - DONE after 6,674 words, centre 41, phase 29, trims within 2.40 mV, 23 of 23 words, 0 bit errors
     - 9.7
     - 7.2
   * - a_training_fast
     - 9,726
     - DONE after 9,603 words, centre 99, phase 22, trims within 3.66 mV, 23 of 23 words, 0 bit errors
     - 15.4
     - 11.8
   * - b_seamless
     - 11,223
     - 258 of 258 words at each of four clk phases, 0 bit errors
     - 22.5
     - 15.6
   * - c_range_end
     - 12,787
     - one move (to code 93), tracked from 9 to 93, 58 of 58 words, 0 bit errors
     - 23.9
     - 18.6
   * - d_pending_step
     - 9,935
     - one step from one seamless read, pass
     - 21.6
     - 15.1
   * - e_codes_static
     - 71
     - pass
     - 0.8
     - 0.8
   * - f_offset_range
     - 3,608
     - OFFSET_RANGE within the time-out, pass
     - 6.9
     - 4.9
   * - g_reset_retrain
     - 12,566
     - DONE after 9,895 words at centre 48, 23 of 23 words, 0 bit errors
     - 24.6
     - 19.6
   * - h_no_strobe
     - 661
     - OFFSET_TIMEOUT, pass
     - 1.3
     - 1.2
   * - i_gaps
     - 11,116
     - 68 of 68 and 50 of 50 words at each of four clk phases, 0 bit errors
     - 24.0
     - 24.3
   * - all 11 (cpu_s, with the build)
     - 88,198
     - 0 failures
     - 171.0
     - 136.5

The cases' CPU times scatter, because the two runs did not reach a case at the same time, but the whole bench cost 20% less. Runs of one tree at a time on the same core, alternated, gave 163.9, 178.4, 121.2 and 160.5 CPU s before, 140.3 and 155.4 CPU s with the changes to the clock, the waits and the model but without the wrapper, and 141.5 and 118.4 CPU s with all of them, at loads of 3.5 to 12.5. The clean CI run's 199 CPU s, scaled by the side-by-side ratio, comes to about 159 CPU s, and with the reset test the bench is within its 180 s. Through ``signoff sim signoff/rdphy.toml logic`` and ``reset``, one after the other on core 6 at a load of about 4, the bench gave 0 failures in 11 cases at 122.5 CPU s and the reset test 0 unknown bits at 0.4 CPU s, 122.9 CPU s together.

Attempts that did not work:

- A level look-up that kept the levels past the last driven slot filled in on every burst. Each burst then rewrote the whole 4,096-slot tail, 140 µs a call under the profiler, and the look-up now clips its index at the last driven slot instead.
- The first wrapper kept its handshake toggle in each model instance. Case b_seamless builds a new model at each clk phase, and where the new model's first toggle matched the last one written, the wrapper never started, so at 3,100 and 4,300 ps b_seamless delivered 257 of 258 words with 16,573 bit errors (a run of 92.3 CPU s, not counted above). The toggle now counts over every model, and the bench stops with an error if a plan arrives while the wrapper still plays the previous one.
- Icarus 13 has no optimisation switch for vvp, and rdphy_ctrl itself was made cheaper to simulate earlier (Design failures, Logic bench run time), so no compile option was tried.

After the change, perf on a_training_typ gives 45% of the samples to the interpreter, 11% to numpy, 24% to vvp and 14% to the libraries, so Icarus and the model remain the larger costs. Each new case adds its clk cycles at about 1.3 to 1.6 ms a cycle on this machine.

Sign-off run time
-----------------

``signoff run`` judges the rows of the specification in one check, and that check starts every bench run that the rows need before it judges any. The runs are listed in the order of the rows, the locked limits file's rows first and the project's own after them, and a run that two rows share is listed once, where it first appears. One worker for each core that the process may use (``os.sched_getaffinity``, or ``-j``) takes the runs from that list in order, so a run starts only when every run above it has started. The locked file lists the lane's rows first, then pd_lock's five densities, the 90 sampler_offset samples, the delays, the model, the logic, the reset test and, last, the flow. On eight cores the lane at three corners and pd_lock at five densities fill the workers at once, and the flow starts only once the runs above it have all started, 12 to 26 minutes into the check. The project's own rows (dqs_gate, deser, pd_timer, pd_trim) follow the flow.

signoff counts every run as one core, whatever the run does. It sets OMP_NUM_THREADS to 1 in a command's environment, and a command that starts threads of its own (the flow's OpenROAD runs) oversubscribes the machine while it runs. The flow script takes its thread count from the cores that the process may use, not from the machine's online cores, so a run pinned to two cores (``taskset -c 0,1``) runs the flow on two threads.

The configuration cannot reorder the locked rows, so the flow is placed early only by making the runs above it short. What the configuration and the benches can do is to keep each run within its budget, so that the flow starts soon and the lane, whose three steps (characterisation, training, transient) run in series, is the longest path. ``.ci/run`` runs the small configuration (signoff/pd_core.toml) beside signoff/rdphy.toml, because the latter's faults check leaves most cores idle at its end. The planted faults run after every other check, each in its own copy of the project, side by side.

Every bench prints its run's CPU time as ``cpu_s`` (a command bench its own process and children, a deck ngspice's own process), and ``make ci-time`` reads each run's start and end from its run folder (the command file that signoff writes as the run starts, and the log's last write), with the CI steps' wall and CPU time that ``.ci/run`` writes to build/ci/times.txt. It prints the CPU time of each bench by corner, the runs that ended last, and the faults' runs.

A clean clone of the commit that added the thread count from the affinity mask (``.ci/run`` with HOME unset and shared/ beside the clone, alone on the 8-core machine) took 56.4 minutes of wall time and 361 CPU minutes (21,476 s user, 204 s system), exit 0. make test took 1.3 minutes, signoff/rdphy.toml's spec check 45.0 minutes and its faults check 10.0 minutes, and signoff/pd_core.toml ran beside it in 4 minutes. The spec runs add up to 19,236 CPU s and the fault runs to 1,883 s (``make ci-time`` on that run). The lane at fast ran from the start of the check to 43.3 minutes (characterisation 373 s, training 24 s, and the transient from the Sparse operating point), the flow from 22.8 to 42.7 minutes with eight threads (3,617 CPU s, 1,196 s of wall time), and pd_trim at fast, the last run to start, from 32.8 to 44.9 minutes. The runs' CPU time in this run is 1.5 to 2.2 times the figures of earlier runs made alone on the machine: the lane transient took 36,262 Newton iterations at typ in both, but 1,493 s of ngspice's analysis time here (41 ms an iteration) against 24.7 ms an iteration alone. ngspice 45 reports its analysis time as elapsed time, which equals CPU time only while the simulation has a core to itself, so the benches' own ``cpu_s`` lines read the kernel's count instead. With 320 CPU minutes of spec runs at these rates, eight cores cannot finish the check in less than 40 minutes, so the 30-minute aim is missed by the work itself and not by the order of the runs. The same clone pinned to two cores (``taskset -c 0,1``) gave the lane 1,808, 1,707 and 2,015 CPU s and pd_lock 497 to 738 CPU s a density, as much as the eight-core run, so the higher rate is the machine's at the time of these runs and not the packing. That run was stopped after 88 minutes, with 9,644 CPU s of runs finished (the lane at three corners, pd_lock, the sampler offset samples and the delays at typ and slow); the rest would take about 90 more minutes on two cores, about 180 in all.

A clean clone of the commit that holds Metal2 and Metal3 back in global routing and hands the logic bench's receiver outputs over once a clk cycle, run with ``.ci/run`` pinned to two cores (``taskset -c 0,1``, HOME unset, shared/ beside the clone, the other six cores idle), took 159.8 minutes of wall time and 308.6 CPU minutes (18,375 s user, 147 s system), exit 0. make test took 1.0 minute, the spec check 142.2 minutes and the faults check 16.5 minutes. The two workers were busy throughout: the spec runs add up to 16,182 CPU s and the fault runs to 1,862 s, 298 CPU minutes in 158.8 minutes of sign-off, so on two cores the wall time is the CPU time halved, whatever the order of the runs. The lane took 5,217 CPU s at its three corners, pd_lock 3,267 s at its five densities, the flow 1,750 s on two threads (1,607 s of wall time, beside one single-thread run), the delays 1,524 s and pd_trim 1,485 s, which ran last, from 125.5 to 142.1 minutes. The lane transient took exactly the iterations and timepoints of the eight-core run before, so its figures are the same, and its ngspice process took 1,266, 1,233 and 1,727 CPU s (typ, slow, fast), 15, 11 and 3% below the analysis times of that run (1,493, 1,384 and 1,778 s), which were elapsed time on a loaded machine. On two cores the run can finish in 100 minutes only at about 12,000 CPU s, about 6,500 s below this run, which is more than the flow, the delays and the faults cost together.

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

Lock deck's step across the reset
   The lock bench's deck ran with a 50 ps maximum step, and the reset switch's turn-off, where VINT sits about 22 mV below VREFPD and recovers while the PMOS half turns off, fell on whatever steps the data and the trim's pauses left. The held words' pedestal then moved by about 7.4 mV from word to word at typ and fast, which stopped the trim's bisection at typ. A source that only places breakpoints 20 ps apart over every turn-off brought the spread to about 1 mV and below (Detector word window).

Word 0's reset release
   At the end of word 0 RST's nand2 saw done and rst_n rise within 9 ps of each other, so its two series NMOS switched together and word 0's release came 22 to 43 ps after the other words'. Word 1's pedestal then sat 0.6 to 0.8 mV off. done is now a nand3b that rises with cmp_d in word 0, so RST falls on rst_n alone in every word.

Half-weight trim leg alone
   A sixth, half-weight leg made the comparator's steps half of the local 5-bit step, which is about 5.1 mV at fast near mid-code, and the in-place step read 2.875 ± 0.125 mV there against the 3 mV row, with about 0.3 mV of word-to-word scatter on top. A quarter-weight leg was added.

Quarter trim leg of twice the length
   A 0.18 × 0.26 µm unit for the quarter-weight leg carried 1.7 to 3.0 times the current of the 0.18 × 0.13 µm unit at VDD/2 (reverse short-channel effect), so the quarter step was larger than the half step and the 7-bit code was not monotonic (3.66, 3.19 and 4.31 mV at typ, slow and fast). Each branch is now a stack of two units, which tracks the other units over corners.

Strobe characterisation without an operating point at fast
   With the trim legs in every sampler, KLU found no operating point for char_strobe at fast (transient operating point, trouble with node vref). The characterisation now runs that deck again under Sparse where KLU fails, as the lane bench does for the lane. typ and slow keep KLU and their figures.

Bench that passed on a failed run
   ``tran 1p {tstop}`` is not expanded inside ``.control``, so the deserialiser bench's simulation failed and it still printed ``errors = 0``. Every check now counts a failure unless it positively passes.

Lane run time
   The lane holds about 2,400 transistors, and with PSP models each Newton iteration costs about 25 ms, so a 5 ps maximum step cost 20 CPU seconds a nanosecond. The lane runs with a 20 ps maximum step (the truncation-error control still shortens it at edges) and KLU. The figures of the present lane are in the note on solver settings below.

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
   A code of the delays bench was a transient of its own from the operating point, with its real next stages at a 5 ps maximum step, which cost about 11 to 12 CPU minutes a corner for 47 code pairs (690 s at typical, 709 s at slow and 575 s at fast, each run through ``signoff sim`` on the shared 8-core machine). The bench now runs each line in one transient of its own. A parameter and ``.if`` in the deck select the line, and ``alterparam`` with ``reset`` builds the other one, so neither line carries the other's devices. The control section writes a schedule file that a filesource plays: two strobe periods at a code, then the code change once the second falling edge has left the line, then 300 ps for the switched loads to settle before the next burst. A delay read 3 ns after a code change differed by less than 0.01 ps from one read 250 ps after it. Each slot's length comes from a coarse run (20 ps maximum step) at the lowest and highest code of the list, interpolated with 3% added, so a slot at a high centring code is long and one at a low code short. A slot whose last edge leaves the line after its code change keeps no delay, its row in the table reads -1e6, and the figures script refuses the table.

   The second strobe period is still the one measured. The first falling edge after idle comes up to 4.4 ps early at centring code 255 at typical, even after a code change at idle. The maximum step stays at 5 ps, because 10 ps and 20 ps move every centring delay by 5 ps and 11 ps and the steps by up to 0.3 ps. ngspice's ``stop`` and ``resume`` would fit each slot to its own delay without the coarse run, but every pause prints ``doAnalyses: pause requested`` on stderr, which the lane's log check reads as a failure.

   The bench costs 264 to 330 CPU seconds at typical over five runs, 313 to 347 s at slow and 284 to 320 s at fast, the spread coming from the other work on the machine. KLU made no difference to it in a back-to-back pair. All 256 centring codes would need about 6 times the centring line's simulated time (about 25 CPU minutes at slow), so the bench keeps every step of section 1 and every carry.

   Each deck of the delays, sampler_offset, dqs_gate, deser and pd_timer benches now prints its own CPU time as ``cpu_s``, the user and system time of the ngspice process, read from /proc by a one-line Python call at the end of the control section. ngspice's ``rusage`` cannot give it, because in ngspice 45 its analysis time is wall time: three runs of one deck pinned to one core each reported 33 s for about 11 s of CPU. The figure is written with ``echo`` and a backquoted command, because ``let`` lowercases the command's text, which broke the Python call. The decks also print each transient's timepoints and Newton iterations, which do not depend on the load. The runs below were made while other work kept the 8-core machine fully loaded (load average 8 to 10), which roughly doubles every CPU time against a quiet machine, so CPU times are compared only between runs made side by side and the counts carry the comparison.

   The coarse run costs 2,109 of 69,985 timepoints and 6,617 of 217,570 iterations at typical (3%). Without it every slot would need the reach of the highest code, which would more than double the centring line's simulated time, so it stays. The settling time after a code change was measured on each line at slow, where it is longest. On the deskew line 100 ps gave the same delays as 300 ps within 0.04 ps and the same steps within 0.07 ps, so its slots now settle for 100 ps. On the centring line 100 ps and 200 ps left the delay at code 254 early by 0.55 ps and 0.18 ps against 300 ps and moved the carry steps by up to 0.51 ps and 0.17 ps, so that line keeps 300 ps. The centring line's settling decays with about 90 ps at slow, and at typical 100 ps moved no delay by more than 0.08 ps, which is why the earlier check at typical did not show it.

   .. list-table:: Delays bench before and after, schematic, ``signoff sim signoff/rdphy.toml delays --corner C --out DIR`` (typical after run side by side with the before deck run by hand)
      :header-rows: 1

      * - Figure
        - typ before
        - typ after
        - slow before
        - slow after
      * - dsk_step_ps
        - 11.677
        - 11.677
        - 16.374
        - 16.374
      * - dsk_range_ps
        - 296.025
        - 296.016
        - 394.48
        - 394.50
      * - dsk_min_step_ps
        - 8.213
        - 8.190
        - 10.208
        - 10.209
      * - ctr_range_ps
        - 1859.758
        - 1859.758
        - 2511.5
        - 2511.5
      * - ctr_step_ratio
        - 0.8721
        - 0.8721
        - 0.8334
        - 0.8334
      * - ctr_min_step_ps
        - 6.176
        - 6.176
        - 6.492
        - 6.492
      * - dsk_delay0_ps, ctr_delay0_ps
        - 475.33, 2180.1
        - 475.33, 2180.1
        - 659.39, 3012.8
        - 659.39, 3012.8
      * - dsk_skew_ps
        - 5.108
        - 5.101
        - 8.548
        - 8.527
      * - timepoints, iterations
        - 69,985, 217,570
        - 68,736, 214,768
        - not counted
        - 79,995, 242,493
      * - CPU time (loaded machine)
        - 708 s
        - 703 s
        - 785 s
        - 762 s, not side by side

   The cut is 1.8% of the timepoints, because the bench's cost is the 5 ps step over the lines' own delay and two strobe periods a code, and the idle time left in a slot is about a tenth of it. Three other changes were tried on the centring line alone with codes 0, 1, 15, 16, 127, 128, 254 and 255 at typical, from the signoff deck run by hand, and none was kept. A 10 ps maximum step with trtol 1 took 4,349 timepoints against 8,638 (the step limit still binds everywhere, so the truncation-error control does not see this error), but moved every delay by +3.5 to +5.3 ps and the steps by up to 0.42 ps. Gear integration at 10 ps moved the delays by +15 to +23 ps. reltol 2e-3 kept every delay within 0.04 ps but saved only 2% of the iterations (26,462 against 26,978). The bench so stays above its 4 CPU-minute budget, at about 260 to 340 CPU s a corner on a quiet machine.

Delay after a code change
   The delay at a code depends on the code before it. Stepped up from code 31, centring code 32 takes 2413.90 ps at typical, and three more slots at code 32 leave it within 0.003 ps. From the operating point the same code takes 2413.08 ps, and it also stays there for six periods. Both lines show the same pattern. At typical a code is slower than from the operating point by up to 0.65 ps (deskew) and 0.9 ps (centring), and at slow by up to 0.8 ps and 1.2 ps, when units that were on earlier in the run are off, most where a higher bit turns on and every lower bit turns off (8, 16, 32 and each carry), and not at all where every lower bit is on (15, 31, 63 and so on). Such a lasting state can only be held on a floating node, and the bottom plates of the switched-off units are the only floating nodes in the lines. The stepped bench measures the delays as the logic reaches them, so the largest centring step, at the 159 to 160 carry, grows by 0.65 to 0.95 ps, and the centring step ratio rises from 0.81 to 0.87 at typical, 0.78 to 0.83 at slow and 0.90 to 0.97 at fast, against its limit of 1.0.

Review benches run time
   The dqs_gate, deser and pd_timer benches cost 399 CPU seconds together at typical (95, 137 and 167 s), 362 s at slow and 436 s at fast, against 300 s. Three changes leave every check as it was. The decks select ngspice's KLU solver, which in back-to-back runs took pd_timer from 185 to 126 CPU seconds and deser from 151 to 129 with the same figures. dqs_gate builds its enable sweep and its bursts as two circuits selected by a parameter, so the sweep no longer carries the burst circuit's devices, and its windows are four strobe periods long instead of six. Enable still rises at the same 32 positions across the strobe period and falls half a step after them, and two full pulses pass in each window instead of three (so ``pulses`` reads 68 instead of 100). The gate's delay is read in the first burst of the second circuit, at its fourth strobe period with the gate open throughout, and it equals the sweep's reading within 0.001 ps. Run side by side at typical, the old benches took 459 CPU seconds together and the new ones 284 s. Runs at other times gave 305 to 335 s at typical, 270 s at slow and 272 s at fast, so at typical the three benches sit near the 300 s budget and above it when the machine is busy.

   deser and pd_timer keep their stimulus, because each burst and gap covers a part of their rows, and a 40 ps maximum step moved pd_timer's CMP-to-RST delay from 217.3 ps to 234.4 ps. pd_core makes up 692 of pd_timer's 1,209 transistors. Only its clock inverters, its enable NAND and its reset inverter load the timer, but a copy of them would also need what they drive (seven latches on each clock phase, the 64 µm reset switch) to load the timer the same way, so the bench keeps pd_core.

   dqs_gate's enable sweep now runs with a 10 ps maximum step, while its bursts keep 5 ps for the gate's delay and first edges. The sweep is judged on counts: band crossings counted from the samples, and pulses and gaps at mid rail narrower than 0.7 UI. The deck now also prints the narrowest pulse and gap (``least_width_ps``, ``least_gap_ps``) so that the step's effect on what the runt check reads can be seen. A 20 ps step moved the narrowest pulse at typical from 531.3 ps to 524.3 ps and was not taken. deser with a 40 ps step (2,791 timepoints against 4,009) moved ``q_settle_ps`` from 155 to 160 ps and ``sampler_delay_min_ps`` from 195 to 200 ps, one step of its 5 ps grid, so it keeps 20 ps. pd_timer with abstol 1e-9 took the same 3,745 timepoints and 12,478 iterations against 12,539, with the same figures, so no tolerance was changed there. Each of the three decks' operating points also falls back to gmin stepping, but it is one solve among thousands of timepoints.

   .. list-table:: Review benches before and after, schematic, ``signoff sim signoff/rdphy.toml BENCH --corner C --out DIR`` (dqs_gate at slow before and after back to back)
      :header-rows: 1

      * - Figure
        - typ before
        - typ after
        - slow before
        - slow after
      * - dqs_gate runts, pulses
        - 0, 68
        - 0, 68
        - 0, 68
        - 0, 68
      * - dqs_gate least_width_ps, least_gap_ps
        - 531.3, 634.21
        - 530.6, 634.12
        - 600.7, 627.1
        - 600.8, 627.0
      * - dqs_gate delay_ps, dcd_ps, first_edge_passed, burst_edges, shut_edges
        - 169.18, 4.284, 1, 8, 0
        - 169.18, 4.284, 1, 8, 0
        - 243.16, 7.168, 1, 8, 0
        - 243.16, 7.168, 1, 8, 0
      * - dqs_gate sweep timepoints
        - 34,786
        - 18,310
        - 34,786
        - 18,310
      * - dqs_gate CPU time (loaded machine)
        - 71.3 s
        - 49.7 s
        - 81.7 s
        - 52.2 s
      * - deser, pd_timer CPU time (loaded machine, decks unchanged)
        - 201.1 s, 259.9 s
        - 209.6 s, 265.3 s
        - not run
        - not run

   The three benches took 532 CPU s together at typical on the loaded machine before and 525 s after. deser and pd_timer ran the same simulation both times with the same figures, so their 8 s and 5 s more are the load's noise. From the quiet figures above (270 to 335 s) the cut of about 35% of dqs_gate's time brings them to about 250 to 315 s, so at typical they are at or just above the 300 s budget, and deser and pd_timer, nearly 90% of the time, were not cut.

Sampler offset bench run time
   A sample runs 18 transients of 2.3 ns: five bisections of the raw offset at code 16, five successive-approximation decisions, the centre's and its neighbour's decisions and six bisections of the offset after trim (ten more when that search has to widen). Each transient's operating point failed its direct Newton solve and fell back to dynamic gmin stepping, and 18 operating points alone took 2.3 CPU s against 1.2 s when the direct attempt was skipped, with node voltages equal within 1e-9 relative. The deck so sets ``.option noopiter``. Over 30 mismatch samples at typical every trim code, raw offset and offset after trim came out the same (−9.943 to +7.076 mV mean ± 3σ in both runs, ``signoff sim signoff/rdphy.toml sampler_offset --corner typ --out DIR``, schematic). Run side by side on the loaded machine, samples 1 to 10 took 9.73 CPU s a sample before and 8.52 s after (−12%). The earlier fault runs took 6.0 to 6.7 s a sample on a quieter machine, so a sample now costs about 5.3 to 5.9 s, inside its 8 s budget, and the trim-leg fault's 90 samples about 8 to 9 CPU minutes.

   Reading each decision at 1.8 to 1.9 ns, before the precharge, instead of at 2.2 to 2.3 ns saved no measurable time and moved the third sample's offset by one bisection step (−3.375 to −3.625 mV), because a decision near the threshold resolves late, so the read stays late in the hold. KLU gave the same figures with no clear gain.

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
   A reset switch of 8 µm (NMOS) and 16 µm (PMOS) had a time constant of 340 ps and carried 19% of a word's charge into the next. It was then widened to 32 µm and 64 µm (see Integrator reset).

Phase detector gating
   Gating the pulses with three-input NANDs shrank every pulse by 40 to 50 ps. Two-input NANDs now gate them, with RST folded into the EN path.

Phase detector current match (open)
   The up and down currents differ by about 13% at typical, against the 2% that the lock needs, because the NMOS mirror runs in weak inversion and its outputs see other drain voltages than its diode, and the currents move with VINT's swing. The kit's XOR is also 100 to 200 ps slower on its A input than on its B input at slow, so rising and falling data lock 52 ps apart at typical. The core's zero is −4.9 ps at typical but +39 ps at slow and −28 ps at fast, and its gain is 0.49, 0.53 and 0.43 mV/ps. Cascoded steering switches driven from a replica of the on-switch stack, mirrors in stronger inversion, and opposite XOR pin orders for paired pulses are the next step. Row pd_lock stays pending.

Lane time-out
   A clean CI run failed because the lane at the slow corner had not finished within the bench's 30-minute time-out, while a second lane simulation shared the machine. The first lane took about 29 minutes of wall time a corner, so the lane bench was given a 60-minute time-out, which it keeps. The present lane takes 20 to 23 minutes of wall time a corner in a clean CI run (see the next note).

Lane run time, solver settings
   The lane holds 2,541 transistors, counted through every cell of the flattened netlist, of which the deserialiser has 782, pd_core 692, pd_timer 444 and the seven other bits' input stages 28. It carries two seamless pairs of BL32 bursts and one gate close and reopen in 142.5 ns. In the run ``signoff sim signoff/rdphy.toml lane --corner typ`` (schematic, trained codes 48, 16, 25, 16, 16 and 16), ngspice took 949 CPU seconds, 908 of them in the transient and 41 in the operating point, over 8,307 accepted and 847 rejected timepoints and 38,397 iterations (24.7 ms an iteration). Characterisation took 228 CPU seconds and training 12. About five other simulations shared the 8-core machine during the run. At fast the same run took 912 CPU seconds (879 in the transient, characterisation 176, training 11). At slow KLU found no operating point, and the run took 752 CPU seconds in the transient started from the Sparse operating point (113 seconds), after a failed KLU attempt that cost about 86 seconds in an earlier run at the same codes, about 950 in all (characterisation 167, training 7).

   Three windows of the lane at typical were run once with each setting below, all with KLU and a 20 ps maximum step. The first 20 ns (run-in, preamble and 18 bits) ran with the block codes of the first lane (centring 50, deskew 16, phase trim 26, trims 15), pwl voltage sources and no DQ skew.

   .. list-table::
      :header-rows: 1

      * - Setting (20 ns)
        - CPU s
        - Iterations
        - Timepoints
        - Largest clock edge shift
      * - defaults
        - 157
        - 7,782
        - 1,459
        - (reference)
      * - vntol 1e-4
        - 163
        - 7,632
        - 1,465
        - 1.4 ps
      * - abstol 1e-9
        - 132
        - 6,671
        - 1,457
        - 2.0 ps
      * - trtol 10
        - 147
        - 7,376
        - 1,381
        - 5.7 ps

   abstol cut the operating point from 1,735 iterations to 654 in that window, but with the trained codes the whole lane's operating point still took about 1,700 to 1,900 iterations. The bench keeps abstol at 1 nA because the default fails the operating point at the fast corner (see Design failures).

   The first 30 ns with the trained codes and DQ0's 20 ps skew took 2,507 timepoints with pwl voltage sources and 1,841 with behavioural drivers (185 CPU seconds of transient). A pwl source's breakpoints restart the integration with a short first-order step at every ramp corner, and the skew doubles their number in a data UI. The same window with pwl sources and a 5 ps maximum step (6,503 timepoints, 543 CPU seconds of transient) puts the sampler clock's edges 20 ps earlier than the bench's 20 ps step does, and 25 ps earlier than the bench with behavioural drivers. The high time of the clock agrees within 3 ps. The 20 ps step so delays the strobe path by about 20 ps. The characterisation's strobe deck runs with a 200 ps maximum step, and the lag in its delay tables was not measured.

   Over a whole burst (55 ns) of the first lane, a 50 ps or 100 ps maximum step saved 8% and 11% of the CPU time but moved the margin from 273.6 ps to 246.4 ps and 249.8 ps, because the output points on the slow data edges at the sampler input then lie too far apart for the crossing to be interpolated. The bench keeps KLU and a 20 ps step.

   Where the time goes. In the run ``signoff sim signoff/rdphy.toml lane --corner typ --out build/base_typ`` (schematic, pd_core extracted, codes 48, 16, 25, 16, 16 and 16, with the load average at 8 to 9.5 on the 8 cores from the other benches), the transient took 1,483 CPU seconds (1,568 for the analysis with its operating point) over 9,119 timepoints, 832 of them rejected, and 36,262 Newton iterations, 3.98 a timepoint and 40.9 ms an iteration against 24.7 ms on a quieter machine. 90% of the transient's time was device loading (1,328 s). The accepted timepoints fall as follows.

   .. list-table::
      :header-rows: 1

      * - Part of the run
        - UI
        - Accepted timepoints
        - A UI
      * - run-in (operating point to the first preamble)
        - 5
        - 247
        - 49.4
      * - preambles
        - 16
        - 598
        - 37.4
      * - data bits
        - 128
        - 4,825
        - 37.7
      * - postambles
        - 16
        - 573
        - 35.8
      * - gap between the pairs
        - 48
        - 1,603
        - 33.4
      * - tail (gate shut and last decision read)
        - 15
        - 441
        - 29.4

   In the gap the step sits at the 20 ps maximum (31 timepoints a UI) except where GATE_EN falls or rises (37 to 43) and where the strobe driver reconnects (108 in that UI). Inside the gate windows 58% of the steps are at the maximum and the rest are shortened by the truncation error, and the median step there is exactly 20 ps. The idle parts (run-in, gap and tail, 68 UI) hold 2,291 of the 8,287 accepted timepoints. ngspice sets the maximum step once, when the transient starts, and stop and resume keep it, so the idle time cannot run on a longer step than the bursts.

   Every MOS instance is evaluated in every Newton iteration, so the blocks share the device evaluations as they share the 2,679 instances of the lane with pd_core extracted: pd_core 828 (31%), the deserialiser 782 (29%), pd_timer 446 (17%), the three samplers 207 (8%), ctr_delay 192 (7%), the three deskew cells 132 (5%), dqs_gate 32, the two rx_amp 32, and the other bits' input stages 28 (1%). The count of 2,541 above was made on pd_core's schematic (692 devices). Instances with m or ng above 1 count once.

   Three changes were tried. The first two ran on the first 25 ns of the same deck (operating point, run-in, preamble and 27 bits), each against the first 25 ns of the run above, which steps exactly as a run stopped at 25 ns would. The clock edges are the sampling clock's rising crossings inside the window.

   .. list-table::
      :header-rows: 1

      * - Setting (first 25 ns)
        - Accepted timepoints
        - All timepoints
        - Iterations
        - Transient CPU s
        - Sampling clock edges
        - Data crossings at the sampler
      * - bench (trapezoidal, 20 ps maximum step)
        - 1,543
        - not counted
        - not counted
        - not counted
        - (reference)
        - (reference)
      * - 40 ps maximum step
        - 1,221
        - 1,580
        - 6,686
        - 293
        - +16.0 to +35.7 ps, mean +26.8 ps
        - +0.3 to +1.6 ps
      * - Gear, 20 ps maximum step
        - 1,716
        - 2,134
        - 8,672
        - 382
        - +35.4 to +48.0 ps, mean +41.4 ps
        - 0.0 to +0.3 ps

   The 40 ps step saved 21% of the accepted timepoints but rejected 23% of all timepoints (9% in the bench), because the step doubles to the maximum and the truncation error then refuses it. Gear cost 11% more timepoints. Both moved the sampling clock by tens of picoseconds, so neither was kept. The data at the sampler moved by less than 1.6 ps with the 40 ps step, so the margin shift that the 50 ps and 100 ps steps caused (note above) came from the simulated strobe path, whose delay grows with the step, and not from the interpolation of the data crossings. A finer output where the margin is read would not have saved it. Both windows ran beside other simulations on the loaded machine, so their CPU seconds compare with each other and not with the full runs.

   Resolution of the figures. The bench now prints the resolution of its timing figures, measured on each run as the largest distance between the linear and the cubic reading (four output points, root by bisection) of any crossing that the figure uses, summed over the figure's two kinds of crossing: margin_resolution_ps (the data at the sampler against VREF, and the worse of CLK and CLKB), duty_error_resolution_ps (CLK rising and falling) and pd_phase_resolution_ps (the detector's data and the worse of its two clocks). Counts (errors, bits, detector words, framing and latency) must match exactly. Energy, the model error and the eye heights and widths are compared at their printed resolution (0.001 pJ, 0.1%, 0.1 mV and 1 ps). The bench also prints the transient's timepoints, rejected timepoints and Newton iterations, which do not depend on the machine's load.

   The other bits' loads as one instance. The seven input stages on the strobe were made one instance whose four devices carry m=7, with the kit's inv_1 written out as its two transistors, because a subcircuit call in ngspice takes no multiplier. In a scratch deck at typical (an inv_1 and an inv_4 driving the strobe node, 1 ps maximum step) the strobe node crossed half the supply 83.90 ps after a rising input and 94.74 ps after a falling one and drew 0.1422 pC a period, with seven instances and with one, to the last printed digit, so the load was the same. The lane with it (run ``signoff sim signoff/rdphy.toml lane --corner typ --out build/new_typ``, beside the runs above on the same loaded machine) took 36,327 iterations over 9,117 timepoints against 36,262 over 9,119, and 1,410 transient CPU seconds against 1,483, a difference within what the machine's load does between runs. Removing 24 of 2,679 device evaluations did not show in the iteration count, and the changed matrix changed the step sequence, which moved the duty error's extremes by −0.6 and +1.7 ps and the right-hand margin by +1.2 ps, past their resolutions of 0.66 to 0.71 ps, while the margin, the duty error's mean and the detector's phases moved by 0.1 to 0.4 ps. A change that alters the step sequence, even one that leaves the circuit's equations as they were, can so move an extreme by up to about 2 ps. The lane keeps its seven instances.

   Side by side. The runs are ``signoff sim signoff/rdphy.toml lane --corner CORNER --out DIR``, schematic with pd_core extracted. The bench as it stands writes exactly the deck of the run before at typical (compared byte for byte), so that run serves as the final typical run, and its resolutions and counts were computed from its probes and log with the bench's own functions. Slow and fast ran side by side on the final bench with the machine loaded as above.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ, before and final
        - typ, loads as one m=7 instance (not kept)
        - slow, final
        - fast, final
      * - errors
        - 0
        - 0
        - 0
        - 0
      * - bits compared
        - 128
        - 128
        - 128
        - 128
      * - margin, ps
        - 291.4
        - 291.8
        - 291.2
        - 286.7
      * - margin left, ps
        - 291.4
        - 291.8
        - 291.2
        - 286.7
      * - margin right, ps
        - 302.5
        - 303.7
        - 304.1
        - 298.9
      * - margin resolution, ps
        - 0.68
        - 0.66
        - 0.70
        - 0.79
      * - model error, %
        - 0.4
        - 0.4
        - 0.4
        - 0.3
      * - model eye height, mV
        - 399.1
        - 399.1
        - 399.1
        - 399.1
      * - lane eye height, mV
        - 400.8
        - 400.8
        - 400.5
        - 400.4
      * - model eye width, ps
        - 622.0
        - 622.0
        - 611.0
        - 611.0
      * - lane eye width, ps
        - 621.0
        - 621.0
        - 610.0
        - 611.0
      * - duty error, ps
        - -28.4
        - -28.0
        - -22.3
        - -23.6
      * - duty error least, ps
        - -32.4
        - -33.0
        - -26.0
        - -27.9
      * - duty error most, ps
        - -24.2
        - -22.5
        - -19.4
        - -16.5
      * - duty error resolution, ps
        - 0.71
        - 0.68
        - 0.51
        - 0.77
      * - energy, pJ/bit
        - 1.037
        - 1.037
        - 0.923
        - 1.209
      * - detector early words
        - 0
        - 0
        - 0
        - 3
      * - detector late words
        - 8
        - 8
        - 8
        - 5
      * - words matching the model
        - 4
        - 4
        - 2
        - 3
      * - detector phase less zero, ps
        - 11.8
        - 11.9
        - 14.2
        - 6.3
      * - detector phase even, ps
        - 44.1
        - 44.2
        - 80.8
        - 2.2
      * - detector phase odd, ps
        - -4.3
        - -4.1
        - 42.3
        - -18.5
      * - detector phase resolution, ps
        - 0.57
        - 0.65
        - 0.60
        - 0.96
      * - sample phase, ps
        - -5.6
        - -5.9
        - -6.5
        - -6.1
      * - framing changes
        - 0
        - 0
        - 0
        - 0
      * - latency, UI
        - 5
        - 5
        - 7
        - 4
      * - centring code
        - 48
        - 48
        - 41
        - 99
      * - phase trim code
        - 25
        - 25
        - 29
        - 22
      * - operating point from Sparse
        - 0
        - 0
        - 0
        - 1
      * - characterisation CPU s
        - 392
        - 357
        - 387
        - 447
      * - analysis s (ngspice's figure, elapsed time)
        - 1,568
        - 1,559
        - 1,586
        - 2,017
      * - transient s (ngspice's figure, elapsed time)
        - 1,483
        - 1,410
        - 1,518
        - 1,623
      * - transient s a compared bit (elapsed)
        - 11.6
        - 11.0
        - 11.9
        - 12.7
      * - timepoints
        - 9,119
        - 9,117
        - 9,106
        - 9,636
      * - rejected timepoints
        - 832
        - 842
        - 805
        - 1,045
      * - Newton iterations
        - 36,262
        - 36,327
        - 34,568
        - 39,105
      * - ms an iteration
        - 40.9
        - 38.8
        - 43.9
        - 41.5

   The bench runs the lane it ran before, and at slow and fast its figures equal those of the last clean CI run to the printed digit (margin 291.2 and 286.7 ps, energy 0.923 and 1.209 pJ/bit, the same codes). Every corner has 0 errors in 128 bits, the margin at slow is 291.2 ps against at least 125 ps, and the model error is at most 0.4%. At fast KLU again found no operating point and the transient started from the Sparse one. The transient takes 34,568 to 39,105 Newton iterations a corner, 1,483 to 1,623 CPU seconds (11.6 to 12.7 a compared bit) on the loaded machine, and about 850 to 970 s (6.7 to 7.5 a bit) at the 24.7 ms an iteration of a quieter run. The budget of 4 CPU seconds a compared bit (512 s) allows about 20,700 iterations at that rate, 40 to 47% fewer than the lane takes. The 20 ps step sets the strobe path's simulated delay, the idle part of the run cannot take a longer step inside one transient, and the one exact cut of device evaluations saved no iterations, so the budget is not met.

Delay tables slipped by one period at slow
   The first char_strobe stepped the centring and deskew codes together, as (0, 0), (64, 8), (128, 16), (192, 24) and (255, 31), with a burst of five one-UI pulses after idle. The loaded centring line narrows the first pulse after idle at high codes, because its sections do not settle within a UI and the first edge starts from a fully settled level. At slow (that char_strobe deck with the slow header, schematic) the pulse left ctr_delay 623, 576, 534 and 418 ps wide at codes 0, 64, 128 and 192 and was lost at 255, and dsk_delay at code 24 lost the 418 ps pulse. The edges were paired by count from the start, but a missing edge was taken to be the burst's last, so each lost first pulse shifted the pairing by one period, and the file read 1,250 ps too much at centring code 255 and at deskew codes 24 and 31. The logic's training mistrained on that table. The codes are now paired so the path is longest at (255, 0), each burst opens with a pulse of one whole period, edges are paired from the first edge with a lost edge taken as an error, and a table whose step jumps by more than a factor of 2 is refused. At typical and fast no pulse was lost at any code.

Sampler trim step
   The nominal sampler's offset runs from -85 mV at trim code 0 through +1.1 mV at code 16 to +53 mV at code 31 at typical, a mean step of 4.45 mV against the plan's 2.5 mV, and the steps below code 16 are larger than those above it. The untrimmed offset spreads 9.2 mV (one sigma, ten mismatch copies). The characterisation reports the mean step, so a model trim search moves in steps of that size.
Lane operating point at slow and cold (open)
   At ss, 1.14 V and 0 °C with wcs passives, the lane's operating point fails with the codes that the lane bench then derived there from block runs (centring 33, deskew 16, phase trim 31, sampler trim 19). Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's transient operating point all fail under KLU, and the lane never starts. With sampler trim 15 and the other codes unchanged, the same deck converges by dynamic gmin stepping in 2,024 iterations (51 CPU s, against 42 CPU s for the failing run), and it also converges once either rx_centre or the deserialiser is taken out. rx_strobe, rx_bit, rx_centre, pd_core, the deserialiser and the sampler each converge alone at that corner.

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
   The centring loop never stepped in Icarus, while Verilator linted the same source clean. Icarus 13 evaluates a package constant inside a port connection as unknown (a bare ``ST_DONE`` on a port reads x, and ``track && !busy && status == ST_DONE`` reads 0), while the same expression in a continuous assignment is right. Every expression in rdphy_ctrl's port connections is now a named net, and no port connection in rtl/ names a package constant. The drift case (c) now also checks that the loop steps while the strobe drifts. Run on a copy of the logic with the old port connection, it fails 6 of its checks, and it passes on the fixed logic.

Gate held open through a 48 UI gap
   With seamless BL32 pairs 8 clk apart (49 UI from the last postamble edge to the next first preamble edge), GATE_EN never fell. The second read of the next pair is seamless to the first, and it restarted the counter that keeps the gate open for a following read, although it belongs to the next opening. Only a read that no long-gap read precedes in the gate pipe now holds the gate. Even where the gate did shut, codes were copied only while it was low and no opening was due, which never happens in a one-clk gap, so the codes are now copied on the edge that shuts the gate and the word offset waits for the next read's first group. GATE_HALF was added, because a gate that rises on clk with a read in either half of clk could not keep its fall within 13 to 29 UI of the last strobe edge at every phase. Case i now checks every gap's gate edges and that a centring step reaches the output in 49 UI gaps, and it fails 27 of its checks on the old logic.

Close word decided early at slow
   In the logic bench at slow, from 0.4 UI late, the last detector word of every opening read early while words 1 to 3 read late. The committed slow parameter file gives dsk_delay 2,293 ps at code 24 (a strobe edge lost in the characterisation), so the trained phase-trim code 26 put the detector's clock about 1.4 ns later than the line would. Its words then sat one UI later than the samplers' numbering, the close word's one transition fell outside the boundaries that the detector admitted, and the model decided that word on the comparator's residual alone. The logic read that decision correctly and counted one transition on the samplers' samples. With the two bad points of the table replaced by the line's own slope (a copy outside the repository), the model and the logic count 5, 6, 5 and 1 transitions in words 1 to 4 alike and the close word reads late. Neither the model's decision nor the logic is changed. The bench now refuses a parameter file whose delay tables do not rise with code or have a segment more than twice or less than half the table's median slope, which turns down this file (dsk_delay from code 16 to 24, and ctr_delay from code 192 to 255).

Offset search and the code copy
   With the offset search evaluating one comparator a clk cycle, its 16 cycles overlapped the opening of the gate for the next read, so only the codes already evaluated reached the samplers and the other seven odd samplers were measured again at their old code. The search ended 13 to 19 mV off on those samplers, and the data words still passed because the eye is far larger. Codes are now copied, and the next read issued, only once an evaluation is complete, and the logic bench checks every trimmed residual against one trim step.

Offset search sense
   With TRIM_INVERT clear, the setting that the datasheet gives for training, the logic cleared a bit on a majority of high decisions, while a higher trim code raises the trip point of the transistor sampler and of the detector's comparator at every corner. Every search on the transistors therefore ran to a range end. The model hid this. It decided high where the input plus the characterised trip point was positive, which reversed the trip point's sign, and its bench chose TRIM_INVERT from the sign of the model's step. The transistor benches searched in the transistors' own sense, not the logic's. With the logic's search at TRIM_INVERT clear on transistor decisions under CAL (``signoff sim signoff/rdphy.toml sampler_offset --corner typ,slow,fast``, schematic), all 30 mismatch samples at each corner ended one-sided at code 0 or 31 (12 and 18 at typ, 13 and 17 at slow, 11 and 19 at fast), with offsets after trim from −80.1 to +68.1 mV at typ. The detector's in-place trim (``signoff sim signoff/rdphy.toml pd_trim --corner typ,slow,fast``, pd_core extracted) ended at code 0, 127 and 0 at typ, slow and fast. In the logic bench, with the model deciding in the transistors' sense, training ended in OFFSET_RANGE at typ, slow and fast with sampler offsets of up to 140 mV after trim. The logic now clears a bit on a majority of low decisions with TRIM_INVERT clear, the model decides high above the trip point, and the logic bench trains with TRIM_INVERT clear. The model's trip points and steps keep their values, and training on the model (``python3 -m tb.train``) finds the same trim codes as before at typ, slow and fast. Each trimmed residual now enters the decisions with its own sign, so the sweep's window edges moved a little: at slow the centre is 41 against 40 and the phase trim 24 against 25, and at fast one deskew and one sampler trim code moved by one.

Trim reach at slow, low supply and cold
   At ss, 1.14 V, 0 °C the sampler's trim reached 15.5 mV below and 13.5 mV above code 16 in rx_bit, against untrimmed offsets of mean −10.2 mV and sigma 12.1 mV over 30 mismatch samples, and 7 of 30 offset searches under CAL ended at code 0 or 31 (bench trim_reach, ``signoff sim signoff/rdphy.toml trim_reach --corner slow --at temp=0``, schematic). The locked corners never ran that crossing, and the characterisation deck overstated the reach: its six copies shared one inv_4, whose slow edge nearly doubled the trip point at code 0. Each copy there now has a driver of its own, loaded as one sampler's CLK is in rx_bit.

   The cause, found in scratch decks of one sampler on such a driver, read after a whole period: the trim units took their gates from VREF, as the input pair does, so the steered current per mV of input followed the pair's I/gm, which falls in weak inversion. Over the twelve crossings of 1.14 and 1.26 V, 0 and 105 °C with tt, ss and ff the reach above code 16 ran from 19 mV (ss, 1.14 V, 0 °C) to 76 mV (ff, 1.26 V, 105 °C). The spread is wide there too: the input's 1.5 µm transmission gates have only VDD/2 of gate drive at that crossing, so PLUS still carried about 8 mV of the previous input a period later, and the samples' untrimmed sigma was 10.4 mV against 6.7 mV with the gates shorted.

   Attempts, each over those crossings in the same scratch decks:

   1. Units with their gates on VDD and long channels (0.15 µm wide, 2 to 16 µm long). The steered current no longer followed the pair, but the reach at ss and cold rose tenfold against ff and hot, and the long gates' charge on DPLUS and DMINUS made the trip point fall with code at some crossings.
   2. Single 0.15 × 0.13 µm units with their gates at a fixed 0.55 or 0.6 of VDD from an ideal source. The reach above code 16 spread only 2× (58 to 125 mV at 0.55 VDD), but below code 16 it ran past −256 mV at typ and fast, because the steered current came near the input pair's own.
   3. The same units two to six high in series at 0.55 to 0.75 of VDD. Three in series at 0.62 VDD held the reach above code 16 between 29 and 60 mV over every crossing, with steps of 2.1 to 4.6 mV about code 16.
   4. That bias from a rhigh divider in the cell with a 50 fF gate on VBT. The units' gate charge kicked VBT down at each evaluation and the reach fell to 2.5 to 5 mV; 1 pF on VBT kept four fifths of the ideal source's, and 5 pF 94%.
   5. 3 µm input transmission gates as well. Ten copies of one seed gave an untrimmed sigma of 5.5 against 10.4 mV at ss, 1.14 V, 0 °C (scratch decks), but ten samples of rx_bit's two samplers gave 8.7 to 10.2 mV at typ, slow, fast and that crossing, so the gates do not narrow the spread as that seed showed. The samplers' offset after trim came out at −9.2 to +7.2, −7.0 to +6.3 and −12.8 to +8.3 mV at typ, slow and fast (clean CI run). They add 11 fF to each sampler's input (32 fF against the plan's 25 fF, plan-input-load), and in the same run the detector's phase at pd_core's pins at fast moved from −8.2 to −10.6 ps with the same trained phase-trim code, past its ±10 ps row, which is open at typ and slow.
   6. The detector comparator's quarter leg as six devices in series, for half the half leg's current. In DC it carries that, but its inner nodes discharged too slowly for the evaluation, and its step was 0.09 to 0.19 mV against 2.1 to 2.5 mV for the half leg (char_sampler, typ and fast). With four in series it is 0.47 to 1.41 mV.
   7. The stacked units with the 1.5 µm gates kept, to give the detector's phase at fast back. bench trim_reach still met its row (+15.8 mV, sigma 10.4 mV), but the offset after trim widened to −12.4 to +8.8, −13.1 to +11.5 and −14.1 to +7.4 mV at typ, slow and fast, and char_strobe found no operating point at typ under KLU or Sparse, so the characterisation stopped. The stacked units' floating inner nodes make that operating point hard, and the 3 µm version found it under Sparse in the clean CI run; the switch at the top of each stack found it under KLU, but its trim then fell with code at fast.
   8. 2 µm input transmission gates, for less load on DQ0. char_strobe finds its operating point at every corner, and one corner each (``signoff sim signoff/rdphy.toml BENCH --corner C``, schematic, pd_core extracted) gave: the offset after trim −11.1 to +8.1, −10.8 to +8.9 and −11.7 to +7.1 mV at typ, slow and fast; trim_reach at ss, 1.14 V, 0 °C a cover margin of +23.2 mV (reach 70 and 54 mV, sigma 7.7 mV of 30 copies of one seed) with no range end; and the detector's phase at fast −9.6 ps (mean −8.6 ps within 0.98 ps), inside its row again, with the same trained codes. At typ and slow, where that row is open, it reads −18.3 and −26.5 ps against −19.6 and −22.4 ps with 3 µm gates, so the slow figure is 4.1 ps worse.

   The fix: each unit is three 0.15 × 0.13 µm devices in series with their gates on VBT, which 34 and 66 µm of rhigh set to 0.66 VDD (3.7 µA at typ) with an 8 × 8 µm gate for decoupling; the quarter leg's unit is four in series; the input's transmission gates are 2 µm. The sampler keeps its pins. In the last clean CI run bench trim_reach at ss, 1.14 V, 0 °C reads a reach of 70.0 and 54.0 mV either side of code 16 in rx_bit against offsets of mean −0.47 mV and sigma 7.71 mV (upper 9.87 mV, 30 copies of one seed), a cover margin of +23.2 mV, and no search ends at a range end; with 3 µm gates it read +26.4 mV on a sigma of 5.51 mV. The divider and the gate add 64 µm² of gate and 3.7 µA to each of the seventeen comparators.

Training at slow finds no centre below the latency limit
   With LIMIT written from ctr_code_limit (37 at slow), training on the slow parameter file ends in NO_WINDOW (``python3 -m tb.train --params tests/cases/blocks_slow.json``, model). The sweep finds DQ0's window from code 11 to 71 and the next window from code 74, so one UI is 63 codes and DQ0's centre is at 41. The window below it would be centred at -22. Training accepts a centre from MIN_CENTRE (24) up to the limit less the range guard (29, exclusive), so the only centre lies 13 codes above the highest code that training accepts (28). The whole range below the limit is 368 ps, about 0.6 UI, because the strobe's latency is already 4,315 ps (6.9 UI) at code 0. At code 41 the latency is 4,723 ps (7.56 UI), just past the 7.5 UI that the limit is drawn at, and bit 0 is still taken by sample 1 there. On a copy of the logic that ignores LIMIT, training at slow ends at code 41 with error-free words. The logic was not changed. The limit was moved to 8 UI instead (see Strobe latency limit), which puts it at 68 at slow, and training there now ends DONE at code 41, with case a passing at every parameter set.

   After a failed training the centring code is left at the sweep's last code (78 at slow), above the limit, and the sweep itself runs through codes above the limit. Reads with such a code can lose bit 0.

Trim reach sweep stopped at ff, 1.26 V, 0 °C
   ``make trim-crossings`` on the sampler with 2 µm input gates gave a cover margin at eleven of the twelve crossings (least +20.0 mV at ss, 1.14 V, 105 °C, no range end), but at ff, 1.26 V, 0 °C the reach run's fifth bisection transient stopped at 0.39 ns with its time step too small on VREF, and the bench failed, as it must. The cause is numerical: the same deck with that transient run again at a 10 ps largest step went through. The bench now runs a transient that stops short once more at a 10 ps largest step, prints the count as retried_transients, and fails where a retried one stops again or any other failure shows. At that crossing it then read a cover margin of +43.3 mV (reach 181.5 and 62.5 mV, sigma 5.97 mV) with one transient retried and no range end; at ss, 1.14 V, 0 °C it retried none and its figures did not change. The other ten crossings were run with the bench before the retry, where no transient stopped.

TOP with LIMIT at its reset value
   The datasheet asked for LIMIT to be written with the corner's ctr_code_limit, which a user of one chip cannot know: 68, the slow figure, ends training at fast in NO_WINDOW (DQ0's centre near code 100), and with the reset value 255 the logic's own TOP was 196 at slow (logic bench case k_reset_limit_slow, model), where the strobe latency passes the 8 UI preamble at code 68. TOP was the centre plus a UI for each dropped sample plus a quarter UI, which lets bit 0 reach sample 0, the first edge after idle; at slow the sweep also measures UI_CODES over two UI (125 codes), because the window in which sample 0 takes bit 0 fails. TOP is now the centre plus a UI for each dropped sample but one, plus UI_CODES/8: 228, 55 and 255 at typ, slow and fast, a latency of 7.64, 7.78 and 5.84 UI in the model, and training ends DONE at every corner with LIMIT left at 255 (cases k_reset_limit_typ, _slow and _fast). The trained codes are those of LIMIT written per corner.

Baseline of the pending-step case
   With the regenerated typical parameter file, case d counted two steps and no net move. The trained code dithers by one step in every long gap, and the close word of the last read decides only after its gate shuts, so the case read its baseline code before that read's step was taken. The case now waits for the last close word before it reads the baseline.

Training entry point ran a second case
   cocotb's testcase filter matches any test whose name ends in the given name, so ``python3 -m tb.train`` also ran g_reset_retrain, which failed at once without the bench's parameter folder. The runner now passes an exact filter of whole names.

Logic size
   The first logic mapped to 16,278 cells of the kit's typical library (Yosys synth, flattened, abc on sg13g2_stdcell_typ_1p20V_25C), against the plan's 5,000. The offset search counted and evaluated all 16 samplers in parallel, the read FIFO was read two groups a cycle through two eight-way multiplexers, and every FIFO bit was a flop with an enable multiplexer and its own clock inverter. The search now runs one lane's two samplers at a time, and the FIFO holds four pairs of groups in latches that shut on the RCLK capture edge, which gave 9,769 cells. The gate rules for 48 UI gaps added 53 cells, and a one-bit flag in place of the word former's pair counter took 63 off, for 9,759 cells now. Loading the word register on every cycle would save about 200 more, but it leaves the word output unknown after reset, so it was not kept.

   The same synthesis with the hierarchy kept (read_slang --keep-hierarchy) gives each block's own cells as follows.

   .. list-table::
      :header-rows: 1

      * - Block
        - Cells
        - Main consumers
      * - rdphy_ctrl
        - 2,008
        - read FIFO, 585 latches (four entries of two 64-bit groups, a flag and a decision, and the odd group), code outputs copied from the shadows, burst descriptors
      * - rdphy_deskew
        - 1,864
        - window edges of the eight lanes (128 flops), the deskew arithmetic with its multiplier by RATIO
      * - rdphy_word
        - 1,506
        - 128-bit word register, the bit-slip shifter of each lane, 64-bit held group
      * - rdphy_offset (samplers)
        - 1,086
        - 80 trim code bits, decision counters
      * - rdphy_seq
        - 986
        - step time-out, word counter, sweep bookkeeping
      * - rdphy_prbs (eight)
        - 560
        - one checker a lane, each with its own history
      * - rdphy_regs
        - 556
        - configuration and time-out registers, read multiplexer
      * - rdphy_centre
        - 468
        - filter count, code and range guard
      * - rdphy_offset (detector)
        - 324
        - one trim code and its counters

   Most of the size is storage that the rules ask for: the eight-group FIFO, the shadow and output codes, the word register and the eight checkers that the sweep reads together on every word. Reaching 5,000 cells would take sharing the checkers across lanes (a sweep eight times longer), a FIFO of fewer than eight groups or no shadow registers, so the plan's figure stays open.

   The count is now made by ``rtl/count_cells.tcl`` (``make cells``, with ``BY_BLOCK=1`` for each block's own cells), the same synthesis as above with the flops and latches mapped before abc. Yosys read_slang defines SYNTHESIS, under which a clock gate (rdphy_clock_gate) is the kit's sg13g2_lgcp_1 and a four-way multiplexer (rdphy_mux4) is a row of sg13g2_mux4_1. Icarus and Verilator see their behavioural models. The script counts 9,804 cells for the logic described above. abc's result moves by up to about 50 cells with changes that do not touch the logic it maps, so a step of that size proves nothing. The logic bench and the reset test passed after every step below that changed the simulated logic, with 0 failures in 11 cases and 0 unknown bits.

   .. list-table::
      :header-rows: 1

      * - Step
        - Cells after it
      * - the logic above
        - 9,804
      * - word taken from the FIFO's latches in the cycle that pops its pair, so the 128-bit word register goes, the older group of a pair written straight into its entry instead of a latch of its own, and the latches reset
        - 9,442
      * - one clock gate for the code outputs and one for the held group, in place of an enable multiplexer a bit
        - 8,735
      * - deskew worked out one step a cycle on a single 13-bit adder (the multiplication by RATIO as repeated addition), window edges behind a clock gate each
        - 8,071
      * - one offset engine that trims the 17 comparators one after another, the detector's comparator last
        - 7,324
      * - configuration registers, descriptors and checker histories behind clock gates, time-outs counted down, the top code summed one term a cycle, the error count's saturation from its carry
        - 6,822
      * - the kit's clock gate cell under synthesis
        - 6,668
      * - FIFO read and bit slip on the kit's four-way multiplexer cells, because abc had merged the two into a network of about twice the cells
        - 6,116
      * - centring step and one-UI move on one adder over two cycles, the sweep result and the load code without registers of their own, the register read by group and page
        - 5,923
      * - eight offset decisions a pop (both groups) and five reads an opening while a sampler is trimmed, to win back training time
        - 6,041
      * - descriptor, trim code, lane register and offset decision reads on four-way cells, one decoder for the trim code gates
        - 5,778

   With the hierarchy kept, the blocks hold the cells below (5,901 in all, against 5,778 flattened). Each block's count includes its own clock gates and four-way cells.

   .. list-table::
      :header-rows: 1

      * - Block
        - Cells
        - Main consumers
      * - rdphy_ctrl
        - 1,687
        - read FIFO (520 latches and 130 four-way cells), code outputs (138 gated flops), burst descriptors, gate timing
      * - rdphy_deskew
        - 1,084
        - window edges (128 gated flops), the compute sequence and its adder, the phase-trim search
      * - rdphy_seq
        - 758
        - training words, step time-out, alignment against the pattern's head, sweep bookkeeping
      * - rdphy_offset
        - 682
        - 85 trim code bits, decision counts and the neighbour test
      * - rdphy_word
        - 436
        - bit slip (288 four-way cells), held group
      * - rdphy_regs
        - 426
        - configuration and time-out registers, read multiplexer
      * - rdphy_centre
        - 420
        - filter count, code, step and move arithmetic
      * - rdphy_prbs (eight)
        - 408
        - one checker a lane

   Every rule of the logic still holds. The FIFO holds eight groups (four entries of a pair), its pointers are Gray coded and pass two flops into clk, the codes reach the outputs only through the copy while the gate is shut, and the filter stays held until a gate opening after the copy. Words and word_valid now come in the cycle that pops their pair, one clk earlier than before. Training takes 9,579, 6,674 and 9,603 words at typ, slow and fast (7,646 at typ before), because the samplers are trimmed one at a time, and TIMEOUT_OFFSET resets to 8,192 words. The offset step alone takes between 3,584 and 4,096 words at each corner (found by training with those two time-outs). Trained with ``python3 -m tb.train`` on the committed parameter files, DQ0's codes (centring, deskew, phase trim, even, odd and detector trims) are 48, 16, 25, 16, 16, 16 at typ and 99, 16, 22, 16, 16, 16 at fast as before, and 41, 16, 29, 16, 16, 15 at slow, where the even sampler took 15 before. At slow that sampler's model offset is +1.9 mV at code 16 and −1.7 mV at code 15, against 0.86 mV rms of noise, so the search's decisions, now drawn in another order, settle on either code. The rest of the size is storage that the rules ask for (FIFO, shadow and output codes, window edges, trim codes) and the eight checkers, so the plan's 5,000 cells are still not reached. The attempts not kept are listed below.

   The logic's OpenROAD flow script was run once on this logic in a scratch copy, with 2 threads and without its two constraints on the odd-group latch, which no longer exists. The kit's clock gate cells pass synthesis and the clock tree, and the design routed with 0 violations and 9,159 cells. The slack at slow was −0.109 ns for setup and −0.154 ns for hold, both on paths from group_q into the FIFO's latches, whose enables pass the entry decode and the clock tree, and at fast 0.000 ns and +0.084 ns. The run took 3,706 CPU s.

Lane operating point with trained codes
   With the trained codes, KLU found no operating point for the lane at the fast corner (centring 101, phase trim 21) and later at the slow corner (centring 41, phase trim 29, trims 15): dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the singular nodes reported first lie in pd_core's latches on the static detector clock. Small changes moved the failure between corners. At fast, the seven whole deskew cells of the first lane converged in 1,404 iterations where the input stages with their drivers' drains on a node of their own did not, the drains on their rails converged only with a 1 nA current tolerance (3,285 iterations), and at the default 1 pA they failed. Under Sparse 1.3 the same decks converged by source stepping (96 CPU seconds at fast, 110 at slow). Handed to KLU as nodesets, the Sparse solution still failed at slow. Where KLU fails, the bench now solves the operating point under Sparse and starts the KLU transient from it (uic, with an initial condition on every node inside a subcircuit), and counts the CPU time of all three runs (op_fallback = 1). Top-level nodes (pads, channel, sources) cannot take an initial condition under KLU and settle in the first 1.5 ns, while the gate is still shut or just opened on a parked strobe. This works around the failure and does not mend it. As in the note on slow and cold above, latches without a defined DC state are the likely cause.

Lane transient op without an end at slow
   With the model's comparators deciding in the transistors' sense, training at slow found centring code 41 and phase trim 24, and KLU's Newton, gmin and source stepping found no operating point for that lane. ngspice then went on to its transient from zero, which inside the lane's ``tran`` ran for over 60 minutes without ending, so the clean CI run lost every lane row at slow. The same deck cut to ``op`` gave up in its own transient from zero after 42 s. The bench now probes KLU's operating point with the deck cut to ``op`` (probe.sp), and where the probe needs the transient from zero or fails, it takes the Sparse operating point and starts the KLU transient from it, as above. The probe's CPU time counts in the lane's.

Behavioural drivers extrapolated past their last point
   The first lane run with behavioural drivers ended with DQ at −8.8 V at the receiver from 126 ns on, through the last bits and the postamble of the second pair, because pwl() continues its last segment beyond its last point. It still read 0 errors, because that segment fell toward a zero. Each driver waveform now ends on a hold point past the stop time, and a test reads it back from the deck.

Detector balance against the model (open)
   With the trained codes, the lane's detector judged every counted word late at typical (8 of 8), where the model predicts 4 early and 4 late for the same words (run ``signoff sim signoff/rdphy.toml lane --corner typ``, schematic). At pd_core's pins the detector clock sits 58.5 ps after the centre of its data eye on even edges and 9.1 ps after it on odd edges, 24.3 ps late of the characterised zero (9.5 ps) on average. The model puts the same edges at +17.9 ps and −7.1 ps, 4.1 ps early of the zero. The detector clock in the lane is so about 28 ps later than the model's, and its even and odd edges lie 49 ps apart against the 25 ps duty error that the model carries from the sampler clock. At fast the lane again judged 8 of 8 words late where the model predicts 8 early, with the lane's detector clock at +11.2 ps and −9.8 ps (16.3 ps late of a zero of −15.6 ps) against the model's −10.5 ps and −32.9 ps, about 22 ps later than the model's. At slow the lane judged 5 words late and 3 early, the model 2 late and 6 early, and 5 of 8 agree. There the lane's detector clock sits at +106.2 ps and +69.1 ps (33.0 ps late of a zero of 54.7 ps) against the model's +52.6 ps and +38.2 ps, about 42 ps later. The phase-trim deskew cell adds its own duty error, which the parameter file does not hold, and the 20 ps time step delays the lane's strobe path by about 20 ps (note on solver settings). The samplers took every bit at typical with 291.5 ps of margin, but a centring loop closed on this detector would move them about 28 ps (four centring codes) early of the point that the model trained.

Detector sources cascoded under their switches (open)
   Cascoded unit sources with wide-swing cascode gates (an rppd drop of about 0.2 V above a cascode-sized diode) held the up and down currents within 0.85% over VINT ± 160 mV at typical, slow, fast, ss at 0 °C and ff at 105 °C in a DC sweep of a scratch deck with the switches held on. In the transient of pd_match the same core missed by 15% at typical. Each tail jumps between the dump level and VINT, and the cascodes' gate-drain capacitance kicked their shared gate by 30 mV, which took the unit sources near their linear region for most of a pulse. A 20 µm by 20 µm decoupling capacitor on each cascode gate left the tails' own settling, and the p4 plateau still read 6 to 8% high at typical. Neither netlist was kept.

Detector switches under the cascodes (open)
   With the steering switches between the unit source and two cascodes, one to VINT and one to the dump rail, the tail stays put and the switches see a full gate drive. The cascode that is switched off has no current, so its source drifts to VINT and has to be recharged through about 1 pF of its own gate capacitance at the next pulse. In pd_match the pulses then rose over more than 1 ns. Not kept.

Detector switch overlap (open)
   The PMOS switches steer from a tail near VINT, so with complementary full-swing gates both switches of a pair are off through most of each transition, and the tail overshoots by up to 0.14 V. Driving the VINT switch on the early edge and off on a copy two gates later, and the dump switch the other way round, brought the plateaus within about 2.5% at typical in pd_match, but while both switches conduct the current divides between VINT and the dump rail according to VINT, so char_pd read a gain of 0.24 mV/ps and a zero of −222 ps at typical. Not kept.

Detector XOR pin order (open)
   With the inputs of the p1b and p3 XORs swapped, so that paired pulses take opposite pins, char_pd read rising and falling zeros of +38.5 and −23.1 ps at typical, +77.2 and +17.4 ps at slow and −1.2 and −44.1 ps at fast, against +35.2 and −27.0, +82.4 and +12.1, and −8.5 and −24.7 ps unchanged. The spread does not follow the pin order, so it comes mainly from elsewhere, most likely the slow edges of the steering chain on pulses of about 312 ps. Not kept.

Detector bias set by a replica and an error amplifier (open)
   A replica branch (one unit source and one unit sink in series through replicas of their switches, held on) was tied to VREFPD through a 20 µm rppd, and a five-transistor amplifier compared it with VREFPD and drove bias_p, so the unit sources equal the unit sinks at VREFPD. In scratch decks at typical (pd_match and the detector deck of the characterisation, schematic), with today's unit sizes the mismatch at VREFPD fell from +5.0% to −1.3%, but the worst over the swing stayed at +6.9% (−5.5% at VREFPD + 150 mV), and the zero moved from +9.5 ps to +80.6 ps (rising +99.8 ps, falling +42.2 ps, gain 0.36 mV/ps). Longer units in strong inversion (sinks 8 µm by 8 µm, sources 24 µm by 2 µm) read −4.0% at VREFPD and +4.8 to −9.5% over the swing, and a dump node held at VREFPD by a follower with an extra sink unit read −1.5% at VREFPD and +5.9 to −6.2% over the swing. In each of these the comparator of the detector deck decided one way for every phase, so the zero was more than 50 ps off. A DC sweep of the same units (diode reference, ten-unit mirror, switch held on) moves by only 1.2 to 3.9% over VINT ± 160 mV at the three corners, so the error is in the steered transients, not in the DC match. The static match alone does not set the zero, and none of these netlists was kept.

Detector pulse widths from the kit's cells (open)
   The zero is set less by the current ratio than by the widths of the steering pulses. In pd_match at typical (schematic, VINT held at VREFPD − 150 mV, VREFPD and VREFPD + 150 mV, one rising and one falling data edge at each), the data-to-clock interval at pd_core's pins was 296 ps for the rising edges and 288 ps for the falling ones. The p1 XOR outputs were 243 to 246 ps (p1a) and 279 to 282 ps (p1b) wide after a rising edge, and 334 ps and 362 ps after a falling one. p2, p3 and p4, each ideally 625 ps, were 590, 572 and 588 ps after a rising edge and 587, 699 and 579 ps after a falling one. The pulses at the switch gates were 20 to 40 ps narrower again. p1a takes D through two inverters and a multiplexer select, while q1 takes CLKB through one inverter and a select, and every latch and multiplexer of the chain has a delay that depends on the data's direction and on which clock phase moves it. Summed with their weights, up pulses lose about 129 ps of width and down pulses about 124 ps after a rising edge, so the ratio error of +5% and the width errors nearly cancel at typical (zero +9.5 ps) but not at slow, where the gates are slower (zero +54.7 ps). With the bias trimmed by a replica loop (an amplifier on a trim transistor beside the diode that sets bias_p, so bias_p keeps its low impedance), the steered mismatch at VREFPD fell to +0.8% at typical, and the zero moved to +42.7 ps at typical (rising +63.1, falling +7.0 ps) and +16.1 ps at fast, and beyond ±50 ps at slow, where the detector deck's comparator decided one way at every phase. A current match alone therefore makes the slow zero worse. The next design has to make each pulse's width independent of the data's direction and the clock phase (steering logic with equal rise and fall paths, p1 started and ended through identical gates), before the current ratio is trimmed.

Detector admit chain a word slot late at slow
   The admit latches took their input from enable_late, which follows EN through the same NAND, multiplexer and XOR as the data through the p1 replica, so that p1's steering is gated in step with its pulse. At slow (schematic, scratch copies of the detector deck) enable_late rose 1.14 UI after RST fell at the pin, 43 ps before the latch that samples boundary 0 closed, and with the real timer's edges it comes after that latch has closed. The admit flags then ran a UI late, so a transition at boundary 0 got its p1 but not p2 to p4, and one at boundary 11 got p2 to p4 without p1. With the transition at boundary 0 the four test words held +60.9, +167.1, +22.2 and +107.0 mV at the compare, against −31, +5, −94 and −56 mV with the transition at boundary 1. The admit latches now take EN after a NAND and an inverter (enable_fast), as the data latches take D, and p1 keeps enable_late. With pd_timer's EN edges about 0.3 UI after their clock edges at slow and 0.16 UI at fast, both ends of the admitted window then lie at least 0.2 UI from the latch edges. The RST input of the enable NAND is tied off, because pd_timer keeps EN low whenever RST is high, and it only delayed enable_late. With the fix the same boundary-0 words held −37.9, −2.5, −84.8 and −49.2 mV, and words at boundary 1 and 3 are unchanged.

Detector deck phases that missed the zero
   The detector deck of the characterisation read its words at ±50 ps. With the zero at +54.7 ps at slow every word decided early, so the comparator's decision delay could be read only from the first decision after power-up, and a change of the initial state (or the extracted netlist) stopped the bench with "the comparator never changed its decision". The words are now read at ±100 ps, which straddles the zero at every corner and keeps p1 between 212 and 412 ps.

Lock bench with behavioural sources
   The first lock bench drove its data and clocks from behavioural pwl() sources, which set no breakpoints. With a 50 ps maximum step the sampling edges at pd_core's pins scattered by up to ±13 ps about their mean, where pulse sources leave a standard deviation of 2 ps. The clocks are now pulse sources and the data pwl voltage sources, one for each run, selected by a behavioural sum.

Trim that moved with the density
   The lock run's data source set its breakpoints in the trim run too, so the trim run's time steps differed with density. At slow the search ended at code 17 (residual −2.62 mV) at densities 0.05, 0.1 and 0.35 and at code 18 (−0.38 mV) at 0.2 and 0.5, and the trim run cost 287 to 449 CPU s. The lock data now start after a delay past the trim run's end, which the lock run sets to zero.

Trim on two words a code
   With every code evaluated on two words, the search at slow kept code 17, because code 18 gave one late decision in two during the successive approximation and none in two as the neighbour, while code 17 gave two in two. That left −2.62 mV against the row's 2 mV, where code 18 leaves −0.38 mV (the pd_lock runs above). At fast, code 16 split its first two decisions, the tie dropped bit 4, and the search ended at code 15 with every decision late down to an offset of −5.25 mV, so the residual lay outside the bisection's ±6 mV span and pd_trim failed. Decisions near balance follow the comparator's earlier decisions, and two words cannot tell which of two codes balances better, where the logic counts 64 decisions a step. The centre and its neighbour are now counted over six words each, which adds 8 words (about 120 CPU s at slow) to the trim run.

Late phases and boundary 0 (open)
   In a five-word run at slow and density 0.5, made while the bench was built, a word whose admitted transitions lay 106 to 116 ps late decided early. At slow EN rises about 200 ps and RST falls about 250 ps after the CLKB rise of edge 15 at pd_core's pins, while boundary 0's transition comes 312 ps less the phase after that rise. With the clock more than about 60 ps late, boundary 0's p1 therefore starts before pd_core is enabled, which points to that early decision. The bench's phase levels stay within ±72 ps, and pd_timer's release of EN and RST stays as it is until the lock on the matched core shows whether it matters near the lock.

Trim at fast (open)
   At fast the first word after the gate opened decided early at code 16 and the second late, so the tie dropped bit 4, and every later word decided late at codes 8 to 16, six of six at code 16 as the neighbour. The search ended at code 15 with the comparator still deciding late at a bench offset of −5.25 mV, and pd_trim fails (``signoff sim signoff/rdphy.toml pd_trim --corner fast``, schematic). At typical and slow the first word agreed with the second. Why the first word after the gate opens decides early at fast is not known yet. It matters to the logic too, which opens the gate for every code.

Detector sources drawn with wide fingers
   The first layout drew pd_core's tail sources with 16 µm fingers (NMOS) and 15 µm fingers (PMOS) where the schematic has 8 µm and 6 µm. LVS matched, because it compares the summed width, but the kit's model gives a wide finger more current: at ss and 105 °C, from the same gate bias and drain voltage, ten 8 µm by 2 µm fingers carry 211.8 µA and five 16 µm fingers 246.8 µA. pd_match on the extracted netlist read the p2 and p3 plateaus 17% above the schematic's. Every transistor is now drawn with its schematic finger width, and the plateaus agree within 2% at slow.

Clock spine coupling
   With the latch gate nets on adjacent tracks, each carried 57 to 61 fF in the first extraction, 23 fF of it between latch_gate_a and latch_gate_b, which switch in opposite directions, and 18 fF between latch_gate_a and enable_late. Each spine net now has an empty track on either side, on the side of the channel next to its latches, which brings it to 25 to 29 fF.

Detector admit timing with its wiring
   With the admit latches on enable_late, the extracted wiring (reset_n 16 fF, which then gated EN at x40, enable_late 10 fF, and the kit cells' own wiring, which their schematic models leave out) made enable_late reach the admit latches 114 ps after latch_gate_a closed at slow, where the schematic met it by 28 ps (model bench, scratch copy of the lane configuration that also supplies sg13g2_inv_2). The admit chain then ran half a period late and p2 to p4 started about 200 ps later. Placing x40 to x42 under the admit latches, moving the reset switch to one side of the integrator and giving both nets an empty track on either side cut enable_late from 35 to 10 fF and reset_n from 36 to 16 fF, which was not enough. The admit chain now takes enable_fast (see Detector admit chain a word slot late at slow), and the extracted core admits the same words as the schematic.

Detector deck at slow with pd_core extracted
   The model bench at slow still stopped with ``the comparator never changed its decision`` on the extracted core. Its words nominally at +100 ps sit at +59.3 and +43.6 ps at pd_core's pins, because the extracted input wiring (D 20 fF) slows the deck's data edge, and with the zero at +54.9 ps both read within 7 mV of the pedestal, so the trimmed comparator takes every word the same way. The gain and zero in the table above are computed from the deck's own word readings by the characterisation's formula. The deck now reads its phases at the pins and places its counted words about the zero there, and its last two words at ±250 ps change the decision at every corner (Detector zero).

Centring loop wandering with the detector's spread (open)
   Once the model placed the detector's clock edges and data senses apart, as the lane shows them, logic case i_gaps moved the centring code by 3 where it allows 2 (Detector zero, Logic bench). The cause is the detector's spread between clock edges and data senses (design review L26), and the fix is in the phase trim's duty error and the data amplifier's skew.

Detector decks that borrow a kit cell (open)
   The model's detector deck (benches/char_pd.sp) instantiates sg13g2_inv_2, which the lane configuration defines only through pd_core's schematic. With pd_core extracted the deck stops with ``unknown subckt ... sg13g2_inv_2``. A deck of a command bench must bring the kit cells that it uses.

Trim at fast, centre kept on a tie
   With pd_core extracted the search at fast no longer split its first step. In ``signoff sim signoff/rdphy.toml pd_trim --corner fast`` with the search of two words a bit and six for the centre and its neighbour, code 16 decided early twice, codes 8, 12 and 14 late, code 15 early, and the search ended at 14. The centre (14) then decided late six times and its neighbour (15) early six times. Both counts were one-sided, so the neighbour did not balance strictly better, the centre was kept and the residual was −4.88 mV (571 CPU s). A scratch copy of the same deck held code 15 and bisected its balance to between 0 and +0.25 mV, and code 16 still decided early at +3 mV. The trim step at fast is 5.6 mV (parameter file), so code 14 and code 15 lie on either side of balance, 4.9 mV and less than 0.3 mV away. The cause is the noiseless transient, in which a count over words at one code carries no distance to balance once both codes are one-sided. The search now bisects the centre's balance and tests the neighbour at the centre's distance (see Trim run), and at fast it ends at code 15 with a residual of +0.5 mV (between 0 and +1 mV, 300 CPU s). With the same search typical ends at code 16 and slow at code 18, both at +0.5 mV.

Compare input after the gate opens (open)
   RST is held through word 0, so the first compare after the gate opens follows a long reset, while every later one follows a RST of 400 to 500 ps that starts 180 to 320 ps after the compare, when the comparator has kicked VINT down by 20 to 37 mV. At release VINT then sits 4.6 to 6.4 mV below VREFPD at slow, 3.7 to 3.9 mV above it at typical and 8.6 to 8.8 mV above it at fast, against +1.9, +5.0 and +9.0 mV after word 0. VINT − VREFPD just before the compare was read from the pd_trim runs above and from scratch decks with the code held. At fast it stays within 0.4 mV of word 1's figure (−2.3 mV) in every later word. At typical word 1 read 2.62 mV at code 16 and word 6 read 1.78 mV at the same code, so code 16 decided late in word 1 and early in word 6, which did not change the result. At slow it rose from 3.2 mV in word 1 to 6.7 mV by word 12 of the trim, with the codes changing, and was still rising by about 0.3 mV a word. VREFPD rises by 0.9 to 1.9 mV at the first compare and then falls back by 0.05 to 0.2 mV a word, which moves the compare input by less than 0.2 mV, because VINT is reset to it every word. Word 1 so sees about 1 mV more or less than the words after it, and at slow the comparator's balance keeps creeping for more than ten words. The logic uses word 1 after every gate opening, where this is worth about 2 ps of lock with one transition. A longer RST, or a comparator input that takes less kick-back, would remove it. Neither was tried, and pd_timer and pd_core are unchanged.

Lock bench with smooth clocks
   Behavioural clock sources of tanh(11 sin(πt/UI)), which have continuous derivatives and set no breakpoints, were tried on a four-word scratch deck at slow (the trim's circuit, EN held low, the same data in each run). They cut the timepoints from 1,617 to 1,146 and the CPU time from 77 s to 60 s, but the clock edges at pd_core's pins scattered over 14 to 21 ps (standard deviation 4 to 5 ps) against 0.3 to 0.4 ps with the pulse sources, and their mean moved 9 ps. Not kept.

Lock bench solver settings
   On the same scratch deck a 100 ps maximum step took 1,485 timepoints and 7,805 iterations against 1,617 and 7,560, moved VINT − VREFPD at the compare by up to 0.42 mV and scattered the clock edges over 1.5 ps. abstol of 1 nA took 7,502 iterations with the same waveforms. CPU time moves by about 10% between runs with the load on the machine, so the iteration counts are the measure, and neither setting was kept. A word costs about 1,750 iterations at slow, nearly all of them in the device models.

Detector response by sense, clock parity and spacing (open)
   In the pd_lock runs at slow a word's reading is not a linear function of its transitions' phases. At density 0.05 lone rising transitions on CLK edges read −102 and −154 mV at +18.5 and −1.1 ps (the second after a word at −82 mV), and on CLKB edges −67 and +9 mV at −17.6 and +34.3 ps, while lone falling transitions on CLK edges read +5, +12 and +29 mV at +4.9, +13.6 and −22.6 ps. A scratch fit of the same ten words with one constant for each sense and clock parity, a common slope and the carry left 6.1 mV rms (three spare words) and placed the four zeros at +112.5 ps (rising, CLK), +39.5 ps (rising, CLKB), −36.7 ps (falling, CLK) and −7.3 ps (falling, CLKB). The coarse words, whose four transitions lie 2 to 3 UI apart, gave a mixed zero of −1.6 ps, yet at densities 0.1 and 0.2 every lock word within ±37 ps of it read −4 to −157 mV and decided early. A lone sequence takes VINT to about 200 mV below VREFPD in p3, where the up/down mismatch is +26% (design review L17), so the charge that a transition leaves depends on how far the integrator swings and therefore on the spacing of the transitions, and the pulse widths depend on the data's direction (pd-rise-fall) and, as these runs show, on the clock parity. The fit's terms cannot describe this, so its residual is 13 to 120 mV, at 0.2 and 0.35 the rising words' slope comes out negative, and every density fails. pd_core is unchanged. The fix is the matched core of design review L1, L17 and L18, and the lane's spread row of L26 is the place where the parity split is judged.

Pedestal from word to word after the reset rebuild (open)
   In bench pd_trim on the extracted core with the rebuilt reset switch, VINT − VREFPD 60 ps before the compare of the held trim words (EN low, PRBS7 data) read −6.5, −5.7, +0.2, −5.7, −2.0, −0.5, −2.3, −5.8, +0.6, +0.4, −1.2, +0.9 and −0.3 mV in words 1 to 13 at typical, and −4.1 to +3.3 mV at fast, against −4.5 to −3.4 mV at slow and a spread of 0.84 mV in the four bisection words of the same bench on the earlier switch at slow. The bisection of the bench offset takes the reading as fixed, so at typical it found neither code's balance: with each word's own reading, code 14's decisions place its balance between −5.7 and −3.8 mV, and code 13's below −8.8 mV, one trim step lower, so the comparator itself decided consistently. The run stopped with code 13's balance beyond −4 mV, and at fast it kept code 16 at +2.25 mV (``signoff sim signoff/rdphy.toml pd_trim --corner C``, one corner a core). The spread is largest where the new inv_16 drivers open the switch fastest, about 720 ps after CMP rises, close to where the comparator's precharge kicks VINT once CMP falls, so the reset may now end before that kick has settled. This was not traced further. Rows pd_trim_residual and carry_pct stand open at typical and fast.

Lock words packed into the admit window
   The first lock words held all their transitions at boundaries 1 to 10, so at density 0.5 a word carried 8 to 10 transitions one UI apart inside the admit window, about twice the density that data of 0.5 hold there. In scratch runs at slow (the same circuit and trim) the words read up to +340 mV, the fit's residual was 121 mV at 0.5 and 18 mV at 0.2, and no lock lay inside the phases measured. The transitions are now spread evenly over all 16 boundaries, and those outside the admit window are placed but not counted. The runs above show that this did not rescue the fit at 0.2.

Static data in the trim words
   pd_trim at slow with the data held low through the trim words took 25,763 iterations and 5,680 timepoints against 29,701 and 6,343 with PRBS7 (13% fewer), with the same code 18, residual −1.25 mV and carry 50.7%. Code 18 decided late at zero offset in the successive approximation where it decided early with PRBS7, so the data on D reach the comparator near balance. The trim words keep PRBS7, because the logic trims the comparator in place during read bursts with data on D.

Carry word near the detector's zero
   The charge word must hold a large charge of one sign at every corner, and the detector's zero at the source moves with the corner. With its four transitions at −40 ps at the source it read −138.5 mV over the pedestal at slow (carry 50.7%) and +55.7 mV at fast (1.8%), but −2.9 mV at typical, and the run failed on its 20 mV minimum (``signoff sim signoff/rdphy.toml pd_trim --corner typ,slow,fast -j 3``, 659 CPU s at typ). At +60 ps it read +112.4 mV at typical (5.5%) and +144.3 mV at fast (1.6%), but +15.9 mV at slow, where the reading is far from linear in phase (see Detector response by sense, clock parity and spacing), and that run failed at slow. At −100 ps it read −191.4 mV at slow (42.8%) and −86.8 mV at typical (5.8%), but −0.5 mV at fast, where that run failed (``signoff sim signoff/rdphy.toml pd_trim --corner slow,typ,fast -j 1``, 808 CPU s at fast). From the three attempts the zero lies at about +50, −38 and −103 ps at the source at slow, typical and fast, and the charge word now sits at +150 ps, about 100 ps late of it at every corner. The carry at slow depends on the charge (42.8% of −191.4 mV, 50.7% of −138.5 mV), so the reset does not remove a fixed share of it.

Bit slip in three explicit stages
   Writing the word former's shift as three two-way stages (by four, by two and by one, then by eight) gave 9,078 cells against 8,735 for the indexed part-select. abc mapped the stages into more cells than the part-select, so it was not kept. The four-way cells took its place later.

Clock gates on small register banks
   Clock gates on the read data register, the step and move counters and four deskew results gave 6,664 cells against 6,668 without them. abc had already folded those enables into the logic that computes the values, so they were not kept.

Deskew window middles on the fly
   Keeping one register a lane, which holds the rising edge and is then halved with the falling code by a walker that takes one fallen lane a cycle, and counting the UI along the sweep, removed 80 flops and added more logic than that. The logic came to 6,108 cells against 5,945, and rdphy_deskew alone to 1,224 against 1,065, so it was not kept.

Deskew operands on four-way cells
   Routing the deskew adder's operands, or the selected lane's edges, through the kit's four-way cells gave 10 and 14 cells more than abc's own mapping. Neither was kept.

Offset engine with two samplers a pass
   An engine that trims a lane's even and odd samplers together, with the detector's comparator as a ninth pass, brought training at typ to 8,235 words and kept the 4,096-word offset time-out, but it cost 6,297 cells against 6,041 for one comparator at a time. It was not kept once the logic bench was fast again (next note).

Logic bench run time
   After the word became combinational, the logic bench took 127 CPU s against 72 s for the earlier logic on the same loaded machine. The checkers' PRBS test, the detector's transition count and the offset engine's distance were automatic functions called from continuous assignments. Written as plain vector expressions, with the logic otherwise unchanged, they brought one run of the bench with the two-sampler engine of the note above from 113 to 49 CPU s. The bench now takes 65 to 85 CPU s on the loaded machine.

Offset time-out with one comparator at a time
   With one comparator a pass and nine reads an opening, the offset step took between 4,352 and 4,608 words at typ and fast, past its 4,096-word time-out, so training ended in OFFSET_TIMEOUT. A sampler's step now takes eight decisions from each pop and five reads an opening, which brings the step to between 3,584 and 4,096 words, and TIMEOUT_OFFSET resets to 8,192 words to keep a margin.

Clock tree balanced through the FIFO's clock gates
   With its default latency balancing, the clock tree builder put 46 delay buffers (2.3 ns) on RCLK ahead of the FIFO's clock gates. The gates' enables come from registers on the inverted RCLK without that delay, so the gating hold checks failed by 2 ns and the latches' hold by up to 5.6 ns. Balancing is now off (``-no_insertion_delay`` in CTS_ARGS), and the gates and latches take the tree's own latency.

Hold repair stopped at latches that borrow
   A group that reaches a FIFO latch while it is open borrows time, and the timer reports that path's setup slack as zero however much borrow is left. The stock hold repair then adds no delay to a group input, and the flow left −0.68 ns of hold at the slow corner. The hold repair after the clock tree now runs with ``-allow_setup_violations``, and the final timing checks the borrow limit. It adds delay cells in steps of 0.3 to 0.7 ns at slow, so it can overshoot a window of 0.5 ns.

Group inputs at latches behind unequal clock gates (open)
   In the earlier logic each group bit fed the odd latch, which is gated once, and four FIFO entry latches, which are gated twice and shut about 0.7 ns later at slow. A group input's delay must meet both the hold of the late latches and the setup of the early one, and the routed design meets the hold but misses the odd latch's setup at slow by 72 ps (see Logic implementation). A FIFO whose latches all sit behind clock gates of one depth removes the spread.

Smaller core for the flow
   To shorten the detailed router's passes, the padded flow was run at 50% utilisation and a placement density of 0.68 (run C in Flow run time) against 40% and 0.60. The die shrank from 633 to 571 µm on a side, but global routing found 604 mm of wire against 564 mm, and the first 10% of the router's pass 0 took 58 s of wall time against 47 s in run B, both at NUM_CORES 2. The run was stopped there, and the utilisation stays at 40%.

Floorplan repair on unbuffered nets
   The floorplan's setup repair ran for many minutes on a scratch copy of a smaller logic, whose reset and group nets were still unbuffered and failed by 5 ns before placement. The flow now only removes the synthesis buffers there (REMOVE_ABC_BUFFERS = 1), and placement buffers those nets.
