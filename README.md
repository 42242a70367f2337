# rdphy

rdphy is the read path of an LPDDR-style PHY in IHP SG13G2 1.2 V CMOS. It receives one byte (DQ0 to DQ7 and a differential strobe) at 1.6 Gb/s per pin over 2 mm of interposer line, from 0 to 105 °C with VDD 1.14 to 1.26 V. Clocking is half rate: each edge of the forwarded 800 MHz strobe samples one bit. The strobe passes a self-biased receiver, a latch clock gate and a common 8-bit centring delay. Each bit has a 5-bit deskew delay that clocks two trimmed StrongARM samplers, and a flop deserialiser brings each bit down to eight lines at 200 MHz. The strobe is centred by a half-rate triwave Hogge phase detector on DQ0.

The logic (rtl/, SystemVerilog) trains the byte over read bursts: it trims the offset of every sampler by successive approximation, finds each bit's deskew code and the centring code by a window sweep, searches the detector's phase trim, and then tracks the strobe with the detector's word decisions. Its codes reach the analog side only while the strobe gate is shut. The model (model/) characterises the blocks at the corner with ngspice and stands in for the analog side when the logic is trained.

```
 DQS_t/c ─┬┤rx_amp├─┤dqs_gate├─┤ctr_delay├──┬─► 7 × dsk_delay (DQ1..7)
          └┤dqs_park├           ▲ GATE_EN    │
 DQ0 ──────────────────────────────┐         ▼
                                   │   ┤dsk_delay├─ CLK/CLKB ─┬─► sampler (even) ─┐
                                   ├──────────────────────────┼─► sampler (odd)  ─┴┤deser├─ Q[7:0], RCLK
                                   └─┤rx_amp├─ D ─┤pd_core├◄──┴─┤dsk_delay├ (phase trim)
                                                   │ VINT
                                                   └─┤sampler├─ PD decision
 VDD ─┤rx_vref├─ VREF, VREFPD          pd_timer on the PD clock: EN, CMP, RST
```

## Results

Every figure below comes from the last clean CI run (`.ci/run` on a fresh clone, `signoff run signoff/rdphy.toml`), on schematic netlists with estimated wire loads; no block is drawn yet. At each corner the lane bench characterises the blocks, trains the logic in Icarus on that parameter file, and runs the transistor lane with the codes that the logic found. The lane carries 128 PRBS7 bits a corner in two seamless pairs of BL32 bursts, with both aggressors toggling and one gate close and reopen in a 49 UI gap. A short run like this proves no low error rate, and ngspice's devices are noiseless in transient. Figures marked model are estimates from the statistical model, with 2 ps rms random jitter and 0.86 mV rms input noise.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane, trained codes | 0 | 0 of 128 | 0 of 128 | 0 of 128 | schematic |
| sampling margin at the sampler input | ≥ 125 ps (slow) | 291.5 ps | 296.7 ps | 285.1 ps | schematic (the specification asks for pd_core extracted) |
| model against the lane's eye, larger error | ≤ 20% | 0.4% | 0.2% | 0.5% | model and schematic |
| energy per DQ bit, shares included (stretch) | ≤ 3 pJ/bit (typ) | 1.02 pJ/bit | 0.89 pJ/bit | 1.20 pJ/bit | schematic |
| sampler offset after trim, mean ± 3σ of 30 samples | within ±15 mV | −9.9 to +7.1 mV | −12.4 to +10.8 mV | −12.7 to +9.0 mV | schematic |
| deskew step, largest | ≤ 20 ps | 11.7 ps | 16.4 ps | 8.3 ps | schematic |
| deskew range | ≥ 200 ps | 296 ps | 394 ps | 216 ps | schematic |
| centring range | ≥ 625 ps | 1860 ps | 2512 ps | 1339 ps | schematic |
| centring step over deskew step | ≤ 1.0 | 0.87 | 0.83 | 0.97 | schematic |
| deskew and centring monotonic (least step) | ≥ 0 ps | 8.2, 6.2 ps | 10.2, 6.5 ps | 6.2, 4.7 ps | schematic |
| eye height at 1e-12 with crosstalk | ≥ 150 mV | 387.3 mV | 387.5 mV | 387.6 mV | model |
| centring settle from 0.4 UI, density 0.1 | ≤ 2,000 words | 420 | 296 | 572 | model |
| logic bench failures (cases) | 0 (≥ 3) | 0 (11) | | | Icarus, model in the loop |
| unknown output bits after reset | 0 | 0 | | | Icarus |
| phase-detector lock point | ±30 ps | not built | | | |
| flow slack and route violations | ≥ 0 ns, 0 | not built | | | |

The trained codes (centring, deskew, phase trim, and the even, odd and detector trims) were 48, 16, 25, 16, 16, 16 at typ, 41, 16, 29, 15, 15, 15 at slow and 99, 16, 22, 16, 16, 16 at fast. The sampling clock's duty error in the lane is −28.3, −21.4 and −24.1 ps, against the plan's 10 ps; the model carries it. The detector's word decisions, read as the logic reads them, disagree with the model's prediction at every corner (doc/datasheet.rst). Rows not yet met or not yet built, and plan targets still missed, stand in signoff/pending with their reasons. The datasheet has the block figures, the model's figures and the register map. Plots: doc/lane_eye.png (`python3 benches/plot_eye.py PROBES`), doc/bathtub.png and doc/training_trace.png (`make plots`), doc/channel.png.

## Run time

The last clean run of `.ci/run` (a fresh clone with shared/ beside it, HOME unset, on an 8-core machine with nothing else running) took 18.6 minutes of wall time and 99 CPU minutes (5,927 s user, 27 s system), against the plan's 140 CPU minutes for this stage. On a 2-core machine the same run would take at least 50 minutes, inside CI's 120-minute limit. signoff runs the benches and corners in parallel, one thread each, so the time of each run below is its wall time in that CI run, with up to eight runs sharing the eight cores; the lane and model benches print their own CPU time.

| Bench | a run (typ, slow, fast) | Plan |
|---|---|---|
| lane: characterisation | 164, 156, 180 CPU s | 3 minutes |
| lane: training in Icarus | 9, 7, 9 CPU s | |
| lane: transient (2,541 transistors, 142.5 ns) | 767, 742, 777 CPU s (slow from the Sparse operating point) | 15 minutes |
| lane: whole bench | 986, 1,097, 1,008 s | |
| model (characterisation, fit, eye, settle) | 184, 163, 203 s (characterisation 174, 152, 191 CPU s) | 4 minutes |
| delays (one transient a line) | 301, 356, 271 s | 6 minutes |
| sampler_offset | 3.7, 4.4, 5.5 s a sample, 30 samples a corner | 10 s a sample |
| dqs_gate, deser, pd_timer | 40 + 131 + 133, 43 + 127 + 121, 45 + 117 + 115 s | 5 minutes together |
| logic (cocotb, 11 cases) | 83 s | 2 minutes |
| reset | under 1 s | 20 s |
| make test (netlists, lint, 203 unit tests) | about 1 minute | |

CPU time moves with the load on the machine by up to a quarter between runs of the same benches. The characterisation at fast (191 s) and the three review benches at typ (304 s) are just over their budgets in this run and stand in signoff/pending. An earlier clean run, made while other simulations shared the machine, took 23.3 minutes and 110 CPU minutes, with the characterisation at 197 to 237 CPU s a corner and the review benches at about 360 s.

## Commands

| command | what it does |
|---|---|
| `make test` | builds every netlist and the channel from source and runs the unit tests; CI runs it |
| `make lane` | runs the transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make bench BENCH=delays CORNER=slow` | runs one bench at one corner |
| `make plots` | redraws the channel, bathtub and training-trace plots in doc/ |
| `python3 benches/plot_eye.py PROBES` | draws doc/lane_eye.png from the probes file of a lane run (build/signoff/rdphy/spec/lane/typ/lane/probes.txt) |
| `make lint` | parses every RTL file with Yosys read_slang and lints it with Verilator -Wall (waivers with reasons in rtl/lint_waivers.vlt); `make test` runs it |
| `make logic`, `make reset` | the cocotb logic bench and the reset test in Icarus |
| `python3 -m tb.train --params FILE --out CODES` | trains the logic in Icarus on a block parameter file and writes the codes found |
| `python3 -m model.make_blocks [typ slow fast]` | characterises each corner through signoff and writes tests/cases/blocks_CORNER.json |

`signoff` is a tool that the project needs: it is installed on the machine, and `signoff run signoff/rdphy.toml` judges every row of the specification at its corners. Its last line decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints at the end. `.ci/run` installs the Python packages, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints the pending list.

## Tools and packages

ngspice 45, xschem, Icarus Verilog 13, Verilator, Yosys (read_slang built in) and the IHP SG13G2 PDK under `$PDK_ROOT` come with the machine. Python 3.11 with the packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), all served by PyPI under their own names.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaves, netlisted into build/netlist/ at build time |
| lane/ | hand-written SPICE levels: rx_strobe, rx_bit, rx_centre, rx_lane |
| benches/ | ngspice decks, the characterisation decks (char_*), the lane bench script |
| model/ | channel model and vector fit, block characterisation, statistical eye, centring settle, model-to-lane comparison, PRBS and waveform measurements (Python) |
| rtl/ | the logic in SystemVerilog, its file list and lint waivers |
| tb/ | the cocotb logic bench with its model of the analog side, the training entry point and the reset test |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | unit tests, tests/cases/ for inputs written here (the block parameter files, written by model/make_blocks.py) |
| doc/ | datasheet, design review, design notes, and plots made by model/plot_channel.py, model/plot_bathtub.py, model/plot_training.py and benches/plot_eye.py |
