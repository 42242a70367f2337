rdphy read path datasheet
=========================

rdphy receives one byte of an LPDDR-style interface at 1.6 Gb/s per pin in IHP SG13G2 1.2 V CMOS. The strobe is forwarded at 800 MHz, edge-aligned with the data, and each of its edges samples one bit. The transistor lane holds DQ0 with the whole strobe path. All figures here come from schematic netlists with estimated wire loads (no block is drawn yet), and each names the run that made it.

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
   * - DEC, DECB
     - out
     - the centring detector's word decision (DEC high: the strobe is late)
   * - VDD_BIT, VDD_STB, VDD_CTR, VDD_REF, VDD_LOAD, VSS
     - supply
     - supplies split by share: DQ0's own cells, the strobe path, the centring detector, the reference, the other bits' deskew load

Codes are static CMOS levels, bit 0 is the LSB, and code 0 is the shortest delay or the most negative trim.

Lane results
------------

From the lane bench in the run ``signoff run signoff/rdphy.toml``, schematic netlists, 128 PRBS7 bits a corner in four BL32 bursts with both aggressors toggling.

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
     - 323, 271
     - 319, 259
     - 323, 262
   * - energy per DQ bit, shares included (pJ)
     - 1.02
     - 0.91
     - 1.20
   * - strobe latency, pad to sampling edge (UI)
     - 5
     - 7
     - 4
   * - centring, deskew, phase-trim and sampler trim codes
     - 50, 16, 26, 15
     - 42, 16, 28, 15
     - 103, 16, 26, 15
   * - detector word decisions, early and late
     - 0, 8
     - 1, 7
     - 0, 8

The margin is the least distance of a sampling edge at the sampler's clock pin from a crossing of DQ0 with VREF at the sampler input. The sampler's own aperture is not included. Energy is counted over the data part of each burst.

Block results
-------------

Rows from the run ``signoff run signoff/rdphy.toml``, and the rest from each block's own bench (``make bench BENCH=name CORNER=corner`` or the deck in benches/ at each corner), all on schematic netlists.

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
     - 2180, 1860, 0.81
     - 3013, 2511, 0.78
     - 1619, 1339, 0.90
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
   * - pd_core, gain (mV/ps), zero (ps), ripple (mV)
     - 0.49, −4.9, 200
     - 0.53, +39, 230
     - 0.43, −28, 237

The sampler's clock-to-Q at slow is longer than one UI, so the deserialiser captures each sample a whole strobe period after its sampling edge. pd_core's first cut misses its current match, so its zero moves over corners and row pd_lock stays open.

Known limits of the first lane
------------------------------

The first lane takes its codes from block runs at the same corner, not from training, because the logic and the model are not built yet. The centring code puts the sampling edge at the middle of the bit from the measured delays of rx_amp, dqs_gate, ctr_delay and dsk_delay, the sampler trims come from the offset search, and the phase trim matches the detector's data amplifier. The centring detector runs in the lane and its word decisions are counted, but they steer nothing yet. The far-end drivers are ideal sources behind 40 Ω, and the strobe drivers are disconnected between bursts by a bench switch.
