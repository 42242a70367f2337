Design review
=============

The plan was read before design by reviewers who had no part in it, with the requirements and the plan alone. Each finding below is a case that they worked by hand and showed to fail. The plan was fixed for each, and no limit was eased. A second reading of the plan added cases S1 to S6, and a review of the first lane added L1 to L10. L11 to L13 were found when pd_core was drawn and extracted, and L14 when the datasheet's training section was written from the logic. The last column names the test or run that covers each case, and says plainly where that part is not built yet.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast corner, 7-bit centring delay of 700 ps. One UI is 113 codes, so a move from the lower guard lands inside the upper one and the code ping-pongs, slipping a bit each time. Two DQ0 windows fit in the sweep for few phase alignments.
     - serious
     - ctr_delay has 8 bits (range at least 1.45 ns at fast). One UI is measured between like edges of adjacent windows, and a move goes only to a code at least 8 steps clear of the other end.
     - Rows centre_range and centre_step in the delays bench. Logic bench case c drifts the strobe delay through a range end while tracking and checks one move, one slip and error-free words after relock.
   * - R2
     - Slow corner, tracking dithers between centring codes 63 and 64 while an edge is inside the line. Two pulses merge and the divider loses two bits for the rest of the burst.
     - serious
     - Reads are bursts, and every code changes only while the gate is shut. The logic copies shadow registers out between bursts.
     - Logic bench case e asserts through every case that no code output moves while gate_en is high. The lane bench closes and reopens the gate between its two seamless pairs, with codes static.
   * - R3
     - The gate opened in 10 ns clk steps against a preamble of a few UI, and the idle strobe floated, so the gate could open on noise or after the first bits.
     - serious
     - dqs_park pulls the idle strobe to a static low, dqs_gate is a latch clock gate that is transparent while the strobe is low, and the divider is held in reset while the gate is shut.
     - The dqs_gate bench moves EN across a whole strobe period and counts runt pulses. The lane bench opens the gate in the idle gap. Logic bench cases b and i run four clk-to-strobe phases and check that the framing stays constant.
   * - R4
     - A BL16 read with a 1.5 tCK postamble. The last group needs strobe edges that never come, and the last CMP and RST never fire.
     - serious
     - The deserialiser's outputs hold after the strobe stops, and a burst's strobe carries a whole number of groups of edges (see S1 and S5). pd_timer completes each word within its own edges and holds RST while the gate is shut.
     - The deser bench checks the hold and the last group. The pd_timer bench checks EN, CMP and RST against their UI positions. Logic bench case a trains over BL16 and BL32 bursts and checks every word of every burst, and case b reads 256 words seamlessly.
   * - R5
     - Slow corner at transition density 0.05. The comparator's offset and the reset charge move the lock about 75 ps when the gain is low.
     - serious
     - Gain at least 0.5 mV/ps per transition, the PD comparator trimmed in place, VINT reset to its own tap VREFPD, and the lock taken where the comparator's decisions balance.
     - Row pd_lock, whose bench is not built yet. The pd_core bench measures the gain and the zero of the core alone.
   * - R6
     - pd_timer clocked by RCLK fired RST over the next word's first p1 and moved the lock by up to 26 ps.
     - serious
     - pd_timer runs on the PD's own CLK and CLKB, admits boundaries 0 to 9 (0 to 10 until L30), fires CMP at 14.5 UI and holds RST from just after 14.5 UI to 15.5 UI.
     - The pd_timer bench at typical, slow and fast corners checks every edge's position and the RST delay after CMP.
   * - R7
     - Slow corner, centring code 95 to 96. A loaded section also slows the next, so the step is about 61 ps against a deskew step of 16 ps, and a carry turns negative at fast.
     - serious
     - Eight identical sections, section 1 binary on bits 0 to 4 and sections 2 to 8 unary from a thermometer decode of bits 5 to 7.
     - Rows centre_step and centre_monotonic at every corner, in the delays bench, over every step of section 1 and every carry between sections. The steps inside sections 2 to 8 repeat section 1's, because the sections are identical and their delays add. A sweep of all 256 codes is not run.
   * - R8
     - CI ran over its 30-minute aim because the flow and the mismatch samples were under-counted.
     - serious
     - The logic stays under 3,000 cells, a mismatch sample costs at most 10 CPU seconds, and faults use short benches.
     - CI's wall time and each bench's CPU time are recorded in the README.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 26 28

   * - Case
     - Finding
     - Fix
     - Covered by
   * - m1
     - Only 11 of 16 boundaries are admitted, so 0.69 of words carry a transition at density 0.1.
     - Settling is estimated at about 260 words.
     - Row centring_settle in the model bench, whose loop follows the logic's rules.
   * - m2
     - Centring dither of one step and phase-trim quantisation were missing from the timing budget.
     - Added to the budget.
     - Row sampling_margin in the lane bench.
   * - m3
     - After a reset in training the UI distance read 0, so the range guard would slip on every word.
     - The distance is invalid until measured again.
     - Logic bench case g resets in the middle of training and retrains cleanly.
   * - m4
     - RST dumped up to 0.15 pC a word into the shared VREF.
     - VINT resets to the separate tap VREFPD.
     - rx_vref has two taps, and rx_centre wires the reset to VREFPD.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - S1
     - With a static preamble, the strobe path (receiver, gate, eight centring sections, deskew) is more than one UI late, so the first edge samples bit 1 and bit 0 of every burst is lost. A compare that aligns first can hide it.
     - fixed
     - Every burst's strobe toggles for 8 UI before the data, so the path may be up to 8 UI late, and the word former drops the leading samples.
     - The lane bench finds the latency on the first burst, holds it for every burst, and compares every data bit of every burst.
   * - S2
     - A 4-entry read FIFO is overwritten in a seamless read of more than four groups, at every clk phase.
     - fixed
     - The FIFO holds eight groups, as four pairs with Gray pointers.
     - Logic bench case b reads 256 words seamlessly at four clk phases and checks that every word arrives once and in order.
   * - S3
     - In a seamless read of 256 words, the filter steps every four words and the next gap applies 64 steps at once.
     - fixed
     - While a changed code waits to be applied, the filter is held clear and ignores decisions.
     - Logic bench case d holds a step pending through a seamless read and checks that exactly one step is applied at the next gap.
   * - S4
     - The PD integrates the idle gap before a burst's first strobe edge, because EN is high and Q1 holds the previous burst's last bit.
     - fixed
     - pd_timer holds RST and keeps EN low through the whole first word after the gate opens, which is also the preamble.
     - The pd_timer bench checks that EN stays low and RST high until edge 15 of the first word.
   * - S5
     - After a one-UI range move the last bit of a burst never leaves the deserialiser, because the postamble has too few edges.
     - fixed
     - Every burst's strobe carries an 8 UI postamble, and the deserialiser loads a group two edges after its last sample, so the group that holds the last bit loads at edge 41 or earlier for any latency up to 8 UI.
     - The lane bench and the deser bench check the last group of every burst, and logic bench cases a and b check every word of BL16 and BL32 bursts.
   * - S6
     - Resetting the divider can capture the last group twice, once on the reset's falling RCLK and once by a fetch on clk.
     - fixed
     - Every group that holds data is captured on an RCLK fall inside the burst, and RCLK is already low when the gate shuts, so the reset makes no extra edge. The logic has no separate fetch.
     - The deser bench checks that RCLK stays low from the gate shutting to the next burst's first load, with Q held. Logic bench case b checks that every word is delivered exactly once.

Review of the first lane
------------------------

The first lane was read as a design review reads it (every leaf's netlist, the lane's levels and benches, the probes of a clean run at typ, slow and fast), and three lane runs were made at conditions that CI does not reach. A second reading of the plan for the remaining work added L8 to L10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - L1
     - pd_core's up and down currents differ by about 13% and the kit XOR's pins differ by 100 to 200 ps at slow, so the core's zero is +39 ps at slow and −28 ps at fast, and rising and falling data lock 52 ps apart.
     - open
     - Not fixed. Five circuit attempts (cascoded sources, switches under cascodes, overlapped switch drive, swapped XOR pins, a replica loop that trims bias_p) are recorded in the design notes. They show that the zero is set mostly by the widths of the steering pulses, which the kit's latches, multiplexers and XORs make depend on the data's direction and the clock phase, and that matching the currents alone makes the slow zero worse.
     - Row updown_match in signoff/pd_core.toml at every corner on the extracted core, and row pd_lock at slow. Both stay on the pending list.
   * - L2
     - At ss, 1.14 V and 0 °C the lane's operating point fails under KLU and Sparse alike.
     - see design notes
     - Traced to the solver's search near the balance point of the odd sampler, which is held in evaluation while the strobe is parked. The circuit has a valid operating point there (a transient from another trim code settles to it, and it converges directly from that state). The lane bench solves the operating point under Sparse where KLU finds none and starts its transient from it.
     - The crossed-corner runs in the design notes (section Crossed corners), made outside CI. The lane bench prints op_fallback.
   * - L3
     - CI's cost left no room for the rest of the specification.
     - partly fixed
     - Seamless pairs of BL32 bursts with one gate close and reopen, a shorter run-in before the first burst, the other bits' loads as their input stages, the delay lines in one transient a line, KLU in the review benches.
     - The run-time table in the README, from the last two clean CI runs: 199 and 202 CPU minutes against the 200 planned for the whole specification, before the flow and the faults, because pd_lock and pd_trim cost three to ten times their plan. That, the characterisation and the review benches stand on the pending list.
   * - L4
     - The sampling clock's duty cycle is off by about twice its 10 ps budget.
     - carried
     - The error is measured and carried: the lane prints it, the characterisation gives it, and the model reads each sampler phase with it. The budget carries the measured figure.
     - The lane bench (duty_error_ps) and the model bench. The plan target stays on the pending list.
   * - L5
     - The detector and the samplers had never been shown to agree on the centre.
     - open
     - The lane runs with trained codes and prints its detector decisions, read per word as the logic reads them, beside the model's prediction for the same words.
     - The lane bench (pd_early, pd_late, model_pd_early, model_pd_late), with pd_core extracted. They disagree at every corner, and the item stays on the pending list.
   * - L6
     - Crosstalk entered the model only at DQ's edges.
     - fixed
     - The model sweeps the aggressors' phase over one UI and keeps the worst.
     - Row eye_height in the model bench.
   * - L7
     - benches/pd_core.sp carried a hand-placed stepped-phase stimulus with no generator.
     - fixed
     - benches/pd_core.sp is gone. The lock bench generates its patterns (exact density, fixed seed, both transition senses) and steps the phase word by word in one transient.
     - Bench pd_lock (row pd_lock at slow, five densities).
   * - L8
     - The detector's decisions were not paired with the words they judge.
     - fixed
     - The logic numbers decisions by the detector's own words, drops word 0 and the first word after idle time, counts admitted transitions on the admitted samples, and reads a burst's last decision on clk after the gate shuts.
     - Logic bench case i, and the lane bench, which reads its decisions the same way.
   * - L9
     - Codes could move only in gaps that the gate can open and shut in, and high centring codes put the strobe latency past the preamble at slow.
     - fixed
     - The gate shuts and codes move only in gaps of at least 49 UI edge to edge. The centring code stays at or below TOP, which the logic sets at alignment so that bit 0 stays off sample 0.
     - Logic bench cases a, c, i and k. The lane's gap and gate timing are those that the logic produces.
   * - L10
     - The detector's comparator could be trimmed only through CAL.
     - fixed
     - pd_timer has an input HOLD (from the logic's pd_hold) that keeps EN low through whole words while CMP and RST keep their places, so the comparator is trimmed over real word cycles and one code cancels its offset, the reset switch's injection and its kick-back. The bench's trim bisects the chosen code's balance, and the residual is +0.5 mV at every corner.
     - The pd_timer bench (a held burst in row timer_positions), bench pd_trim (row pd_trim_residual at every corner) and the trim run inside bench pd_lock.
   * - L11
     - The detector's admit latches took EN through the replica of the p1 path, so at slow they sampled it after the latch for boundary 0 had closed, and the admit flags ran a UI late (boundary 0 got p1 alone and boundary 11 got p2 to p4 alone). With the drawn wiring the margin at the schematic's own deck fell from 28 ps to −114 ps.
     - fixed
     - The admit latches take EN through a NAND and an inverter, as the data latches take D, and p1 keeps the delayed enable. The RST input of the enable NAND is tied off, because pd_timer keeps EN low while RST is high.
     - Bench pd_lock at density 0.5, and the model bench at slow on the extracted core.
   * - L12
     - The decks of the command benches borrowed kit cells (sg13g2_inv_2) that the lane configuration defined only through pd_core's schematic, so every deck stopped once pd_core was extracted.
     - fixed
     - The characterisation decks and the lock bench include the kit's standard-cell netlist themselves.
     - The model and lane benches with pd_core extracted.
   * - L13
     - LVS compares the summed width of a transistor, but the kit's model gives a wide finger more current (ten 8 µm fingers carry 211.8 µA where five 16 µm fingers carry 246.8 µA at ss and 105 °C), so a layout with other fingers than the schematic's would pass LVS and miss the detector's match.
     - fixed
     - The layout draws every transistor with its schematic's finger width.
     - pd_match on the extracted core at every corner.
   * - L14
     - The lane tied the detector's comparator to the samplers' CAL, and the logic trims the samplers and the comparator in the same training step, where the samplers' search outlasts the comparator's. The comparator's code was so found with its inputs shorted by CAL, which cancels its own offset but not the reset switch's injection or its kick-back (found by reading the logic's sequence against the lane netlist, and confirmed in a training run in Icarus at typical, where the detector's trim ended 897 clk cycles before CAL fell).
     - fixed
     - The comparator's CAL input is tied low in rx_centre, so the logic's trim under HOLD always reads VINT, as the pd_trim bench does.
     - A unit test reads the comparator's connections from rx_centre; the lane at every corner.

Review of the trained lane
--------------------------

The trained lane was read again as a design review reads it: pd_core's schematic and extracted netlists, the lock bench and its estimator, the detector's design notes, and the logic against the datasheet's rules. The cases below concern the detector's measurement and its zero. The logic's cases of the same review (L20 to L24, L28, L29) and the detector's redesign (L17, L18) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - L15
     - At slow and density 0.05 the six counted words of the lock bench decided early, late, early, late, early, late in phase order, which places no lock, yet the bench printed +4.3 ps. Six binary decisions could not resolve the row.
     - measurement built, row open
     - Every lock word's reading (VINT − VREFPD 60 ps before its compare) is fitted, less the comparator's balance, on the counts and summed phases of its rising and falling transitions, the previous word's reading and a constant. The balance is the trim words' own reading plus the bench offset at which the trimmed code's decisions change, bisected to ±0.25 mV. A short coarse process in the same bench run places ten lock words about its zero, with both senses and both clock parities at every density. Every decision is checked against its reading, and a fit whose residual exceeds 2 mV rms fails the run. With the present core the fit fails at every density, because a word's reading depends on each transition's sense, clock parity and spacing.
     - Bench pd_lock (rows pd_lock and pd_lock_uncertainty, on the pending list), and unit tests with a synthetic detector of known zero, carry and rise/fall split in tests/test_lock_fit.py and tests/test_pd_lock.py.
   * - L16
     - The reset switch kept about 45% of a word's charge at slow, because its gates moved through two inv_2 and both halves had 0.57 V of gate drive with body effect.
     - carry fixed, trim open at typ and fast
     - The NMOS is now 64 µm, the PMOS sits in an n-well tied to VREFPD, and two inv_16 drive the switch gates within RST's present slots. Bench pd_trim reads a carry of 3.5% at slow and 1.2% at fast on the extracted core, and a scratch deck 1.6% at typ. The held words' pedestal now varies by 7 mV from word to word at typ and fast, which stops the trim's bisection at typ and leaves +2.25 mV at fast.
     - Row carry_pct from bench pd_trim at every corner (a word at +150 ps at the source followed by empty words), with row pd_trim_residual. Both stand on the pending list at typ and fast.
   * - L19
     - The characterisation, the lock bench and the lane disagreed on the detector's zero by 37 ps or more at slow.
     - partly fixed
     - One definition of phase (model.measure.detector_phases) in the characterisation, pd_lock and the lane. The characterisation reads its zero from the integrator at two phases for each data sense and clock edge, with the pedestal from a blank word after a compare and the large words last. The model carries the phase trim's CLK and CLKB delays and the data path's rising and falling delays.
     - Rows pd_phase_zero and pd_phase_spread from the lane at every corner. pd_phase_zero is met at fast and open at typ and slow.
   * - L25
     - A fit on summed phases and a constant cannot separate the rising and falling zeros, so a mixed lock can pass while the loop rests 30 ps off.
     - measurement built
     - The fit has separate counts and phases for each sense, and error_ps is the end, farthest from 0, of the rising, falling and mixed intervals.
     - Bench pd_lock and the far-end tests in tests/test_lock_fit.py.
   * - L26
     - The lane's detector clock sits tens of ps apart on even and odd edges and for rising and falling data, and no bench judged it.
     - open
     - The lane prints the detector's phases by clock edge and data sense, and pd_lock feeds D through rx_amp and the matching dsk_delay and the clocks through the phase-trim dsk_delay, as rx_centre does. The spread needs circuit work on the phase trim's duty error and the data amplifier's skew.
     - Row pd_phase_spread from the lane (on the pending list), and logic case i_gaps, in which the model's spread moves the centring code by 3.
   * - L27
     - The detector benches' CPU budget did not add up.
     - open
     - The plan now allows 8 CPU minutes a density for pd_lock and 4 a corner for pd_trim. The bench runs the fewest words that its figures allow (a coarse process of four words, word 0, 13 trim words and 10 lock words).
     - The CPU times that the README records from the clean CI run. Both benches stay over their budgets (pd-lock-cpu on the pending list).

Review of the lock measurement
------------------------------

The lock bench, the reset rebuild and the integrator's waveforms of a clean CI run at slow were read again as a design review reads them, and a reader with no part in the design checked each finding against the files. The cases below concern the word timer, the reset and the comparator, which any detector core keeps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - L30
     - At slow every lock word whose last admitted transition sat at boundary 10 still moved VINT by 87 to 99 mV over the half UI before its reading, because pd_core takes up to 1.5 UI from a clock edge to current at VINT and the compare cut that transition's p4.
     - fixed
     - pd_timer admits boundaries 0 to 9 (EN falls on edge 9), and the logic, the model and the benches' word plans follow the package's ADMIT_LAST. Every lock word at slow now moves by under 0.2 mV there.
     - Row pd_tail from bench pd_trim at every corner (lone rising and falling transitions at the last admitted boundary, at most 0.5 mV), and lock_tail_mv with each word's move printed by bench pd_lock.
   * - L31
     - The held words' pedestal moved by 7 mV from word to word at typ and fast, and pd_trim_residual, met before, was lost.
     - fixed
     - The spread came from the lock deck's 50 ps step across the reset switch's turn-off, not from the comparator's kick-back, which settles 100 ps before the switch starts to turn off. The deck places breakpoints 20 ps apart over every turn-off. Word 0's late release (RST's nand2 with both inputs switching) and VREFPD's slow recovery after the first reset of a burst were mended in pd_timer and rx_vref (16 pF on VREFPD).
     - Row pd_held_spread from bench pd_trim at every corner (at most 1 mV), with pd_trim_residual and carry_pct.
   * - L34
     - At slow the reset switch still conducted while the next word's boundary-0 p1 was at pd_core's pins, and only the core's long latency kept that p1 off VINT.
     - fixed for the switch, open for the p1 enable
     - The window has two sides: the last admitted sequence ends before the reading (L30), and the later reset gate is off before boundary 0's p1 reaches VINT, at a phase later than any that the loop holds. The same reading found that pd_core's p1 enable rises after the p1 pulse of a boundary-0 transition later than +73 ps at the pins at slow (+143 and +178 ps at typ and fast), which cuts the front of that pulse. The enable's path belongs to the detector's redesign.
     - Row pd_reset_margin from bench pd_trim at every corner (positive, less its resolution). The enable's lead (p1_enable_lead_ps and p1_enable_phase_limit_ps) is printed by bench pd_trim, and pending row pd-enable-front holds it.
   * - L35
     - The comparator's trim step of up to 5.6 mV at fast left its ±2 mV row to where the balance fell.
     - fixed
     - The detector's comparator has a 7-bit trim, a half-weight and a quarter-weight leg below bit 0 of the sampler's own trim, which the samplers tie high. Its steps about mid-code are at most 1.50 mV at every corner, and the logic searches seven bits for it.
     - Row pd_trim_step from bench pd_trim at every corner (at most 3 mV), with pd_trim_residual, and the characterised steps (pd_trim_step_mv, pd_trim_step_max_mv) of the model bench.
   * - L36
     - Trained with TRIM_INVERT clear, as documented, every transistor comparator's offset search ended at a range end.
     - fixed
     - The logic lowers a code on low decisions, and the model decides high above the trip point.
     - Rows trim_range_end and pd_trim_range_end.
   * - L37
     - At ss, 1.14 V, 0 °C the sampler trim reached about ±15 mV against a 12 mV offset sigma.
     - fixed
     - Trim units stacked three high on a 0.66 VDD bias; 2 µm input gates.
     - Rows trim_reach_cold and trim_range_end_cold (bench trim_reach).
   * - L38
     - With LIMIT at reset, TOP let the strobe latency pass the preamble at slow.
     - fixed
     - TOP: centre, a UI a dropped sample but one, UI_CODES/8.
     - Logic bench cases k_reset_limit at typ, slow, fast.
   * - m12
     - pd_timer's release margin at slow had not been measured since the admit chain was mended.
     - measured
     - The pd_timer bench prints, at every corner, EN's rise after edge 15 and fall after edge 9 at pd_core's pin, the p1 enable's rise inside pd_core, RST's fall and the release of both reset switch gates, each the latest over its words with its resolution, and the lag of word 0's release.
     - Bench pd_timer (rows timer_positions and timer_reset_delay), and the p1 enable's lead in bench pd_trim (L34).
   * - m13
     - ``make lock-corners`` failed at typ at every density, because the coarse words' readings asked for a shift of −403 ps.
     - recorded
     - The lock-corners runs were made again with the word window fixed, and their figures and failures are recorded in the design notes (Detector word window).
     - ``make lock-corners``, not part of CI.
   * - m14
     - Lane margins and detector words not reproduced in plain ngspice; one seed's sigma given as the spread.
     - recorded
     - Withdrawn or marked as one seed's; retraining after a supply move stated.
     - Datasheet Lane figures, Codes, Known limits.
