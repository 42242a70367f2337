# rdphy

rdphy is the read path of an LPDDR-style PHY in IHP SG13G2 1.2 V CMOS. It receives one byte (DQ0 to DQ7 and a differential strobe) at 1.6 Gb/s per pin over 2 mm of interposer line, from 0 to 105 °C with VDD 1.14 to 1.26 V. Clocking is half rate: each edge of the forwarded 800 MHz strobe samples one bit. The strobe passes a self-biased receiver, a latch clock gate and a common 8-bit centring delay. Each bit has a 5-bit deskew delay that clocks two trimmed StrongARM samplers, and a flop deserialiser brings each bit down to eight lines at 200 MHz. The strobe is centred by a half-rate triwave Hogge phase detector on DQ0.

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

Every figure below comes from the schematic netlists with estimated wire loads (no block is drawn yet), in the run `signoff run signoff/rdphy.toml` of the first lane, and CI repeats that run at every landing. The lane carries 128 PRBS7 bits a corner in four BL32 bursts, with both aggressors toggling and a gate close and reopen between bursts. A short run like this proves no low error rate, and ngspice's devices are noiseless in transient.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane | 0 | 0 of 128 | 0 of 128 | 0 of 128 | schematic |
| sampling margin at the sampler input | ≥ 125 ps (slow) | 271 ps | 259 ps | 262 ps | schematic (the specification asks for pd_core extracted) |
| energy per DQ bit, shares included (stretch) | ≤ 3 pJ/bit (typ) | 1.02 pJ/bit | 0.91 pJ/bit | 1.20 pJ/bit | schematic |
| sampler offset after trim, mean ± 3σ of 30 samples | within ±15 mV | −9.9 to +7.1 mV | −12.4 to +10.8 mV | −12.7 to +9.0 mV | schematic |
| deskew step, largest | ≤ 20 ps | 11.7 ps | 16.4 ps | 8.4 ps | schematic |
| deskew range | ≥ 200 ps | 296 ps | 394 ps | 216 ps | schematic |
| centring range | ≥ 625 ps | 1860 ps | 2511 ps | 1339 ps | schematic |
| centring step over deskew step | ≤ 1.0 | 0.81 | 0.78 | 0.90 | schematic |
| deskew and centring monotonic (least step) | ≥ 0 ps | 8.3, 6.2 ps | 10.3, 6.6 ps | 6.2, 4.6 ps | schematic |
| phase-detector lock point | ±30 ps | not built | | | |
| eye height at 1e-12, model agreement, centring settling | | not built | | | model |
| logic bench, reset test, flow slack | | not built | | | |

The lane's codes come from block runs at the same corner (centring code 50, 42 and 103 at typ, slow and fast, deskew 16, trims from the offset search), because the logic and the model come later. The centring detector's word decisions are counted (8 late and 0 early at typ and fast, 7 late and 1 early at slow) but steer nothing yet. Rows not yet met or not yet built stand in signoff/pending with their reasons.

## Run time

signoff runs the benches and corners in parallel. The CPU time of one run at typical, from `signoff sim` of each bench at that corner (the lane from the signoff run above):

| Bench | CPU a run | Plan |
|---|---|---|
| lane (block runs, then a 190 ns transient of 2,821 transistors) | about 29 minutes (1,765 s) | 8 minutes |
| delays (47 code pairs) | about 16 minutes (972 s) | 1 minute |
| sampler_offset | about 8 s a sample, 30 samples a corner (232 s) | 10 s a sample |
| pd_timer | about 4.5 minutes (265 s) | |
| deser | about 3 minutes (175 s) | |
| dqs_gate | about 2.5 minutes (136 s) | |

The last clean run of .ci/run (a fresh clone, HOME unset, on 8 cores) took 34 minutes of wall time, nearly all of it in `signoff run`, against an aim of 30 minutes, with 180 CPU minutes in all. signoff runs as many benches at once as the machine has cores, so on 2 cores the same run would take at least 90 minutes, inside CI's 120-minute limit but three times its aim. Its figures equal those in the table above.

## Commands

| command | what it does |
|---|---|
| `make test` | builds every netlist and the channel from source and runs the unit tests; CI runs it |
| `make lane` | runs the transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make bench BENCH=delays CORNER=slow` | runs one bench at one corner |
| `make plots` | redraws the channel plot in doc/ |
| `python3 benches/plot_eye.py PROBES` | draws doc/lane_eye.png from the probes file of a lane run (build/signoff/rdphy/spec/lane/typ/lane/probes.txt) |

`signoff` is a tool that the project needs: it is installed on the machine, and `signoff run signoff/rdphy.toml` judges every row of the specification at its corners. Its last line decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints at the end. `.ci/run` installs the Python packages, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints the pending list.

## Tools and packages

ngspice 45, xschem and the IHP SG13G2 PDK under `$PDK_ROOT` come with the machine. Python 3.11 with the packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), all served by PyPI under their own names.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaves, netlisted into build/netlist/ at build time |
| lane/ | hand-written SPICE levels: rx_strobe, rx_bit, rx_centre, rx_lane |
| benches/ | ngspice decks and the lane bench script |
| model/ | channel model, PRBS and waveform measurements (Python) |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | unit tests, tests/cases/ for inputs written here |
| doc/ | datasheet, design review, design notes, and plots made by model/plot_channel.py and benches/plot_eye.py |
