rdphy read path
===============

rdphy is the read path of an LPDDR-style PHY in IHP SG13G2 1.2 V CMOS. It receives one byte (DQ0 to DQ7 and the differential strobe DQS_t/DQS_c) at 1.6 Gb/s per pin over 2 mm of interposer line, from 0 to 105 °C with VDD from 1.14 to 1.26 V. The far end forwards the strobe at 800 MHz, edge-aligned with the data, and each strobe edge samples one bit (UI 625 ps).

The strobe passes a self-biased receiver (rx_amp), a latch clock gate (dqs_gate) and a common 8-bit centring delay (ctr_delay). Each bit has a 5-bit deskew delay (dsk_delay) whose CLK and CLKB clock an even and an odd StrongARM sampler with 5-bit offset trims, and a flop deserialiser brings each bit down to eight lines at 200 MHz. The strobe is centred by a half-rate triwave Hogge phase detector (pd_core) on DQ0, with its own data amplifier, a phase-trim delay, a word timer (pd_timer) and a trimmed comparator. rx_vref supplies VREF to the samplers and VREFPD to the detector. The logic (rdphy_ctrl, SystemVerilog) trains every code over read bursts and then tracks the strobe with the detector's word decisions.

.. code-block:: text

    DQS_t/c --+-[rx_amp]--[dqs_gate]--[ctr_delay]--+--> 7 x dsk_delay (DQ1 to DQ7)
              +-[dqs_park]            ^ GATE_EN      |
    DQ0 -----------------------------+              v
                                     |       [dsk_delay]-- CLK/CLKB --+--> sampler (even) --+
                                     +--------------------------------+--> sampler (odd)  --+-[deser]-- Q0..Q7, RCLK
                                     +-[rx_amp]-- D --[pd_core]<------+--[dsk_delay] (phase trim)
                                                          | VINT
                                                          +-[sampler]-- DEC
    VDD --[rx_vref]-- VREF, VREFPD             pd_timer on the detector clock: EN, CMP, RST

The transistor lane holds DQ0 with the whole strobe path, and the seven other bits appear as their deskew input stages on the strobe. The logic and the model cover the whole byte.

Operation
---------

Read bursts
~~~~~~~~~~~

Reads arrive as bursts of 16 or 32 bits (BL16, BL32). Between bursts the far end releases the strobe, and dqs_park holds it at a static low (DQS_t low, DQS_c high), so the strobe path sees no edges. A burst starts with a preamble of 8 UI in which the strobe toggles, then the data bits follow, and the strobe toggles for a postamble of 8 UI before it stops low. A burst therefore carries 32 (BL16) or 48 (BL32) strobe edges. The strobe path from the pad to the sampler clock is several UI long (5, 7 and 4 UI in the lane at typ, slow and fast with the trained codes) and must stay inside the preamble. The samples of the leading preamble edges are dropped. The number dropped is fixed by the codes, so the framing is the same in every burst.

Bursts can follow one another seamlessly or with an idle gap. The gap is the idle strobe time from the last postamble edge to the first preamble edge of the next burst, and it is one UI shorter than the distance between those edges. Read commands are placed on the 100 MHz clk in half-cycle steps (rd_phase), and the data gap between two bursts is a multiple of 8 UI.

.. list-table::
   :header-rows: 1

   * - Next read after a BL32 read
     - Data gap
     - Idle strobe
     - Gate
   * - 2 clk
     - 0 (seamless)
     - none
     - stays open
   * - 2.5 clk
     - 8 UI
     - none
     - read not issued
   * - 3 to 5.5 clk
     - 16 to 56 UI
     - up to 40 UI
     - stays open, codes hold
   * - 6 clk or more
     - 64 UI or more
     - 48 UI or more
     - shuts, codes move

After a BL16 read every entry is one clk earlier. A request that would leave a data gap of 8 UI, or overlap the previous burst, is not passed to the memory (cmd_read stays low).

The deserialiser counts samples from the first CLK rise after GATE_EN rises (sample 0) and presents each group of eight samples on Q0 to Q7 in time order, Q0 earliest. RCLK rises once a group is on the outputs, and the logic captures Q on RCLK falling. Each sample is captured a whole strobe period after its own sampling edge, because the sampler's clock to Q at slow is longer than one UI. The group that holds the last data bit is captured inside the postamble, and the outputs hold after the strobe stops.

Strobe gate
~~~~~~~~~~~

dqs_gate is transparent only while the strobe is low, so GATE_EN may rise anywhere in the idle gap without a runt pulse. GATE_EN rises GATE_DELAY clk cycles after the read command, one cycle later when GATE_HALF is set and the read is in the second half of clk. GATE_DELAY and GATE_HALF are set from the memory's read latency so that GATE_EN rises 4 to 12 UI before the first far-end preamble edge of a read with cmd_phase low. A read with cmd_phase high then also finds the gate open 4 to 20 UI before its first edge.

The gate stays open for the burst's length in clk cycles (one for BL16, two for BL32) plus GATE_LEN cycles, and it is held open through seamless reads and short gaps. With GATE_LEN at its reset value of 3, GATE_EN falls 13 to 29 UI after the last far-end strobe edge. It must fall at least 13 UI after that edge, so that the last data group has been captured. GATE_EN moves in 16 UI steps with an unknown phase to the strobe, so the gate shuts and reopens only in gaps of at least 48 UI. In a gap of exactly 48 UI it rises again 29 to 45 UI after the last edge. GATE_EN also releases the deserialiser's divider and pd_timer, which are held in reset while it is low.

Every code (centring, deskew, phase trim, the trims, CAL and HOLD) is held in a shadow register and copied to the analog side on the clk edge that takes GATE_EN low or while it is low, never while it is high, so no edge is ever inside a delay line whose load moves. The word former's bit offset changes with the first group of the next gate opening.

Training
~~~~~~~~

Before training, LIMIT is left at its reset value (255) on a chip of any corner, because the logic sets TOP itself at alignment; RATIO is written with sixteen times the centring step over the deskew step, taken from the delay tables, and GATE from the read latency. Writing CTRL with START set begins training. TRIM_INVERT is left clear, because a higher trim code raises the trip point of every sampler and of the detector's comparator. While training runs, the logic issues its own reads and ignores rd_cmd. Each of its gate openings is nine seamless BL32 reads (five while a sampler is trimmed), and each step waits for the gate to shut before the codes move. The memory must return PRBS7 (x^7 + x^6 + 1) on every DQ, running on through seamless bursts, and DQ0's pattern must start from state 0x7F at the first burst of every gate opening. The checkers of the other bits align themselves after any gap.

1. Offset. CAL and HOLD are asserted. CAL ties each sampler's input to VREF, and the seventeen comparators are trimmed one after another by successive approximation from code 16, each lane's even and then its odd sampler, and the detector's comparator last. A sampler takes 64 decisions a bit, four from each group of a FIFO pop, and a majority of low decisions (high ones with TRIM_INVERT set) clears the bit. The resulting code is then evaluated again and moved by one toward balance, and that neighbour is kept only if its decisions balance better. The detector's comparator is searched the same way, one decision a detector word, with EN held low by HOLD (see Detector trim in place). A comparator whose decisions stay one-sided at either end of its range (code 0 or 31, or 0 or 127 for the detector's seven-bit code from 64) stops training with OFFSET_RANGE. The step's time-out is TIMEOUT_OFFSET.
2. Sweep. With the loop open, the centring code steps up from 0 by one code a gate opening, and the PRBS7 checkers count errors over 16 words at each code. The sweep ends when every lane has a whole pass window and DQ0 has reached the rising edge of its next window, or at code 255. One UI in codes (UI_CODES) is the distance between DQ0's two rising edges. DQ0's window centre is moved by whole UI to the lowest code of at least 24, and each other lane's deskew code is 16 plus its centre's distance from DQ0's (within half a UI) scaled by RATIO/16. DQ0 keeps deskew code 16. A missing window, a missing second DQ0 edge or a centre within 8 codes of TOP stops training with NO_WINDOW, and a deskew code outside 0 to 31 with DESKEW_RANGE. The step's time-out is TIMEOUT_SWEEP.
3. Alignment. At the centre code, DQ0's first word of a gate opening is compared with the head of the PRBS7 pattern at bit offsets 0 to 8. The match sets the word former's bit offset (OFFSET) and the top of the centring range in use (TOP). No match stops training with ALIGN. This step shares the sweep's time-out.
4. Phase trim. The phase-trim code is searched by successive approximation from code 16 until the detector's decisions balance at the trained centre, with 32 counted words a bit (words with at least MIN_TRANS admitted DQ0 transitions). A late majority clears the bit. A search that ends at code 0 or 31 stops training with PHASE_RANGE. The step's time-out is TIMEOUT_PHASE.

Training then ends in DONE, TRAIN_WORDS holds its length in words, and tracking starts if TRACK is set. Each time-out counts words of 16 UI, which are clk cycles, from the start of its step.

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
   * - 4
     - OFFSET_TIMEOUT
     - the offset step ran past TIMEOUT_OFFSET
   * - 5
     - SWEEP_TIMEOUT
     - the sweep or the alignment ran past TIMEOUT_SWEEP
   * - 6
     - NO_WINDOW
     - the sweep found no whole window on a lane, no second DQ0 window, or no DQ0 centre clear of the guard
   * - 7
     - DESKEW_RANGE
     - a lane's window lies beyond the deskew range
   * - 8
     - ALIGN
     - DQ0's first word matches the pattern at no bit offset from 0 to 8
   * - 9
     - PHASE_TIMEOUT
     - the phase-trim search ran past TIMEOUT_PHASE
   * - 10
     - PHASE_RANGE
     - the phase-trim search ended at code 0 or 31

The status is sticky until the next START or reset.

Tracking
~~~~~~~~

pd_timer divides the detector's clock into words of 16 UI, counted from the first strobe edge after the gate opens, so word 0 holds the preamble and is held in reset. It admits the DQ0 transitions at boundaries 0 to 9 of each word, fires CMP at 14.5 UI and resets the integrator from 14.5 to 15.5 UI. The logic numbers the decisions by the detector's words, drops word 0 and the first word after any idle time, and reads a gate opening's last decision on clk after the gate shuts, from the comparator's latch. DEC high means that the strobe is late.

The filter counts only words with at least MIN_TRANS admitted DQ0 transitions (default 1). Each such word adds one for late and subtracts one for early, and when the count reaches THRESH (default 4) either way, the centring code steps by one and the count clears. A late count shortens the delay. The new code waits for the next gap in which the gate shuts, and the filter ignores every decision until a gate opening at the new code has begun (PENDING). Because a decision is a sign and empty words are skipped, the step rate per counted word does not depend on transition density.

The range guard keeps the code away from both ends. When a step would leave the code at 8 or below, and a code one UI higher lies more than 8 codes below TOP, the code moves up by UI_CODES and the word former slips by one bit (OFFSET decreases by one). When a step would leave the code within 8 of TOP, and a code one UI lower lies more than 8 codes above 0, it moves down by UI_CODES and OFFSET increases by one. A move needs UI_VALID, so it cannot happen after a reset until a sweep has measured the UI again, and OFFSET must stay within 0 to 8. STEPS counts the steps and the moves since reset.

Detector trim in place
~~~~~~~~~~~~~~~~~~~~~~

The detector's comparator is a sampler whose INP is VINT and whose INN is VREFPD, with its CAL input tied low. HOLD (the logic's pd_hold) keeps pd_timer's EN low through whole words while its CMP and RST run as in use, so the integrator sees only the reset switch's charge injection and the comparator's kick-back. The trim found this way cancels the comparator's offset together with that charge. HOLD is a static level that changes only while the gate is shut.

The comparator's trim has seven bits, where the samplers have five. Below bit 0 the sampler cell holds a half-weight leg (TH, one trim unit steered between the plus node and a dump to VDD) and a quarter-weight leg (TQ, the same with a unit of four devices in series where the others have three), which the samplers tie high. The logic searches the detector's code from 64 (code = 4·T + 2·TH + TQ, with T the 5-bit code), one decision count a bit as for the samplers. The steps about mid-code, from the characterisation deck char_sampler on the schematic, are listed below. The in-place trim of bench pd_trim (pd_core extracted) ended within 0.5 mV of balance at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Carry step 63 to 64 (mV)
     - Quarter step 64 to 65 (mV)
     - Half step 65 to 66 (mV)
     - Mean step (mV)
   * - typ
     - 0.75
     - 1.13
     - 1.13
     - 1.00
   * - slow
     - 0.56
     - 0.47
     - 0.84
     - 0.63
   * - fast
     - 0.94
     - 1.50
     - 1.31
     - 1.25

Ports
-----

Byte logic (rdphy_ctrl)
~~~~~~~~~~~~~~~~~~~~~~~

Code outputs change only on the clk edge that takes gate_en low or while it is low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Domain
     - Function
   * - clk
     - in
     - 1
     -
     - controller clock, 100 MHz, free-running
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, active low
   * - addr, wdata
     - in
     - 8, 16
     - clk
     - register address and write data
   * - write, read
     - in
     - 1, 1
     - clk
     - register write and read strobes
   * - rdata
     - out
     - 16
     - clk
     - register read data, valid from the cycle after read
   * - rd_cmd, rd_bl32, rd_phase
     - in
     - 1, 1, 1
     - clk
     - read request from the controller, BL32 when rd_bl32 is high, in the second half of clk when rd_phase is high, ignored while training
   * - cmd_read, cmd_bl32, cmd_phase
     - out
     - 1, 1, 1
     - clk
     - read command to the memory, one cycle after the request
   * - rclk
     - in
     - 1
     -
     - DQ0's RCLK, strobe/4, running only during reads
   * - group_q
     - in
     - 64
     - rclk
     - the eight lanes' deserialiser outputs, lane i's Q0 to Q7 on bits 8i to 8i+7, captured on rclk falling
   * - dec
     - in
     - 1
     - asynchronous
     - detector decision (DEC), synchronised inside
   * - gate_en
     - out
     - 1
     - clk
     - strobe gate enable (GATE_EN)
   * - cal, pd_hold
     - out
     - 1, 1
     - clk
     - sampler calibration (CAL) and detector hold (HOLD)
   * - centre_code
     - out
     - 8
     - clk
     - centring code (C0 to C7)
   * - deskew_code
     - out
     - 40
     - clk
     - deskew codes, lane i on bits 5i to 5i+4
   * - phase_code
     - out
     - 5
     - clk
     - phase-trim code (P0 to P4)
   * - trim_even, trim_odd
     - out
     - 40, 40
     - clk
     - even and odd sampler trims, lane i on bits 5i to 5i+4
   * - trim_pd
     - out
     - 7
     - clk
     - detector comparator trim (TP0 to TP6)
   * - word_valid
     - out
     - 1
     - clk
     - word_data holds a data word, for the clk cycle that pops its pair of groups from the read FIFO
   * - word_data
     - out
     - 128
     - clk
     - lane i's 16-bit word on bits 16i to 16i+15, oldest bit in bit 16i
   * - status, busy
     - out
     - 4, 1
     - clk
     - training status code and training in progress

Lane (rx_lane)
~~~~~~~~~~~~~~

Codes are static CMOS levels, bit 0 is the LSB, and code 0 is the shortest delay or the most negative trim. The lane's supplies are split by share for the energy figures, and on the chip they are one VDD.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Domain
     - Function
   * - DQ
     - in
     - 1
     - pad
     - DQ0 pad, unterminated, compared with VREF (0.6 V at nominal supply)
   * - DQST, DQSC
     - in
     - 2
     - pad
     - strobe pad pair, held low between bursts by dqs_park
   * - GATE_EN
     - in
     - 1
     - clk
     - opens the strobe gate, releases the deserialiser's divider and pd_timer
   * - C0 to C7
     - in
     - 8
     - static
     - centring code, common to the byte
   * - D0 to D4
     - in
     - 5
     - static
     - DQ0's deskew code
   * - P0 to P4
     - in
     - 5
     - static
     - phase-trim code of the detector's clock
   * - TE0 to TE4, TO0 to TO4, TP0 to TP6
     - in
     - 17
     - static
     - trims of the even sampler, the odd sampler and the detector's comparator
   * - CAL
     - in
     - 1
     - static
     - ties INP to INN in both samplers (the detector's comparator has CAL tied low)
   * - HOLD
     - in
     - 1
     - static
     - holds the detector's EN low through whole words
   * - Q0 to Q7
     - out
     - 8
     - RCLK
     - deserialised group, Q0 earliest
   * - RCLK
     - out
     - 1
     -
     - group clock, strobe/4, low while the gate is shut
   * - DEC, DECB
     - out
     - 2
     - asynchronous
     - the detector's word decision and its complement, DEC high when the strobe is late
   * - VDD_BIT, VDD_STB, VDD_CTR, VDD_REF
     - supply
     - 4
     -
     - DQ0's own cells, the strobe path, the centring detector and the reference
   * - VDD_LOAD
     - supply
     - 1
     -
     - the other seven bits' deskew input stages, not counted in the energy
   * - VSS
     - supply
     - 1
     -
     - ground

Register map
------------

Registers sit on a synchronous bus on clk. A write takes addr and wdata in the cycle in which write is asserted, and rdata holds the addressed register from the cycle after read is asserted. Unlisted addresses read 0. The code registers (0x10 to 0x2F) can be written only with MANUAL set and training idle. The centring loop still runs after a DONE training while TRACK is set, so TRACK must be cleared before CENTRE or OFFSET is written.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Function
   * - 0x00
     - CTRL
     - 0 START, 1 TRACK, 2 MANUAL, 3 TRIM_INVERT
     - 0x0002
     - rw
     - START (write 1 to train, reads 0), TRACK (centring loop after training), MANUAL (code registers writable), TRIM_INVERT (the offset search clears a bit on a majority of high decisions, for comparators whose trip point falls as the trim code rises)
   * - 0x01
     - STATUS
     - 3:0 status, 4 BUSY, 5 UI_VALID, 6 PENDING
     - 0x0000
     - r
     - training status code, training in progress, UI_CODES measured since reset, a centring step waits for a gap
   * - 0x02
     - GATE
     - 3:0 GATE_DELAY, 7:4 GATE_LEN, 8 GATE_HALF
     - 0x0034
     - rw
     - clk cycles from the read command to GATE_EN rising (1 to 8), clk cycles the gate stays open past the burst, one cycle later for a read with cmd_phase high
   * - 0x03
     - FILTER
     - 3:0 THRESH, 7:4 MIN_TRANS, 12:8 RATIO
     - 0x0C14
     - rw
     - net decisions for a centring step, admitted DQ0 transitions for a word to count, centring step over deskew step in sixteenths
   * - 0x04
     - LIMIT
     - 7:0
     - 0x00FF
     - rw
     - highest centring code allowed; the reset value suits every corner, and a lower one only lowers TOP
   * - 0x05
     - TOP
     - 7:0
     - 0x00FF
     - r
     - upper end of the centring range in use, the lower of LIMIT and the trained centre plus UI_CODES for each sample dropped at alignment (OFFSET) but one, plus UI_CODES/8 (0 if none is dropped); in the model TOP is 228, 55 and 255 at typ, slow and fast, a strobe latency of 7.64, 7.78 and 5.84 UI
   * - 0x06
     - TIMEOUT_OFFSET
     - 15:0
     - 0x2000
     - rw
     - time-out of the offset step in words
   * - 0x07
     - TIMEOUT_SWEEP
     - 15:0
     - 0x4000
     - rw
     - time-out of the sweep and alignment in words
   * - 0x08
     - TIMEOUT_PHASE
     - 15:0
     - 0x1000
     - rw
     - time-out of the phase-trim step in words
   * - 0x09
     - UI_CODES
     - 7:0
     - 0x0000
     - r
     - one UI in centring codes, from the sweep
   * - 0x0A
     - STEPS
     - 7:0 steps, 15:8 moves
     - 0x0000
     - r
     - centring steps and one-UI moves since reset
   * - 0x0B
     - ERRORS
     - 15:0
     - 0x0000
     - r, write clears
     - lane words in which a PRBS7 checker found an error, saturating, and a write clears it and WORDS
   * - 0x0C
     - WORDS
     - 15:0
     - 0x0000
     - r, write clears
     - words checked, saturating, and a write clears it and ERRORS
   * - 0x0D
     - TRAIN_WORDS
     - 15:0
     - 0x0000
     - r
     - length of the last training in words
   * - 0x10
     - CENTRE
     - 7:0
     - 0x0000
     - rw
     - centring code
   * - 0x11
     - OFFSET
     - 3:0
     - 0x0008
     - rw
     - word former bit offset, the sample that holds bit 0 (0 to 8)
   * - 0x12
     - PHASE
     - 4:0
     - 0x0010
     - rw
     - phase-trim code
   * - 0x13
     - TRIM_PD
     - 6:0
     - 0x0040
     - rw
     - trim of the detector's comparator
   * - 0x18 to 0x1F
     - DESKEW0 to DESKEW7
     - 4:0
     - 0x0010
     - rw
     - deskew code of DQ0 to DQ7
   * - 0x20 to 0x27
     - TRIM_EVEN0 to TRIM_EVEN7
     - 4:0
     - 0x0010
     - rw
     - trim of the even sampler of DQ0 to DQ7
   * - 0x28 to 0x2F
     - TRIM_ODD0 to TRIM_ODD7
     - 4:0
     - 0x0010
     - rw
     - trim of the odd sampler of DQ0 to DQ7

Codes
-----

The delay figures come from the delays bench in the last clean CI run (schematic, each line loaded by its next stage, every code reached from the one before it as the logic reaches it). The trim figures come from the committed block parameter files (``python3 -m model.make_blocks``, schematic with pd_core extracted), which characterise the nominal sampler without mismatch. The phase trim is a dsk_delay and the detector's comparator is a sampler, so each shares its cell's figures, but neither has been measured on its own load.

.. list-table::
   :header-rows: 1

   * - Code
     - Bits
     - Figure
     - typ
     - slow
     - fast
   * - centring (C0 to C7)
     - 8
     - delay at code 0, range to code 255 (ps)
     - 2180, 1860
     - 3013, 2512
     - 1619, 1339
   * -
     -
     - mean step, least step (ps), largest step over the deskew's
     - 7.3, 6.2, 0.87
     - 9.9, 6.5, 0.83
     - 5.3, 4.7, 0.97
   * - deskew (D0 to D4) and phase trim (P0 to P4)
     - 5
     - delay at code 0, range to code 31 (ps)
     - 475, 296
     - 657, 394
     - 350, 216
   * -
     -
     - mean, least and largest step (ps)
     - 9.5, 8.2, 11.7
     - 12.7, 10.2, 16.4
     - 7.0, 6.2, 8.3
   * - sampler trims (TE, TO) and detector trim (TP)
     - 5
     - input offset at code 0, 16 and 31 (mV)
     - −102.4, +3.5, +59.6
     - −57.4, +2.0, +39.4
     - −151.9, +4.2, +73.1
   * -
     -
     - mean step (mV a code), untrimmed sigma of ten copies of one seed (mV)
     - 5.23, 6.2
     - 3.12, 5.9
     - 7.26, 6.6
   * - centring code limit
     -
     - largest code with the strobe latency inside the 8 UI preamble
     - 255
     - 68
     - 255

The input's transmission gates are 2 µm wide. At ss, 1.14 V, 0 °C each device has only VDD/2 of gate drive, and 1.5 µm gates left about 8 mV of the previous input on PLUS a period later; 3 µm gates loaded DQ0 enough to move the detector's phase at fast past its row. Each trim unit is three 0.15 × 0.13 µm devices in series whose gates sit at 0.66 VDD, set inside the sampler by a rhigh divider (3.7 µA at typ) with an 8 × 8 µm gate as its decoupling. Where the input pair is weak (slow, low supply, cold) that bias gives the units more drive against the pair than VREF would, so the trim's reach in mV changes about twofold over process, supply and temperature. ``make trim-crossings`` runs bench trim_reach at every crossing of 1.14 and 1.26 V, 0 and 105 °C with typ, slow and fast transistors; on this circuit every crossing gave a positive cover margin (least +20.0 mV at ss, 1.14 V, 105 °C; +23.2 mV at ss, 1.14 V, 0 °C) and none of its 360 offset searches ended at a range end, with untrimmed sigmas of 4.9 to 7.7 mV from 30 copies of one seed, and row trim_reach_cold holds the slow process's 1.14 V, 0 °C crossing in CI. The characterisation gives each sampler copy an inv_4 of its own, loaded by the deserialiser's clock buffer and 10 fF of wire, as one sampler's CLK is in rx_bit. The trim steps are larger below code 16 than above it, and the mean step is (offset at 31 less offset at 0)/31. The sigma comes from the ten mismatch copies of one seed (seed 1), and so can understate the spread. The code-0 delays in the parameter files, taken behind the strobe path with the samplers as load, read 2219, 3056 and 1669 ps (centring) and 495, 694 and 366 ps (deskew) at typ, slow and fast.

The codes trained on the model for the lane in the last clean CI run were as below.

.. list-table::
   :header-rows: 1

   * - Code
     - typ
     - slow
     - fast
   * - centring
     - 48
     - 40
     - 100
   * - DQ0 deskew
     - 16
     - 16
     - 16
   * - phase trim
     - 23
     - 26
     - 21
   * - even and odd trims (5 bits), detector trim (7 bits)
     - 15, 15, 64
     - 15, 15, 64
     - 16, 16, 64

Results
-------

Every figure below comes from the last clean CI run (``signoff run`` on signoff/rdphy.toml and signoff/pd_core.toml in a fresh clone) unless its row says otherwise. pd_core is drawn, and every bench that holds it simulates its extracted netlist (wiring capacitance only). The other blocks are schematic netlists with estimated wire loads. Corners are typ (tt, 1.20 V, 25 °C), slow (ss, 1.14 V, 105 °C, wcs passives) and fast (ff, 1.26 V, 0 °C, bcs passives).

At each corner the lane bench characterises the blocks, trains the logic in Icarus on that parameter file and runs the transistor lane with the codes found. The lane carries 128 PRBS7 bits a corner in two seamless pairs of BL32 bursts, with both aggressors toggling, DQ0 20 ps late against the strobe at the far end, and one gate close and reopen in a 48 UI gap. The far-end drivers are behavioural sources behind 40 Ω with 60 ps edges, and the strobe drivers are connected to the pads only during bursts by a bench switch. A run of 128 bits proves no low error rate, and ngspice's devices are noiseless in transient.

The model's estimates assume 2 ps rms random jitter and the sampler's input-referred noise from its .noise run (1.45, 1.27 and 1.26 mV rms at typ, slow and fast), read at 1e-12 with the aggressors' phase swept over one UI and the worst kept. Each sampler phase is read with the corner's measured duty error.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Source
   * - PRBS7 bit errors (prbs_errors, prbs_errors_typ)
     - 0
     - 0
     - 0
     - 0
     - lane
   * - PRBS7 bits compared (prbs_bits, prbs_bits_typ)
     - ≥ 127
     - 128
     - 128
     - 128
     - lane
   * - sampling margin at the sampler input (sampling_margin)
     - ≥ 125 ps at slow
     -
     - met
     -
     - lane
   * - model against the lane's eye, larger error (model_agreement)
     - ≤ 20%
     - 0.4%
     - 0.3%
     - 0.4%
     - lane and model
   * - receive energy per DQ bit, shares included (energy_per_bit, stretch)
     - ≤ 3 pJ/bit at typ
     - 1.08 pJ/bit
     - 0.95 pJ/bit
     - 1.28 pJ/bit
     - lane
   * - phase-detector lock from eye centre at densities 0.05, 0.1, 0.2, 0.35, 0.5 (pd_lock)
     - ±30 ps at slow
     -
     - no lock placed: the fit's residual is 21.7, 17.4, 26.5, 32.9 and 32.7 mV rms against 2 mV (missed)
     -
     - pd_core extracted, pd_timer and comparator schematic
   * - sampler offset after trim, mean ± 3σ of 30 samples (sampler_offset)
     - within ±15 mV
     - −11.1 to +8.1 mV
     - −10.8 to +8.9 mV
     - −11.7 to +7.1 mV
     - schematic
   * - samplers whose offset search, the logic's with TRIM_INVERT clear, ends one-sided at a range end (trim_range_end)
     - 0 of 30
     - 0
     - 0
     - 0
     - schematic
   * - detector comparator's in-place trim ending one-sided at a range end, the logic's search with TRIM_INVERT clear (pd_trim_range_end)
     - 0
     - 0
     - 0
     - 0
     - pd_core extracted, comparator schematic
   * - sampler trim's least reach either side of code 16 in rx_bit beyond the mean and three upper sigmas (95%) of 30 untrimmed offsets, at ss, 1.14 V, 0 °C (trim_reach_cold)
     - ≥ 0 mV
     -
     - +23.2 mV (reach 70.0 and 54.0 mV; mean −0.47 mV, sigma 7.71 mV, upper 9.87 mV, from 30 copies of one seed)
     -
     - schematic
   * - of the same 30 samples, offset searches under CAL ending one-sided at a range end (trim_range_end_cold)
     - 0
     -
     - 0
     -
     - schematic
   * - largest deskew step (deskew_step)
     - ≤ 20 ps
     - 11.7 ps
     - 16.4 ps
     - 8.3 ps
     - schematic
   * - deskew range (deskew_range)
     - ≥ 200 ps
     - 296 ps
     - 394 ps
     - 216 ps
     - schematic
   * - least deskew step (deskew_monotonic)
     - ≥ 0 ps
     - 8.2 ps
     - 10.2 ps
     - 6.2 ps
     - schematic
   * - centring range (centre_range)
     - ≥ 625 ps
     - 1860 ps
     - 2512 ps
     - 1339 ps
     - schematic
   * - largest centring step over largest deskew step (centre_step)
     - ≤ 1.0
     - 0.87
     - 0.83
     - 0.98
     - schematic
   * - least centring step (centre_monotonic)
     - ≥ 0 ps
     - 6.2 ps
     - 6.5 ps
     - 4.7 ps
     - schematic
   * - eye height at the receiver input at 1e-12 with crosstalk (eye_height)
     - ≥ 150 mV
     - 379.3 mV
     - 381.7 mV
     - 381.9 mV
     - model, estimate
   * - centring settle from 0.4 UI at density 0.1, worst of 20 seeds (centring_settle)
     - ≤ 2,000 words
     - 436
     - 304
     - 592
     - model
   * - logic bench failures, cases run (logic_failures, logic_cases)
     - 0, ≥ 3
     - 1 (i_gaps, missed), 15
     -
     -
     - RTL in Icarus, model in the loop
   * - logic output bits unknown after reset (reset_unknowns)
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - pd_core up current less down current, worst over VINT ± 150 mV (updown_match)
     - ±2%
     - +17.9% (missed)
     - +26.3% (missed)
     - +16.6% (missed)
     - pd_core extracted
   * - detector comparator residual after the in-place trim (pd_trim_residual)
     - ±2 mV
     - +0.06 mV
     - −0.06 mV
     - −0.44 mV
     - pd_core extracted, comparator schematic
   * - detector comparator trim step between the codes bisected in place (pd_trim_step)
     - ≤ 3 mV
     - 1.75 mV
     - 0.88 mV
     - 1.13 mV
     - pd_core extracted, comparator schematic
   * - spread of the held words' readings (pd_held_spread)
     - ≤ 1 mV
     - 0.39 mV
     - 0.86 mV
     - 0.94 mV
     - pd_core extracted
   * - VINT's move over the half UI before the reading, lone transition at boundary 9 (pd_tail)
     - ≤ 0.5 mV
     - 0.056 mV
     - 0.117 mV
     - 0.052 mV
     - pd_core extracted
   * - reset switch off before boundary 0's p1 reaches VINT, data later than the loop holds (pd_reset_margin)
     - > 0 ps
     - 125.9 ps
     - 162.4 ps
     - 90.1 ps
     - pd_core extracted
   * - charge of a word left on VINT at the next compare (carry_pct)
     - ≤ 5%
     - 0.9%
     - 3.9%
     - 0.8%
     - pd_core extracted
   * - largest uncertainty of the rising, falling and mixed locks (pd_lock_uncertainty)
     - ≤ 5 ps at slow
     -
     - 52.1, 83.7, 11.0, 50.9, 19,685 ps (missed)
     -
     - pd_core extracted
   * - detector clock's mean phase less the characterised zero in the lane (pd_phase_zero)
     - ±10 ps
     - −18.3 ps (missed)
     - −26.5 ps (missed)
     - −9.6 ps
     - lane
   * - detector phase spread between clock edges and data senses in the lane (pd_phase_spread)
     - ≤ 10 ps
     - 44.5 ps (missed)
     - 30.4 ps (missed)
     - 19.3 ps (missed)
     - lane
   * - runt pulses at the gate output, EN across a strobe period (gate_runts)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - first strobe edge after EN rises passes in full (gate_first_edge)
     - ≥ 1
     - 1
     - 1
     - 1
     - schematic
   * - deserialiser bit-order errors over two bursts (deser_errors)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - RCLK low from the gate shutting to the next burst (deser_reset_edge)
     - ≥ 1
     - 1
     - 1
     - 1
     - schematic
   * - pd_timer edges off their UI positions (timer_positions)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - CMP rising to RST rising (timer_reset_delay)
     - ≥ 100 ps
     - 240.5 ps
     - 339.7 ps
     - 176.3 ps
     - pd_timer schematic, pd_core extracted

The first seventeen rows are the locked rows of the specification, and the others are the project's own, from the design review. Every row whose limit holds only at one corner is judged there, and its other figures are shown for reference.

Lane figures
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - eye at the sampler input, lane then model, height (mV) and width (ps)
     - 400.7, 620 and 399.1, 622
     - 400.3, 611 and 399.1, 612
     - 400.4, 610 and 399.1, 612
   * - sampling clock duty error, mean (least to most) (ps)
     - −28.1 (−32.5 to −24.1)
     - −22.2 (−25.2 to −19.7)
     - −24.0 (−30.2 to −17.5)
   * - strobe latency, pad to sampling edge (UI)
     - 5
     - 7
     - 4

The sampling margins and the lane's detector-word counts are not given, because the same netlists run in plain ngspice with the kit's corner libraries placed the sampling edges about 100 ps early of the eye centre, with other detector words, where the CI run found them near it; the row of 125 ps at slow is met in both. They return once the two runs agree. Energy is counted over the data part of each burst, with DQ0's own supply in full and the strobe, detector and reference supplies divided by eight. The eye is read over exactly the lane's data bits, on the lane's waveform and on the model's noiseless response to the same driver patterns. The duty error is the sampler clock's high time less 625 ps.

Model figures
~~~~~~~~~~~~~

These come from the model bench (``python3 -m model.bench``) in the same run, with block figures characterised at the corner. The settle figure is the worst of 20 fixed seeds from a 0.4 UI late start at transition density 0.1, over seamless BL32 pairs with the logic's own schedule, a new code being applied in the gap after the next pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - eye height at 1e-12 (mV), estimate
     - 379.3
     - 381.7
     - 381.9
   * - eye width at 1e-12 (ps), estimate
     - 587
     - 576
     - 576
   * - centring settle (words)
     - 436
     - 304
     - 592
   * - detector gain (mV/ps per transition), zero (ps), pd_core extracted
     - 0.652, +21.1
     - 0.581, +46.9
     - 0.445, −2.8
   * - detector zero for rising and falling data (ps)
     - +62.5, −20.2
     - +87.3, +6.4
     - +3.5, −9.2
   * - detector zero for even (CLK) and odd (CLKB) edges (ps)
     - +32.6, +9.7
     - +25.3, +68.5
     - +0.6, −6.2

The gain and zeros are those of the committed parameter files. A positive zero means that the detector balances with its clock late of its data eye's centre at pd_core's pins. The mixed zero weighs rising and falling data on both edges equally.

Block figures
~~~~~~~~~~~~~

The rx_vref, rx_amp and sampler figures come from those blocks' own decks in benches/ (rx_vref.sp, rx_amp.sp, sampler.sp), run at each corner on the schematic; the sampler's were taken again after its input gates went to 2 µm, by hand with the kit's corner libraries (with 3 µm gates that way it gave 409, 599 and 285 ps of clock to Q and 30.4, 27.1 and 32.6 fF with the clock low). CI does not run these three decks. The other figures come from the clean CI run.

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
   * - rx_amp, duty-cycle error, strobe and one input static (ps)
     - 2.6, 0.1
     - 8.4, 30.2
     - 8.9, 14.1
   * - dqs_gate, delay (ps)
     - 169
     - 243
     - 122
   * - sampler, clock to Q at ±10 mV (ps)
     - 418
     - 623
     - 288
   * - sampler, supply current while clocked (µA), input capacitance, clock low and high (fF)
     - 108, 23.6 and 26.4
     - 97, 19.6 and 20.7
     - 127, 26.1 and 30.5
   * - pd_core extracted, up/down mismatch at VREFPD (%)
     - +7.2
     - +14.4
     - +8.7
   * - detector comparator, in-place trim code
     - 65
     - 63
     - 67

Energy per bit
--------------

A DQ bit's energy is its own cells (dsk_delay, both samplers and the deserialiser's clock buffers) in full and one eighth of each block that the byte shares: the strobe path (dqs_park, rx_amp, dqs_gate and ctr_delay), the centring detector (its rx_amp, matching and phase-trim delays, pd_core and its comparator) and rx_vref. The shares below are VDD times each share's mean supply current while the strobe toggles (supply_ua of the committed block parameter files, schematic with pd_core extracted) times one UI. They are printed by ``python3 -m model.energy_shares``.

.. list-table::
   :header-rows: 1

   * - Share (pJ/bit)
     - typ
     - slow
     - fast
   * - the bit's own cells
     - 0.375
     - 0.312
     - 0.439
   * - strobe path, one eighth
     - 0.143
     - 0.127
     - 0.164
   * - centring detector, one eighth
     - 0.219
     - 0.195
     - 0.265
   * - reference, one eighth
     - 0.007
     - 0.006
     - 0.009
   * - total
     - 0.744
     - 0.640
     - 0.878
   * - lane, shares included (energy_per_bit)
     - 1.08
     - 0.95
     - 1.28

The characterisation simulates neither the deserialiser's flops nor pd_timer, which the lane holds, and the lane's figure is about 0.34, 0.31 and 0.40 pJ/bit higher. Both lie well inside the specification's stretch row of 3 pJ/bit.

Logic implementation
--------------------

The logic (rdphy_ctrl) is taken through the stock ihp-sg13g2 platform of OpenROAD-flow-scripts by ``tclsh flow/run.tcl`` (``make flow``, bench flow), with its constraints in flow/rdphy.sdc. It is timed after routing with the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries and a 5% derate, on one OpenRCX extraction. Synthesis maps it to 5,799 cells of the typical library (``make cells``), and the routed block below holds its clock tree and repair buffers too.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells (with clock tree, repair and hold buffers)
     - 9,100
   * - standard-cell area (fill and antenna diodes not counted)
     - 180,179 µm²
   * - worst setup slack, slow and fast
     - 0.000 ns and 0.000 ns (latches that borrow within their limit)
   * - worst hold slack, slow and fast
     - +0.220 ns and +0.049 ns (hold repair margin 0.1 ns)
   * - detailed router violations
     - 0
   * - CPU time and wall time of the flow
     - 1,094 s and 377 s (in the clean CI run, beside the other benches)

clk is 10 ns and rclk, DQ0's RCLK, 5 ns. The eight groups and DEC are constrained within 1.0 ns either side of rclk rising at the ports, which holds a lane's Q-to-RCLK spread of 0.25 ns and the lanes' RCLK spread of at most the deskew range with more than twice that to spare. The byte's floorplan must keep the eight RCLK and group routes within 0.3 ns of each other. The groups enter latches that shut on rclk falling. Crossings between clk and rclk are bounded as data paths, and the write pointer's Gray bits must reach their synchroniser within one rclk period. The code outputs, GATE_EN, CAL and HOLD leave 5 ns of the clk period to the analog side, because they move only while the gate is shut.

Layout of pd_core
-----------------

pd_core is drawn by ``layout/pd_core.py`` from the kit's transistor, rppd and cap_cmim cells and its standard cells, and the script draws every wire itself. ``make layout`` writes build/layout/pd_core.gds in about 3 s. The block measures 196.4 µm by 97.9 µm (19,230 µm²).

Two rows of standard cells at the top hold the decision latches, their multiplexers and the pulse gates. The clock inverters sit between the admit chain and the data chain, and their outputs (latch_gate_a, latch_gate_b and select) run as one spine between the two rows, each with an empty track on either side. CLK and CLKB run equal lengths to their loads. The steering pairs sit in the third row over the integrator, and each VINT drain reaches the capacitor's top plate through its own straight TopMetal1 finger of equal length. The fourth row holds the current sources, mirrored about the capacitor's axis, with a dummy at the end of each group, and the reset switch beside the capacitor. The bias block and its two decoupling capacitors form the bottom row. Substrate taps flank every NMOS group, every PMOS group has well taps at both ends, and each steering PMOS pair has a well of its own, tied to its tail.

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

The checks come from ``signoff run signoff/pd_core.toml`` (kind analog) in the last clean CI run. Only wiring capacitance is extracted, and pd_core's schematic carries no estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout decks (antenna and density rules not run)
     - 0 errors
   * - LVS, Magic and netgen
     - 698 devices and 9 ports match
   * - extraction
     - 1,167 fF of wiring
   * - layout fault reset_drain_via (the reset switch's drain stack stops at Metal5)
     - caught by LVS

Plots
-----

``make plots`` redraws every plot below except the lane's eye, which needs a lane run's probes file.

.. list-table::
   :header-rows: 1

   * - Plot
     - Content
     - Command
   * - channel.png
     - \|S21\| of the channel model alone and with its neighbours and pads, and crosstalk from an aggressor at either end of DQ, 50 Ω ports
     - ``python3 -m model.plot_channel``
   * - lane_eye.png
     - DQ0 less VREF at the sampler input, folded on both sampling clocks, lane at typ with trained codes
     - ``python3 benches/plot_eye.py PROBES``
   * - bathtub.png
     - model margin to the middle of the swing against sampling phase at error rates from 1e-3 to 1e-12, typ, worst aggressor phase
     - ``python3 -m model.plot_bathtub``
   * - training_trace.png
     - model centring code against words read from a 0.4 UI late start at density 0.1, seed 1, at each corner
     - ``python3 -m model.plot_training``
   * - pd_core_layout.png
     - drawn layers of pd_core with a 50 µm scale bar
     - ``make layout-plot``

PROBES is the probes file of a lane run (build/signoff/rdphy/spec/lane/typ/lane/probes.txt). The present lane_eye.png comes from the lane run at typ of the last clean CI run (trained codes, pd_core extracted, the data path schematic). The training trace starts each corner from code 128 or from the corner's centring code limit where that is lower (68 at slow), as the model bench's settle figure does.

.. image:: channel.png
   :width: 80%

.. image:: lane_eye.png
   :width: 70%

.. image:: bathtub.png
   :width: 70%

.. image:: training_trace.png
   :width: 70%

.. image:: pd_core_layout.png
   :width: 100%

Known limits
------------

The detector does not yet meet its rows. The lock bench fits every lock word's integrator reading on its rising and falling transitions, and with the present core that fit leaves a residual of 17 to 33 mV rms at slow against its 2 mV bound, with every admitted sequence complete before the reading, because a word's reading depends on each transition's sense and clock edge and on the transitions' spacing. The bench so places no lock that it can vouch for at any density, and rows pd_lock and pd_lock_uncertainty stay open. Its up and down currents differ by up to +26.3% over VINT's swing against 2%, and rising and falling data lock 82.7, 80.9 and 12.7 ps apart at typ, slow and fast, and even and odd edges 22.9, 43.2 and 6.8 ps. The zero moves with the corner (+21.1, +46.9 and −2.8 ps), because the widths of the steering pulses from the kit's cells depend on the data's direction and the clock phase. In the lanes of the clean CI run, the trained phase trim leaves the detector 18.3, 26.5 and 9.6 ps early of its zero at typ, slow and fast (row pd_phase_zero, within ±10 ps, met at fast alone), and its phases spread by 44.5, 30.4 and 19.3 ps between clock edges and data senses (row pd_phase_spread, at most 10 ps).

The trained codes hold only near the supply at which they were trained, so training must be run again after the supply moves, until the detector meets its lock row. The strobe path's delay at a held code moves by about 50 ps per 10 mV of supply, and a lane trained at 1.20 V and run at 1.26 V with the typ codes held (tt, 25 °C) read 56 of 128 bits wrong at the trained framing (a scratch lane run, not part of CI); the centring loop, which would follow such a move, rests on the detector, whose lock row is open.

In the CI run the lane's detector disagrees with the model's prediction for the same words at every corner, because its clock sits later at pd_core's pins than the model places it. A centring loop closed on this detector on transistors would move the samplers early of the point that the model trained.

pd_core's p1 enable reaches its gate 883, 621 and 451 ps after edge 15 at slow, typ and fast (bench pd_timer), through the same kinds of cell as the data's own path to the p1 pulse. A boundary-0 transition whose data lie more than +73, +143 and +178 ps late of the detector clock at pd_core's pins (bench pd_trim, the charge word's phase plus the enable's lead) starts its p1 pulse before the enable, so the front of that pulse is cut. At slow that limit lies within 30 ps of the rising data's zero (+87.4 ps in the characterisation of the clean CI run), so a loop resting late of the zero loses part of every boundary-0 p1. The enable's path belongs to the detector's redesign.

The sampling clock's duty error is −22 to −28 ps in the lane against the plan's 10 ps, and the model and the timing budget carry it. rx_amp's duty error with one input static, as in the detector's data path, is 30 ps at slow and 50 ps at ss, 1.14 V, 0 °C. dqs_gate takes 243 ps at slow against the plan's 120 ps, and the sampler's clock to Q is 623 ps at slow against 300 ps, which the 8 UI preamble and the deserialiser's one-period capture absorb. The sampler's trim step is 3.1 to 7.3 mV a code on average over its range (committed parameter files) and 2.8 to 5.6 mV about code 16 over the twelve crossings of supply and temperature (scratch decks), against the plan's 2.5 mV, and the offset after trim still meets its row. The detector's comparator has its own seven-bit trim with steps of at most 1.50 mV. The deskew range at fast is 216 ps and the centring range 1339 ps, against the plan's 230 ps and 1450 ps, while the specification's 200 ps and 625 ps are met. The delays bench measures every step of centring section 1 and every carry, not all 256 codes.

At ss, 1.14 V, 0 °C, inside the specification's range but not a locked corner, the lane found no operating point through its bench with the odd sampler's trim at 19, in a run made before the sampler's trim bias and its present input gates and not repeated since. The circuit had a valid state there, and a lane with the trims loaded after the operating point carried 128 bits with no error. In a scratch deck of that earlier sampler at the same crossing, 3 of 21 reads within about 10 mV of its trip point stayed undecided in the half period; bench trim_reach there now leaves 11 of its 480 reads undecided, and its 30 offset searches end inside the trim's range. Where KLU finds the lane's operating point only through ngspice's transient from zero, or not at all (at slow in an earlier clean CI run; in the last one KLU found it at every corner), the bench starts its transient from the operating point that the Sparse solver finds.
