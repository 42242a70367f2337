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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make test` | builds every netlist and the channel from source and runs the unit tests; CI runs it |
| `make lane` | runs the transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make bench BENCH=delays CORNER=slow` | runs one bench at one corner |
| `make plots` | redraws the channel plot in doc/ |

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
| doc/ | datasheet, design review, design notes, plots |
