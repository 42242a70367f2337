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

Every figure below comes from the clean CI run of the commit that rebuilt the detector's lock bench, its reset switch and its characterisation (`.ci/run` on a fresh clone alone on an 8-core machine, `signoff run` on signoff/rdphy.toml and signoff/pd_core.toml) unless its row says otherwise. pd_core is drawn by a KLayout script and every bench that holds it simulates its extracted netlist (wiring capacitance only); the other blocks are schematic netlists with estimated wire loads. At each corner the lane bench characterises the blocks, trains the logic in Icarus on that parameter file, and runs the transistor lane with the codes that the logic found. The lane carries 128 PRBS7 bits a corner in two seamless pairs of BL32 bursts, with both aggressors toggling and one gate close and reopen in a 49 UI gap. A short run like this proves no low error rate, and ngspice's devices are noiseless in transient. Figures marked model are estimates from the statistical model, with 2 ps rms random jitter and the sampler's input noise from its .noise run (0.86, 0.86 and 0.84 mV rms at typ, slow and fast).

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane, trained codes | 0 | 0 of 128 | 0 of 128 | 0 of 128 | schematic, pd_core extracted |
| sampling margin at the sampler input | ≥ 125 ps (slow) | 292.0 ps | 279.5 ps | 291.1 ps | schematic, pd_core extracted |
| model against the lane's eye, larger error | ≤ 20% | 0.4% | 0.4% | 0.5% | model and schematic, pd_core extracted |
| energy per DQ bit, shares included (stretch) | ≤ 3 pJ/bit (typ) | 1.04 pJ/bit | 0.93 pJ/bit | 1.22 pJ/bit | schematic, pd_core extracted |
| sampler offset after trim, mean ± 3σ of 30 samples | within ±15 mV | −9.9 to +7.1 mV | −12.4 to +10.8 mV | −12.7 to +9.0 mV | schematic |
| deskew step, largest | ≤ 20 ps | 11.7 ps | 16.4 ps | 8.3 ps | schematic |
| deskew range | ≥ 200 ps | 296 ps | 394 ps | 216 ps | schematic |
| centring range | ≥ 625 ps | 1860 ps | 2512 ps | 1339 ps | schematic |
| centring step over deskew step | ≤ 1.0 | 0.87 | 0.83 | 0.97 | schematic |
| deskew and centring monotonic (least step) | ≥ 0 ps | 8.2, 6.2 ps | 10.2, 6.5 ps | 6.2, 4.7 ps | schematic |
| eye height at 1e-12 with crosstalk | ≥ 150 mV | 387.3 mV | 387.5 mV | 387.6 mV | model |
| centring settle from 0.4 UI, density 0.1 | ≤ 2,000 words | 420 | 296 | 584 | model |
| phase-detector lock point, far end of the rising, falling and mixed locks, densities 0.05, 0.1, 0.2, 0.35, 0.5 | ±30 ps (slow) | | fit fails at every density: residual 23.1, 13.1, none (negative rising slope), 36.0, 101.2 mV rms against 2 mV (open) | | pd_core extracted |
| detector comparator residual after in-place trim (own row) | ±2 mV | trim fails (open) | +0.75 mV | +2.25 mV (open) | pd_core extracted, comparator schematic |
| charge left on VINT at the next compare (own row) | ≤ 5% | not read, trim fails (open) | 3.5% | 1.2% | pd_core extracted |
| largest uncertainty of the detector's locks (own row) | ≤ 5 ps (slow) | | 98.8, 38.0, none, 656.7, 171.8 ps (open) | | pd_core extracted |
| lane: detector clock's mean phase less the characterised zero (own row) | ±10 ps | −19.8 ps (open) | −38.7 ps (open) | −9.6 ps | schematic, pd_core extracted |
| lane: detector phase spread between clock edges and data senses (own row) | ≤ 10 ps | 50.4 ps (open) | 37.7 ps (open) | 23.3 ps (open) | schematic, pd_core extracted |
| pd_core up/down current, worst over VINT ± 150 mV (own row) | ±2% | +16.5% | +26.1% | +17.7% (missed) | extracted |
| pd_core DRC (kit deck), LVS, layout fault | 0, match, caught | 0, match, caught | | | layout |
| logic bench failures (cases) | 0 (≥ 3) | 1 (11), i_gaps (open) | | | Icarus, model in the loop |
| unknown output bits after reset | 0 | 0 | | | Icarus |
| flow: worst setup and hold slack, slow and fast, 5% derate | ≥ 0 ns | setup 0.000 ns (0.000 slow, 0.000 fast); hold +0.042 ns (+0.138 slow, +0.042 fast) | | | routed logic, OpenRCX, two-core clean run of the commit with the routing layer adjustments |
| flow: route violations | 0 | 0 | | | detailed router |
| faults planted and caught | 4 | 4 of 4 | | | signoff faults check |

The lock bench fits every lock word's integrator reading, less the comparator's balance, on its rising and falling transitions, and at slow with the present core the fit fails at every density, because a word's reading depends on each transition's sense, clock edge and spacing (design notes, Detector response by sense, clock parity and spacing), so the row stays open. The trained codes (centring, phase trim, detector trim) were 48, 23 and 16 at typ, 40, 25 and 15 at slow and 100, 21 and 16 at fast. The sampling clock's duty error in the lane is −28.5, −22.4 and −23.6 ps, against the plan's 10 ps; the model carries it. pd_core's zero, from the model's characterisation of the extracted core with transitions on both clock edges and both senses, is +20.7, +46.1 and −3.4 ps with gains of 0.655, 0.584 and 0.447 mV/ps per transition, and rising and falling data lock 82.6, 81.1 and 12.2 ps apart. The rebuilt reset leaves 3.5% of a word's charge at slow and 1.2% at fast, but the held words' pedestal now varies by about 7 mV from word to word at typ and fast, so the in-place trim fails at typ and leaves +2.25 mV at fast. The logic maps to 5,778 cells of the kit's typical library (`make cells`) against the plan's 5,000, and the routed block holds 9,061 cells in 178,653 µm². Rows not yet met, and plan targets still missed, stand in signoff/pending with their reasons. The datasheet has the operation, ports, register map, codes, the block figures, the model's figures, energy by share, the layout and the plots.

### Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project and that must turn a passing item into a failing one.

| Fault | Slip | Caught by | Figure under the fault | Cost |
|---|---|---|---|---|
| reset_drain_via (pd_core.toml) | pd_core's reset switch drain stack stops at Metal5 | lvs | mismatch | 18 s of wall time |
| sampler_trim_leg | trim bit 3's switches take their gates from the wrong side of its inverter | sampler_offset | −76.9 mV at fast (3σ of 30 samples) | 989 CPU s (90 samples) |
| pd_merge_order | pd_core's first merge mux takes its latches in the wrong order, in schematic and layout alike | centring_settle (model bench) | 20,000 words, not settled, at every corner | 894 CPU s (3 model runs) |
| fifo_latch_reset | the read FIFO's latches lose their reset term | reset_unknowns | 256 unknown bits | under 1 CPU s |

The faults check of signoff/rdphy.toml took 601 s of wall time after the spec check in the clean CI run, with 1,883 CPU s in its runs.

### Release

`signoff run signoff/rdphy.toml --release` on the commit that added the flow constraints ended in SIGNOFF FAIL, as it must while rows stand open: the spec check passed 28 of 29 rows and failed on pd_lock (no lock placed at density 0.1, the rest within 30 ps), the faults check caught 3 of 3, and the lock check passed. It took 63.7 minutes of wall time and 236 CPU minutes with the CI run beside it on the same eight cores.

## Run time

A clean clone of the commit that cut the flow's routing and the logic bench's cost, run with `.ci/run` (shared/ beside it, HOME unset) pinned to two cores (`taskset -c 0,1`) on the otherwise idle 8-core machine, took 159.8 minutes of wall time and 308.6 CPU minutes (18,375 s user, 147 s system), exit 0: make test 1.0 minute, signoff/rdphy.toml 158.8 minutes (spec check 142.2 minutes, faults 16.5) with signoff/pd_core.toml beside it. That is past CI's 120 minutes and the aim of 100, and ci-time stands in signoff/pending. The run is bound by CPU time: two cores give 317.6 CPU minutes in 158.8 minutes, and the spec runs used 16,182 CPU s, the fault runs 1,862 s. The lane alone costs 5,217 CPU s (28%), pd_lock 3,267 s and the faults 1,862 s. To finish in 100 minutes on two cores the whole run must cost about 12,000 CPU s, about 6,500 s less than now. A clean clone of the present commit alone on the 8-core machine, not pinned, took 54.6 minutes of wall time and 334.3 CPU minutes (19,871 s user, 193 s system), exit 0, against the aim of 30: make test 1.4 minutes, spec check 42.7 minutes, faults 10.4 minutes. There the spec runs cost 17,618 CPU s and the fault runs 1,925 s, the flow took 2,347 CPU s on eight threads (882 s of wall time), and the longest path was pd_trim at fast (31.3 to 42.6 minutes) and the lane at fast (0 to 40.2 minutes). The run before the cuts took 56.4 minutes and 361 CPU minutes. signoff starts runs in the order of the locked rows, one for each core, and counts every run as one core, and the flow, the last locked row, takes as many threads as the process may use. `make ci-time` prints the tables below from a run's build/ folder.

| Bench | CPU s a run pinned to two cores (typ, slow, fast) | CPU s a run in the 8-core run before the cuts | Plan |
|---|---|---|---|
| lane (characterisation, training, transient and figures) | 1,593, 1,524, 2,100 (fast from the Sparse operating point) | 1,801, 1,703, 2,240 | 11 minutes |
| lane: characterisation, training, ngspice process | 352, 17, 1,266; 275, 12, 1,233; 309, 14, 1,727 | 351, 22, 1,493; 335, 16, 1,384; 373, 24, 1,778 (ngspice's analysis time) | 3 minutes, transient 8 minutes |
| model (characterisation, channel fit, eye, settle) | 266, 254, 306 | 282, 270, 323 | 4 minutes |
| pd_lock, slow, densities 0.05, 0.1, 0.2, 0.35, 0.5 | 748, 644 (failed), 594, 675, 606 | 744, 635 (failed), 643, 665, 617 | 8 minutes a density |
| pd_trim (in-place trim and residual) | 448, 492, 545 | 427, 477, 603 | 4 minutes |
| delays | 534, 531, 458 | 594, 699, 546 | 4 minutes |
| sampler_offset, 30 samples a corner | 220, 175, 191 | 214, 201, 238 | 4 minutes |
| dqs_gate, deser, pd_timer | 44, 186, 235; 38, 184, 220; 37, 188, 246 | 52, 214, 248; 55, 199, 238; 50, 198, 245 | 5 minutes together |
| logic (cocotb, 11 cases), reset | 149, under 1 | 199, under 1 | 3 minutes together |
| flow (OpenROAD, one thread a core) | 1,750 (two threads, 1,607 s wall) | 3,617 (eight threads, 1,196 s wall) | 25 minutes |
| faults of rdphy.toml (three) | 1,862 in all (sampler_trim_leg 952, pd_merge_order 910), 992 s of wall time | 1,883 in all, 601 s of wall time | 12 minutes |
| signoff/pd_core.toml (DRC, LVS, extraction, fault, pd_match) | pd_match 81, 78, 74; DRC 54 s, LVS 51 s, extraction 51 s, fault 21 s of wall time | pd_match 89, 86, 92; DRC 43 s, fault 18 s of wall time | 3 minutes |
| make test (netlists, layout, lint, 424 unit tests) | 60 s wall | 78 s wall, 79 CPU s | |

The lane transient took the same Newton iterations (36,262, 34,568 and 39,105) and timepoints as in the run before, and gave the same margins (291.4, 291.2 and 286.7 ps), energy, model error and detector phases. pd_lock gave the same figures as before (+4.3, failed, +9.8, −9.4 and +3.7 ps), and the flow's hold slack fell to +0.138 and +0.042 ns at slow and fast with the new routing layers, still met. Other figures of this run were not compared one by one with the run before. The lane's ngspice process costs 9.6 to 13.5 CPU s a compared bit against 4. Every bench prints its run's CPU time as `cpu_s`: the kernel's count for a command bench's process and its children, and for a deck, the ngspice process's own, read from /proc by benches/deck_cpu.py, because ngspice 45 reports its analysis time as elapsed time (the lane and pd_lock print that time as `analysis_elapsed_s`). pd_lock at density 0.1 exits with an error because its counted words fit a swapped sign as well as the right one, which is a failed measurement, not a pass; the row stays open. The per-bench misses are listed in signoff/pending (lane-cpu, char-cpu, delays-cpu, review-cpu, pd-lock-cpu, faults-cpu, flow-cpu, pd-core-cpu).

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
| tb/ | the cocotb logic bench with its model of the analog side, the training entry point and the reset test |
| layout/ | the KLayout script that draws pd_core, its LEF pin reader and the plot script |
| flow/ | the OpenROAD flow of the logic: its Tcl script, configuration, constraints, hooks and report reader |
| signoff/ | signoff configurations (rdphy.toml of kind models, pd_core.toml of kind analog), the locked limits and the pending list |
| tests/ | unit tests, tests/cases/ for inputs written here (the block parameter files, written by model/make_blocks.py, and a LEF excerpt for the pin reader's test), tests/faults/ for planted bugs |
| doc/ | datasheet, design review, design notes, and plots made by model/plot_channel.py, model/plot_bathtub.py, model/plot_training.py and benches/plot_eye.py |
