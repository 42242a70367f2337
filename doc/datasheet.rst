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

LANE_TABLE

Block results
-------------

BLOCK_TABLE

Known limits of the first lane
------------------------------

The first lane takes its codes from block runs at the same corner, not from training, because the logic and the model are not built yet. The centring code puts the sampling edge at the middle of the bit from the measured delays of rx_amp, dqs_gate, ctr_delay and dsk_delay, the sampler trims come from the offset search, and the phase trim matches the detector's data amplifier. The centring detector runs in the lane and its word decisions are counted, but they steer nothing yet. The far-end drivers are ideal sources behind 40 Ω, and the strobe drivers are disconnected between bursts by a bench switch.
