rdphy read path datasheet
=========================

rdphy receives one byte of an LPDDR-style interface at 1.6 Gb/s per pin in IHP SG13G2 1.2 V CMOS. The strobe is forwarded at 800 MHz, edge-aligned with the data, and each of its edges samples one bit. The transistor lane holds DQ0 with the whole strobe path. The figures here come from schematic netlists with estimated wire loads, except where pd_core takes part: pd_core is drawn, and every bench that holds it simulates its extracted netlist (wiring capacitance only). Each figure names the run that made it.

Operation
---------

Reads arrive in bursts. Between bursts the far end lets go of the strobe and dqs_park holds it at a static low (DQS_t low, DQS_c high). The logic raises GATE_EN anywhere in the idle gap. The strobe then toggles for a preamble of 8 UI, the data follow (16 or 32 bits), and the strobe toggles for a postamble of 8 UI before it stops low. GATE_EN falls in the next gap. A burst so carries 32 or 48 strobe edges.

The strobe passes rx_amp, dqs_gate and the common ctr_delay, and each bit's dsk_delay clocks an even sampler on CLK rising and an odd sampler on CLK falling. The samplers compare DQ with VREF. The deserialiser counts samples from the first CLK rise after GATE_EN rises (sample 0) and presents each group of eight samples on Q0 to Q7 in time order (Q0 earliest), with RCLK rising once the group is on the outputs. The logic captures Q on RCLK falling. The group that holds the last data bit is captured inside the postamble, and the outputs hold after the strobe stops.

The strobe path from the pad to the sampler clock is several UI long (5 UI at typical). The samples of the leading preamble edges are dropped, and the number dropped is fixed by the codes, so the framing is the same in every burst. Every code changes only while the gate is shut.

Ports of the lane
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - DQ
     - in
     - data pad, unterminated, compared with VREF (0.6 V at nominal supply)
   * - DQST, DQSC
     - in
     - strobe pad pair, parked low between bursts
   * - GATE_EN
     - in
     - opens the strobe gate and releases the deserialiser and the word timer
   * - C0 to C7
     - in
     - centring code, common to the byte
   * - D0 to D4
     - in
     - deskew code of DQ0
   * - P0 to P4
     - in
     - phase-trim code of the centring detector's clock
   * - TE0 to TE4, TO0 to TO4, TP0 to TP4
     - in
     - offset trim of the even, odd and detector comparators
   * - CAL
     - in
     - ties each sampler's input to VREF for the offset search
   * - Q0 to Q7, RCLK
     - out
     - deserialised group and its clock (strobe/4)
   * - HOLD
     - in
     - keeps the detector's EN low through whole words, for the in-place trim of its comparator (the logic's pd_hold)
   * - DEC, DECB
     - out
     - the centring detector's word decision (DEC high: the strobe is late)
   * - VDD_BIT, VDD_STB, VDD_CTR, VDD_REF, VDD_LOAD, VSS
     - supply
     - supplies split by share: DQ0's own cells, the strobe path, the centring detector, the reference, the other bits' deskew load

Codes are static CMOS levels, bit 0 is the LSB, and code 0 is the shortest delay or the most negative trim.

Lane results
------------

From the lane bench in the clean CI run ``signoff run signoff/rdphy.toml`` (schematic netlists with estimated wire loads, pd_core extracted). At each corner the bench characterises the blocks, trains the logic in Icarus on that parameter file, and runs the transistor lane with the codes found for DQ0. The lane carries 128 PRBS7 bits in two seamless pairs of BL32 bursts, with both aggressors toggling, DQ0 20 ps late against the strobe at the far end, and one gate close and reopen in a 49 UI gap (GATE_EN falling 13 UI and rising 29 UI after the last far-end strobe edge). A run of 128 bits proves no low error rate, and ngspice's devices are noiseless in transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - bit errors (bits compared)
     - 0 (128)
     - 0 (128)
     - 0 (128)
   * - sampling margin, left and right (ps)
     - 291.4, 302.5
     - 291.4, 303.8
     - 286.7, 298.9
   * - eye at the sampler input, lane and model, height (mV) and width (ps)
     - 400.8, 621 and 399.1, 622
     - 400.5, 610 and 399.1, 611
     - 400.4, 611 and 399.1, 611
   * - model error (%)
     - 0.4
     - 0.3
     - 0.3
   * - sampling clock duty error, mean (least to most) (ps)
     - −28.4 (−32.4 to −24.2)
     - −22.2 (−25.0 to −19.0)
     - −23.6 (−27.9 to −16.5)
   * - energy per DQ bit, shares included (pJ)
     - 1.04
     - 0.92
     - 1.21
   * - strobe latency, pad to sampling edge (UI)
     - 5
     - 7
     - 4
   * - trained codes: centring, deskew, phase trim, even, odd and detector trims
     - 48, 16, 25, 16, 16, 16
     - 41, 16, 29, 15, 15, 15
     - 99, 16, 22, 16, 16, 16
   * - detector words, early and late, lane (model)
     - 0, 8 (4, 4)
     - 1, 7 (6, 2)
     - 3, 5 (8, 0)

The margin is the least distance of a sampling edge at the sampler's clock pin from a crossing of DQ0 with VREF at the sampler input. The sampler's own aperture is not included. Energy is counted over the data part of each burst. The eye is read over exactly the lane's data bits, on the lane's waveform and on the model's noiseless response to the same driver patterns. The duty error is the sampler clock's high time less 625 ps.

The detector's decisions are read per detector word as the logic reads them. They disagree with the model's prediction at every corner. In the run before pd_core was drawn, the detector's clock at pd_core's pins sat 22 to 42 ps later than the model placed it (the phase-trim cell's own duty error is not in the parameter file), and the extracted core's zero also depends on the data's direction by 18 to 59 ps.

Model results
-------------

From the model bench in the same run (model/bench.py). Block figures come from the characterisation at the corner, schematic netlists. The eye estimate assumes 2 ps rms random jitter and 0.86 mV rms input noise (from the sampler's .noise at typ), sweeps the aggressors' phase over one UI and keeps the worst, and reads each sampler phase with the measured duty error. The settle figure is the worst of 20 fixed seeds from a 0.4 UI late start at transition density 0.1, over seamless BL32 pairs with the logic's own schedule (a new code is applied in the gap after the next pair).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - eye height at 1e-12 (mV), estimate
     - 387.3
     - 387.5
     - 387.6
   * - eye width at 1e-12 (ps), estimate
     - 588
     - 577
     - 577
   * - centring settle (words)
     - 420
     - 296
     - 572
   * - centring code limit (latency below 8 UI)
     - 255
     - 68
     - 255
   * - detector gain (mV/ps), zero (ps)
     - 0.41, +9.5
     - 0.58, +54.7
     - 0.48, −15.6
   * - sampler trim step (mV), untrimmed sigma (mV)
     - 4.45, 9.2
     - 3.58, 9.1
     - 5.57, 10.1

The bathtub (doc/bathtub.png, ``python3 -m model.plot_bathtub``) and the training trace (doc/training_trace.png, ``python3 -m model.plot_training``) are drawn from the model with the committed parameter files.

Block results
-------------

Rows from the clean CI run ``signoff run signoff/rdphy.toml`` and ``signoff run signoff/pd_core.toml``, and the rest from each block's own bench (``make bench BENCH=name CORNER=corner`` or the deck in benches/ at each corner), on schematic netlists except pd_core, which is extracted.

.. list-table::
   :header-rows: 1

   * - Block and figure
     - typ
     - slow
     - fast
   * - rx_vref, VREF and VREFPD (mV), supply (µA)
     - 600, 76
     - 570, 65
     - 630, 89
   * - rx_amp, strobe delay rise and fall (ps)
     - 101, 98
     - 144, 152
     - 73, 64
   * - rx_amp, duty-cycle error, strobe and one-input-static (ps)
     - 2.6, 0.1
     - 8.4, 30.2
     - 8.9, 14.1
   * - dqs_gate, delay (ps), runts
     - 169, 0
     - 243, 0
     - 122, 0
   * - dsk_delay, code-0 delay (ps), largest step (ps), range (ps)
     - 475, 11.7, 296
     - 657, 16.4, 394
     - 350, 8.3, 216
   * - ctr_delay, code-0 delay (ps), range (ps), step ratio
     - 2180, 1860, 0.87
     - 3013, 2511, 0.83
     - 1619, 1339, 0.97
   * - sampler, clock to Q at ±10 mV (ps)
     - 415
     - 636
     - 276
   * - sampler, offset after trim, mean ± 3σ (mV)
     - −9.9 to +7.1
     - −12.4 to +10.8
     - −12.7 to +9.0
   * - deser, group errors, edges after a group's last sample
     - 0, 2
     - 0, 2
     - 0, 2
   * - pd_timer, edges off place, CMP-to-RST delay (ps)
     - 0, 217
     - 0, 305
     - 0, 163
   * - pd_core extracted, gain (mV/ps), zero (ps), rising and falling zeros (ps)
     - 0.577, +8.1, +34.9 and −24.6
     - 0.553, +47.3, +55.2 and +37.2
     - 0.444, −14.5, +3.6 and −36.9
   * - pd_core extracted, up/down mismatch at VREFPD and worst (%)
     - +7.2, +16.5
     - +14.4, +26.1
     - +8.7, +17.7
   * - detector comparator, in-place trim code, residual (mV)
     - 16, +0.38
     - 17, −1.88
     - 14, −4.88
   * - pd_lock at slow, densities 0.05, 0.1, 0.2, 0.35, 0.5 (ps)
     -
     - +32.7, +14.1, +18.2, −46.5, −1.9
     - 

The sampler's clock-to-Q at slow is longer than one UI, so the deserialiser captures each sample a whole strobe period after its sampling edge. The delays bench reaches each code from the one before it, as the logic does, and a code's delay keeps about 1 ps of its history, which sets the centring step ratio. pd_core's figures come from its extracted netlist in the model bench, pd_match, pd_trim and pd_lock of the clean CI run. Its zero moves over corners and its up and down currents differ by more than 2%, so rows pd_lock, updown_match and (at fast) pd_trim_residual stay open.

Layout
------

pd_core is drawn by the script ``layout/pd_core.py`` from the kit's transistor, rppd and cap_cmim cells and its standard cells, and every wire is drawn by the script itself. ``make layout`` writes build/layout/pd_core.gds in about 3 s, and ``make layout-plot`` draws the plot below from it. The block measures 190.5 µm by 97.9 µm (18,658 µm²).

Two rows of standard cells at the top hold the decision latches, their multiplexers and the pulse gates. The four clock inverters sit between the admit chain and the data chain, and their outputs (latch_gate_a, latch_gate_b and select) run as one spine along the channel between the two rows, each with an empty track on either side. CLK and CLKB enter above the clock inverters and run equal lengths to their loads. The steering pairs sit in the third row, side by side over the integrator (pairs 2, 1a, 4, 1b and 3 from left to right, the right half mirrored), and each VINT drain reaches the capacitor's top plate through its own straight TopMetal1 finger of equal length. The fourth row holds the current sources, mirrored about the capacitor's axis: the up sources next to it and the down sources at the row ends, with a dummy at the end of each group. Source 4 is split into halves on either side of the capacitor, and the longer sources are folded into two levels. The reset switch sits beside the capacitor, and a TopMetal1 tab joins its drain to the top plate. The bias block and its two decoupling capacitors form the bottom row. Substrate taps flank every NMOS group, every PMOS group has well taps at both ends, and each steering PMOS pair has a well of its own, tapped to its tail as the schematic asks.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Side
   * - D, CLK, CLKB, EN
     - Metal4
     - top
   * - RST, VREFPD
     - Metal3
     - left
   * - VDD
     - Metal2
     - left and right
   * - VSS
     - Metal4
     - left and right
   * - VINT
     - TopMetal1
     - bottom

The checks below come from ``signoff run signoff/pd_core.toml`` (kind analog), and only wiring capacitance is extracted. pd_core's schematic carries no estimated wire loads, since the extraction holds the drawn ones. The extracted core's figures against the schematic's are in the design notes (Layout).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout decks (antenna and density rules not run)
     - 0 errors
   * - LVS, Magic and netgen
     - 698 devices and 9 ports match
   * - Extraction
     - 1,167 fF of wiring
   * - Fault reset_drain_via (the reset switch's drain stack stops at Metal5)
     - caught by LVS

.. image:: pd_core_layout.png
   :width: 100%

Known limits
------------

The lane and the logic are trained on the model. The lane runs on schematic netlists with estimated wire loads, with pd_core extracted. pd_core's zero moves with the corner, because the widths of its steering pulses depend on the data's direction and the clock phase, so its lock point misses the specification's 30 ps at slow (design notes, Detector pulse widths from the kit's cells). The trained phase trim takes the static part out in the lane. The far-end drivers are behavioural sources behind 40 Ω, and the strobe drivers are disconnected between bursts by a bench switch. Where KLU finds no operating point for the lane (at fast in the last clean CI run, at slow before pd_core was drawn), the bench starts its transient from the operating point that the Sparse solver finds.

Register map
------------

The logic (rdphy_ctrl) is programmed over a synchronous bus on clk: a write takes addr and wdata in the cycle that write is asserted, and rdata holds the addressed register from the cycle after read is asserted. Codes are held in shadow registers and reach the analog side on the clk edge that takes GATE_EN low or while it is low, never while it is high. The word former's bit offset changes with the first group of the next read. The code registers are writable only with MANUAL set and training idle, which keeps both loops off.

GATE_DELAY and GATE_HALF are set from the memory's read latency so that GATE_EN rises 4 to 12 UI before the first far-end preamble edge of a read with cmd_phase low. A read with cmd_phase high then finds the gate open 4 to 20 UI before its first edge as well. With GATE_LEN at its reset value, GATE_EN falls 13 to 29 UI after the last far-end strobe edge of a burst. A gap of 49 UI or more from the last postamble edge to the next first preamble edge (64 UI or more between data bursts) shuts the gate for at least one clk cycle, and GATE_EN then rises 29 to 45 UI after the last edge when the gap is 49 UI. Through every shorter gap the gate stays open and the codes hold.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - CTRL
     - rw
     - 0x0002
     - 0 START (write 1 to train, reads 0), 1 TRACK (centring loop after training), 2 MANUAL (loops off, codes writable), 3 TRIM_INVERT (higher trim code lowers the offset)
   * - 0x01
     - STATUS
     - ro
     - 0x0000
     - 3:0 training status, 4 BUSY, 5 UI_VALID (the UI distance has been measured since reset), 6 PENDING (a centring step waits for a gap)
   * - 0x02
     - GATE
     - rw
     - 0x0034
     - 3:0 GATE_DELAY, clk cycles from cmd_read to GATE_EN rising (1 to 8); 7:4 GATE_LEN, clk cycles the gate stays open after the last burst's data; 8 GATE_HALF, GATE_EN rises one cycle later for a read in the second half of clk (cmd_phase high)
   * - 0x03
     - FILTER
     - rw
     - 0x0C14
     - 3:0 THRESH (net decisions for one step), 7:4 MIN_TRANS (admitted DQ0 transitions for a word to count), 12:8 RATIO (centring step over deskew step, in sixteenths, written before training from the delay tables)
   * - 0x04
     - LIMIT
     - rw
     - 0x00FF
     - 7:0 highest centring code allowed. It is written before training with ctr_code_limit from the block parameter file of the corner, the largest code at which the strobe's latency from the pad to the sampler clock stays inside the preamble. Training places the centre more than 8 codes below it, and tracking moves the code by one UI when it comes within 8 codes of it.
   * - 0x05
     - TOP
     - ro
     - 0x00FF
     - 7:0 upper end of the centring range in use, the lower of LIMIT and the code at which bit 0 would leave sample 0
   * - 0x06, 0x07, 0x08
     - TIMEOUT_OFFSET, TIMEOUT_SWEEP, TIMEOUT_PHASE
     - rw
     - 4096, 16384, 4096
     - time-out of each training step in words (16 UI, one clk cycle)
   * - 0x09
     - UI_CODES
     - ro
     - 0x0000
     - 7:0 one UI in centring codes, from the sweep
   * - 0x0A
     - STEPS
     - ro
     - 0x0000
     - 7:0 centring steps, 15:8 one-UI moves, since reset
   * - 0x0B
     - ERRORS
     - rw
     - 0x0000
     - lane words in which a PRBS7 checker found an error, saturating; a write clears it and WORDS
   * - 0x0C
     - WORDS
     - rw
     - 0x0000
     - words checked, saturating; a write clears it and ERRORS
   * - 0x0D
     - TRAIN_WORDS
     - ro
     - 0x0000
     - length of the last training in words
   * - 0x10
     - CENTRE
     - rw
     - 0x0000
     - 7:0 centring code
   * - 0x11
     - OFFSET
     - rw
     - 0x0008
     - 3:0 word former bit offset, the sample that holds bit 0 (0 to 8)
   * - 0x12
     - PHASE
     - rw
     - 0x0010
     - 4:0 phase-trim code
   * - 0x13
     - TRIM_PD
     - rw
     - 0x0010
     - 4:0 trim of the detector's comparator
   * - 0x18 to 0x1F
     - DESKEW0 to DESKEW7
     - rw
     - 0x0010
     - 4:0 deskew code of DQ0 to DQ7
   * - 0x20 to 0x27
     - TRIM_EVEN0 to TRIM_EVEN7
     - rw
     - 0x0010
     - 4:0 trim of the even sampler of DQ0 to DQ7
   * - 0x28 to 0x2F
     - TRIM_ODD0 to TRIM_ODD7
     - rw
     - 0x0010
     - 4:0 trim of the odd sampler of DQ0 to DQ7

Training ends in one of the status codes below and keeps it until the next START or reset. Every step stops at its time-out.

.. list-table::
   :header-rows: 1

   * - Code
     - Status
     - Meaning
   * - 0
     - IDLE
     - not trained since reset
   * - 1
     - BUSY
     - training runs
   * - 2
     - DONE
     - trained, the centring loop tracks if TRACK is set
   * - 3
     - OFFSET_RANGE
     - a comparator stays one-sided at trim code 0 or 31
   * - 4, 5, 9
     - OFFSET_TIMEOUT, SWEEP_TIMEOUT, PHASE_TIMEOUT
     - the step ran past its time-out
   * - 6
     - NO_WINDOW
     - the sweep found no whole window on a lane, no second DQ0 window, or no DQ0 centre clear of the guards
   * - 7
     - DESKEW_RANGE
     - a lane's window lies beyond the deskew range
   * - 8
     - ALIGN
     - DQ0's first word matches the pattern at no bit offset from 0 to 8
   * - 10
     - PHASE_RANGE
     - the phase-trim search ended at code 0 or 31
