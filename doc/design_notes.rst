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
   A code of the delays bench was a transient of its own from the operating point, with its real next stages at a 5 ps maximum step, which cost about 11 to 12 CPU minutes a corner for 47 code pairs (690 s at typical, 709 s at slow and 575 s at fast, each run through ``signoff sim`` on the shared 8-core machine). The bench now runs each line in one transient of its own. A parameter and ``.if`` in the deck select the line, and ``alterparam`` with ``reset`` builds the other one, so neither line carries the other's devices. The control section writes a schedule file that a filesource plays: two strobe periods at a code, then the code change once the second falling edge has left the line, then 300 ps for the switched loads to settle before the next burst. A delay read 3 ns after a code change differed by less than 0.01 ps from one read 250 ps after it. Each slot's length comes from a coarse run (20 ps maximum step) at the lowest and highest code of the list, interpolated with 3% added, so a slot at a high centring code is long and one at a low code short. A slot whose last edge leaves the line after its code change keeps no delay, its row in the table reads -1e6, and the figures script refuses the table.

   The second strobe period is still the one measured. The first falling edge after idle comes up to 4.4 ps early at centring code 255 at typical, even after a code change at idle. The maximum step stays at 5 ps, because 10 ps and 20 ps move every centring delay by 5 ps and 11 ps and the steps by up to 0.3 ps. ngspice's ``stop`` and ``resume`` would fit each slot to its own delay without the coarse run, but every pause prints ``doAnalyses: pause requested`` on stderr, which the lane's log check reads as a failure.

   The bench costs 264 to 330 CPU seconds at typical over five runs, 313 to 347 s at slow and 284 to 320 s at fast, the spread coming from the other work on the machine. KLU made no difference to it in a back-to-back pair. All 256 centring codes would need about 6 times the centring line's simulated time (about 25 CPU minutes at slow), so the bench keeps every step of section 1 and every carry.

Delay after a code change
   The delay at a code depends on the code before it. Stepped up from code 31, centring code 32 takes 2413.90 ps at typical, and three more slots at code 32 leave it within 0.003 ps. From the operating point the same code takes 2413.08 ps, and it also stays there for six periods. Both lines show the same pattern. At typical a code is slower than from the operating point by up to 0.65 ps (deskew) and 0.9 ps (centring), and at slow by up to 0.8 ps and 1.2 ps, when units that were on earlier in the run are off, most where a higher bit turns on and every lower bit turns off (8, 16, 32 and each carry), and not at all where every lower bit is on (15, 31, 63 and so on). Such a lasting state can only be held on a floating node, and the bottom plates of the switched-off units are the only floating nodes in the lines. The stepped bench measures the delays as the logic reaches them, so the largest centring step, at the 159 to 160 carry, grows by 0.65 to 0.95 ps, and the centring step ratio rises from 0.81 to 0.87 at typical, 0.78 to 0.83 at slow and 0.90 to 0.97 at fast, against its limit of 1.0.

Review benches run time
   The dqs_gate, deser and pd_timer benches cost 399 CPU seconds together at typical (95, 137 and 167 s), 362 s at slow and 436 s at fast, against 300 s. Three changes leave every check as it was. The decks select ngspice's KLU solver, which in back-to-back runs took pd_timer from 185 to 126 CPU seconds and deser from 151 to 129 with the same figures. dqs_gate builds its enable sweep and its bursts as two circuits selected by a parameter, so the sweep no longer carries the burst circuit's devices, and its windows are four strobe periods long instead of six. Enable still rises at the same 32 positions across the strobe period and falls half a step after them, and two full pulses pass in each window instead of three (so ``pulses`` reads 68 instead of 100). The gate's delay is read in the first burst of the second circuit, at its fourth strobe period with the gate open throughout, and it equals the sweep's reading within 0.001 ps. Run side by side at typical, the old benches took 459 CPU seconds together and the new ones 284 s. Runs at other times gave 305 to 335 s at typical, 270 s at slow and 272 s at fast, so at typical the three benches sit near the 300 s budget and above it when the machine is busy.

   deser and pd_timer keep their stimulus, because each burst and gap covers a part of their rows, and a 40 ps maximum step moved pd_timer's CMP-to-RST delay from 217.3 ps to 234.4 ps. pd_core makes up 692 of pd_timer's 1,209 transistors. Only its clock inverters, its enable NAND and its reset inverter load the timer, but a copy of them would also need what they drive (seven latches on each clock phase, the 64 µm reset switch) to load the timer the same way, so the bench keeps pd_core.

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

