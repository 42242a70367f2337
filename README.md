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

Every figure below comes from the clean CI run of the commit that sets TOP in the logic so that LIMIT can stay at its reset value, on the sampler with 2 µm input gates (`.ci/run` on a fresh clone alone on an 8-core machine, HOME unset, `signoff run` on signoff/rdphy.toml and signoff/pd_core.toml) unless its row says otherwise. pd_core is drawn by a KLayout script and every bench that holds it simulates its extracted netlist (wiring capacitance only); the other blocks are schematic netlists with estimated wire loads. At each corner the lane bench characterises the blocks, trains the logic in Icarus on that parameter file, and runs the transistor lane with the codes that the logic found. The lane carries 128 PRBS7 bits a corner in two seamless pairs of BL32 bursts, with both aggressors toggling and one gate close and reopen in a 49 UI gap. A short run like this proves no low error rate, and ngspice's devices are noiseless in transient. Figures marked model are estimates from the statistical model, with 2 ps rms random jitter and the sampler's input noise from its .noise run (1.45, 1.27 and 1.26 mV rms at typ, slow and fast).

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane, trained codes | 0 | 0 of 128 | 0 of 128 | 0 of 128 | schematic, pd_core extracted |
| sampling margin at the sampler input | ≥ 125 ps (slow) | | met; figures withdrawn (datasheet, Lane figures) | | schematic, pd_core extracted |
| model against the lane's eye, larger error | ≤ 20% | 0.4% | 0.3% | 0.4% | model and schematic, pd_core extracted |
| energy per DQ bit, shares included (stretch) | ≤ 3 pJ/bit (typ) | 1.08 pJ/bit | 0.95 pJ/bit | 1.28 pJ/bit | schematic, pd_core extracted |
| sampler offset after trim, mean ± 3σ of 30 samples | within ±15 mV | −11.1 to +8.1 mV | −10.8 to +8.9 mV | −11.7 to +7.1 mV | schematic |
| samplers whose offset search, as the logic runs it with TRIM_INVERT clear, ends one-sided at a range end (own row) | 0 of 30 | 0 | 0 | 0 | schematic |
| sampler trim's least reach either side of code 16 in rx_bit beyond the mean and three upper sigmas (95%) of 30 untrimmed offsets, at ss, 1.14 V, 0 °C (own row) | ≥ 0 mV | | +23.2 mV (reach 70.0 and 54.0 mV; mean −0.47 mV and sigma 7.71 mV of 30 copies of one seed) | | schematic |
| of the same 30 samples, offset searches under CAL ending one-sided at a range end (own row) | 0 | | 0 | | schematic |
| detector comparator's in-place trim ending one-sided at a range end, logic's search with TRIM_INVERT clear (own row) | 0 | 0 | 0 | 0 | pd_core extracted, comparator schematic |
| deskew step, largest | ≤ 20 ps | 11.7 ps | 16.4 ps | 8.3 ps | schematic |
| deskew range | ≥ 200 ps | 296 ps | 394 ps | 216 ps | schematic |
| centring range | ≥ 625 ps | 1860 ps | 2512 ps | 1339 ps | schematic |
| centring step over deskew step | ≤ 1.0 | 0.87 | 0.83 | 0.98 | schematic |
| deskew and centring monotonic (least step) | ≥ 0 ps | 8.2, 6.2 ps | 10.2, 6.5 ps | 6.2, 4.7 ps | schematic |
| eye height at 1e-12 with crosstalk | ≥ 150 mV | 379.3 mV | 381.7 mV | 381.9 mV | model |
| centring settle from 0.4 UI, density 0.1 | ≤ 2,000 words | 436 | 304 | 592 | model |
| phase-detector lock point, far end of the rising, falling and mixed locks, densities 0.05, 0.1, 0.2, 0.35, 0.5 | ±30 ps (slow) | | fit fails at every density: residual 21.7, 17.4, 26.5, 32.9, 32.7 mV rms against 2 mV (open) | | pd_core extracted |
| largest uncertainty of the detector's locks (own row) | ≤ 5 ps (slow) | | 52.1, 83.7, 11.0, 50.9, 19,685 ps (open) | | pd_core extracted |
| detector comparator residual after in-place trim (own row) | ±2 mV | +0.06 mV | −0.06 mV | −0.44 mV | pd_core extracted, comparator schematic |
| detector comparator trim step, in place (own row) | ≤ 3 mV | 1.75 mV | 0.88 mV | 1.13 mV | pd_core extracted, comparator schematic |
| held words' spread, nothing admitted (own row) | ≤ 1 mV | 0.39 mV | 0.86 mV | 0.94 mV | pd_core extracted |
| VINT's move over the half UI before the reading, lone transition at boundary 9 (own row) | ≤ 0.5 mV | 0.056 mV | 0.117 mV | 0.052 mV | pd_core extracted |
| reset switch off before boundary 0's p1 reaches VINT (own row) | > 0 ps | 125.9 ps | 162.4 ps | 90.1 ps | pd_core extracted |
| charge left on VINT at the next compare (own row) | ≤ 5% | 0.9% | 3.9% | 0.8% | pd_core extracted |
| lane: detector clock's mean phase less the characterised zero (own row) | ±10 ps | −18.3 ps (open) | −26.5 ps (open) | −9.6 ps | schematic, pd_core extracted |
| lane: detector phase spread between clock edges and data senses (own row) | ≤ 10 ps | 44.5 ps (open) | 30.4 ps (open) | 19.3 ps (open) | schematic, pd_core extracted |
| pd_timer edges off their places, CMP to RST (own rows) | 0, ≥ 100 ps | 0, 240.5 ps | 0, 339.7 ps | 0, 176.3 ps | pd_timer schematic, pd_core extracted |
| pd_core up/down current, worst over VINT ± 150 mV (own row) | ±2% | +17.9% | +26.3% | +16.6% (open) | extracted |
| pd_core DRC (kit deck), LVS, layout fault | 0, match, caught | 0, match, caught | | | layout |
| logic bench failures (cases) | 0 (≥ 3) | 1 (15), i_gaps (open) | | | Icarus, model in the loop |
| unknown output bits after reset | 0 | 0 | | | Icarus |
| flow: worst setup and hold slack, slow and fast, 5% derate | ≥ 0 ns | setup 0.000 ns (0.000 slow, 0.000 fast); hold +0.049 ns (+0.220 slow, +0.049 fast) | | | routed logic, OpenRCX |
| flow: route violations | 0 | 0 | | | detailed router |
| faults planted and caught | 4 | 4 of 4 | | | signoff faults check |

pd_timer admits boundaries 0 to 9 of each 16 UI word, so every admitted sequence has ended on the integrator half a UI before the reading at every corner, and the reset switch is off before the next word's first pulse reaches it. The lock bench's deck now holds its step short across each reset switch turn-off, which the 50 ps step had turned into 7 mV of word-to-word pedestal, and the held words read within 0.9 mV of each other at every corner. The detector's comparator has a 7-bit trim, a half-weight and a quarter-weight leg below the sampler's own five bits, with steps of at most 1.50 mV in the characterisation. The lock bench fits every lock word's integrator reading, less the comparator's balance, on its rising and falling transitions, and at slow with the present core the fit still fails at every density, because a word's reading depends on each transition's sense, clock edge and spacing (design notes, Detector response by sense, clock parity and spacing), so the row stays open. pd_core's p1 enable cuts the front of a boundary-0 transition's first pulse when the data lie more than +73 ps late of the detector clock at slow (pd-enable-front in signoff/pending). The trained codes (centring, phase trim, detector trim) were 48, 23 and 64 at typ, 40, 26 and 64 at slow and 100, 21 and 64 at fast, with LIMIT left at its reset value. The sampling clock's duty error in the lane is −28.1, −22.2 and −24.0 ps, against the plan's 10 ps; the model carries it. pd_core's zero, from the model's characterisation of the extracted core with transitions on both clock edges and both senses, is +21.1, +46.9 and −2.8 ps with gains of 0.652, 0.581 and 0.445 mV/ps per transition, and rising and falling data lock 82.7, 80.9 and 12.7 ps apart. The logic maps to 5,799 cells of the kit's typical library (`make cells`) against the plan's 5,000, and the routed block holds 9,100 cells in 180,179 µm². Rows not yet met, and plan targets still missed, stand in signoff/pending with their reasons. The datasheet has the operation, ports, register map, codes, the block figures, the model's figures, energy by share, the layout and the plots.

### Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project and that must turn a passing item into a failing one.

| Fault | Slip | Caught by | Figure under the fault | Cost |
|---|---|---|---|---|
| reset_drain_via (pd_core.toml) | pd_core's reset switch drain stack stops at Metal5 | lvs | mismatch | 9 s of wall time |
| sampler_trim_leg | trim bit 3's switches take their gates from the wrong side of its inverter | sampler_offset | −83.8 mV at fast (3σ of 30 samples) | 613 CPU s (90 samples) |
| pd_merge_order | pd_core's first merge mux takes its latches in the wrong order, in schematic and layout alike | centring_settle (model bench) | 20,000 words, not settled, at every corner | 543 CPU s (3 model runs) |
| fifo_latch_reset | the read FIFO's latches lose their reset term | reset_unknowns | 256 unknown bits | under 1 CPU s |

The faults check of signoff/rdphy.toml took 364 s of wall time after the spec check in the clean CI run, with 1,156 CPU s in its runs.

### Release

`signoff run signoff/rdphy.toml --release` on the commit that added the flow constraints ended in SIGNOFF FAIL, as it must while rows stand open: the spec check passed 28 of 29 rows and failed on pd_lock (no lock placed at density 0.1, the rest within 30 ps), the faults check caught 3 of 3, and the lock check passed. It took 63.7 minutes of wall time and 236 CPU minutes with the CI run beside it on the same eight cores.

## Run time

A clean clone of the commit that sets TOP in the logic so that LIMIT can stay at its reset value (the sampler with 2 µm input gates), run with `.ci/run` (shared/ beside it, HOME unset) on an 8-core machine, not pinned, with only three single-deck sampler runs beside it, took 40.6 minutes of wall time and 239.4 CPU minutes, exit 0: make test 0.6 minutes (567 unit tests), signoff 40.0 minutes (rdphy spec check 33.9 minutes, faults 6.1 minutes, with signoff/pd_core.toml beside it). The spec runs cost 12,939 CPU s and the fault runs 1,156 s. The longest path was pd_trim, 21.0 to 33.9 minutes into the spec check. CPU seconds differ between machines by more than the load explains: the lane's transient at typ, 36,148 Newton iterations, took about 800 CPU s of ngspice on this machine and 1,266 s for 36,285 iterations on the slowest seen. CPU seconds are therefore compared only between runs on one machine, and the work is counted as Newton iterations (summed over every transient of a run, read from its ngspice log) times the MOSFET instances of the run's netlist. On two cores of this machine the run would take at least 120 minutes, CI's whole limit on two cores, with no margin (ci-time in signoff/pending). A clean clone of the commit after it, which adds trim_reach's retry of a stopped transient, took 38.5 minutes of wall time and 221.1 CPU minutes alone on the same machine, exit 0, with the same verdicts and row figures (make test 575 unit tests, spec check 31.8 minutes, faults 370 s; lane 843, 807 and 873 CPU s, pd_lock 3,516, pd_trim 671, 603 and 729, trim_reach 410 with no transient retried); the table gives the run before it. `make ci-time` prints the tables below from a run's build/ folder.

| Bench | CPU s a run, this commit, 8 cores (typ, slow, fast) | Newton iterations × MOSFET instances | Plan |
|---|---|---|---|
| lane (characterisation, training, operating point probe, transient and figures) | 982, 930, 1,034 | transient 36,431, 34,418, 37,872 × 2,927 = 107, 101, 111 million | 11 minutes, transient 75 million |
| model (characterisation, channel fit, eye, settle) | 191, 176, 210 | not recounted in this run | 4 minutes |
| pd_lock, slow, densities 0.05, 0.1, 0.2, 0.35, 0.5 (coarse and main process) | 4,084 in all (every run fails its fit) | 79,482 to 82,122 a density × 1,599 = 127 to 131 million | 8 minutes and 1.2 million a word |
| pd_trim (in-place trim, residual, step, held words, tail, reset margin, carry) | 658, 590, 707 | 83,649, 75,603, 90,619 × 1,599 = 134, 121, 145 million, 4.3 to 5.2 million a word | 4 minutes and 1.2 million a word |
| delays | 222, 244, 205 | not recounted in this run | 4 minutes |
| sampler_offset, 30 samples a corner (with the search replay) | 148, 136, 153 | not counted: its deck prints no iteration count (123 MOSFETs) | 4 minutes |
| trim_reach, slow at 0 °C (three rx_bit instances, then 30 mismatched samplers with their clock drivers) | 412 | 18,316 Newton iterations over both runs | none planned |
| dqs_gate, deser, pd_timer | 15, 15, 14; 77, 79, 78; 148, 126, 152 | not recounted in this run | 5 minutes together |
| logic (cocotb, 15 cases), reset | 61, under 1 | | 3 minutes together |
| flow (OpenROAD) | 1,094 (377 s wall) | | 25 minutes |
| faults of rdphy.toml (three) | 1,156 in all (sampler_trim_leg 613, pd_merge_order 543), 364 s of wall time | | 12 minutes |
| signoff/pd_core.toml (DRC, LVS, extraction, fault, pd_match) | pd_match 41, 38, 45; DRC 12 s, LVS 2 s, extraction 2 s, fault 6 s of wall time | | 3 minutes |
| make test (netlists, layout, lint, unit tests) | 0.6 minutes wall | | |

pd_trim and pd_lock hold the solver's step to 20 ps across every reset switch turn-off, and the 7-bit trim takes 21 words, which took pd_trim from 34,847 to 83,622 Newton iterations at typ. The budgets in device evaluations assume the detector's redesign, which replaces most of pd_core's and pd_timer's devices. Every bench prints its run's CPU time as `cpu_s`. The per-bench misses are listed in signoff/pending (lane-cpu, char-cpu, delays-cpu, review-cpu, pd-lock-cpu, faults-cpu, flow-cpu, pd-core-cpu).

## Commands

| command | what it does |
|---|---|
| `make test` | builds every netlist and the channel from source and runs the unit tests; CI runs it |
| `make lane` | runs the transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make bench BENCH=delays CORNER=slow` | runs one bench at one corner |
| `make plots` | redraws the channel, bathtub, training-trace and layout plots in doc/ |
| `make layout` | draws pd_core with layout/pd_core.py in KLayout and writes build/layout/pd_core.gds; `make all` and `make test` run it |
| `make layout-plot` | draws doc/pd_core_layout.png from that GDS (layout/plot_layout.py) |
| `make bench BENCH=pd_lock CORNER=slow` | the lock bench at its five densities |
| `make lock-corners` | the lock bench at its five densities at typ and fast, where its row is not judged, into build/lock-corners |
| `make trim-crossings` | bench trim_reach at every crossing of 1.14 and 1.26 V, 0 and 105 °C with typ, slow and fast transistors, into build/trim-crossings (all twelve met the row's limits on the present sampler: least cover margin +20.0 mV, no range end) |
| `python3 benches/plot_eye.py PROBES` | draws doc/lane_eye.png from the probes file of a lane run (build/signoff/rdphy/spec/lane/typ/lane/probes.txt) |
| `make lint` | parses every RTL file with Yosys read_slang and lints it with Verilator -Wall (waivers with reasons in rtl/lint_waivers.vlt); `make test` runs it |
| `make logic`, `make reset` | the cocotb logic bench and the reset test in Icarus |
| `make cells` | maps the logic with Yosys on the kit's typical library (rtl/count_cells.tcl) and prints its cell count, by block with `BY_BLOCK=1` |
| `make flow` | takes the logic through the kit's stock OpenROAD flow (flow/run.tcl) into build/flow and prints slack at the slow and fast corners, route violations, cells, area and CPU time |
| `python3 -m model.energy_shares` | prints the energy per DQ bit by supply share from the committed parameter files |
| `python3 -m tb.train --params FILE --out CODES` | trains the logic in Icarus on a block parameter file and writes the codes found |
| `python3 -m model.make_blocks [typ slow fast]` | characterises each corner through signoff and writes tests/cases/blocks_CORNER.json |
| `make ci-time` | prints the run-time tables of the last CI run from build/ci/times.txt and the run folders under build/signoff (benches/ci_time.py) |

`signoff` is a tool that the project needs: it is installed on the machine, and `signoff run signoff/rdphy.toml` judges every row of the specification at its corners. Its last line decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints at the end. `.ci/run` installs the Python packages, runs `make test`, runs `signoff run` on every configuration in signoff/ (rdphy.toml and pd_core.toml) and prints the pending list.

## Tools and packages

ngspice 45, xschem, KLayout, Magic, netgen, Icarus Verilog 13, Verilator, Yosys (read_slang built in), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT` come with the machine. Python 3.11 with the packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), all served by PyPI under their own names.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaves, netlisted into build/netlist/ at build time |
| lane/ | hand-written SPICE levels: rx_strobe, rx_bit, rx_centre, rx_lane |
| benches/ | ngspice decks, the characterisation decks (char_*), the lane bench script |
| model/ | channel model and vector fit, block characterisation, statistical eye, centring settle, model-to-lane comparison, PRBS and waveform measurements (Python) |
| rtl/ | the logic in SystemVerilog, its file list and lint waivers |
| tb/ | the cocotb logic bench with its model of the analog side, the training entry point, the reset test and the logic's offset search in Python for the transistor benches |
| layout/ | the KLayout script that draws pd_core, its LEF pin reader and the plot script |
| flow/ | the OpenROAD flow of the logic: its Tcl script, configuration, constraints, hooks and report reader |
| signoff/ | signoff configurations (rdphy.toml of kind models, pd_core.toml of kind analog), the locked limits and the pending list |
| tests/ | unit tests, tests/cases/ for inputs written here (the block parameter files, written by model/make_blocks.py, and a LEF excerpt for the pin reader's test), tests/faults/ for planted bugs |
| doc/ | datasheet, design review, design notes, and plots made by model/plot_channel.py, model/plot_bathtub.py, model/plot_training.py and benches/plot_eye.py |
