# Posqua

Posqua is a 4.0 GHz quadrature LO synthesizer IP on SKY130 (sky130A, 1.8 V ±5%, −40 to 125 °C junction) for a direct-conversion receiver. An integer-N charge-pump PLL (N = 32 from a 125 MHz reference) locks a current-reuse LC quadrature VCO whose two tanks are coupled through the back gates of their PMOS pairs, so quadrature costs no extra current. Four CML-to-CMOS buffers drive I, Ī, Q and Q̄ into the mixer switches (30 fF each). A SystemVerilog controller, posqua_ctrl, searches the band, trims the pump current of each band so that Kvco·Icp stays put, detects lock and loss of lock, and runs standby and the register bus.

```
 REF 125M ─►┌─────┐ UP/DN ┌──────────┐ icp  ┌─────┐ vtune ┌────────────┐ IP IN QP QN ┌──────┐
            │ pfd ├──────►│ cp  5b   ├─────►│ lpf ├──────►│ qvco   5b  ├─────────────►│ buf×4├─► LO_I LO_IB LO_Q LO_QB
 FB 125M ──►└──┬──┘       │ +cal mux │      └─────┘       │ coils out- │              └──────┘   (30 fF each)
    ▲       LOCKWIN       └──────────┘                    │ side       │─┬─ IP IN ─► div2
    │   ┌────────┐ 125M  ┌─────────┐ 2G CMOS              └────────────┘ └─ QP QN ─► div2 twin (equal load)
    └───┤ div16  │◄──────┤ c2c buf │◄──────── div2 OIP
        │ TSPC   │ S3..0 └─────────┘        (div16 released by REL from cap16 on a wake)
        └────────┘──► cap16 (gate retimed into the 2 GHz clock, S3..0 captured, REF sampled for REL) ◄─► posqua_ctrl (62.5 MHz):
                      sequencer, band search, trim, lock, standby, registers
 bias: beta multiplier with a CTAT branch and start-up ─► ivco icml icp ibuf, V_CAL_A/M/B
```

## Results

The table gives each row of the specification as it stands in this release. Every figure names the run that made it: "sign-off run" is `signoff run signoff/posqua.toml` (or signoff/qvco.toml for the qvco's own rows) in the .ci/run of 1d94c70 on a clean clone with an empty HOME (this release: the pump's steering drivers resized so that its net charge at zero phase error holds the settled phase error under 5 ps over supply, temperature and process, and the relock rows at two crossings beyond the corners). The rows of the tuning, quadrature and qvco benches, which this release does not reach, gave the same figures as in the .ci/run of ab66fa5. The qvco is drawn (layout/qvco.py, the compact drawing of the mended core) and every run that includes it simulates its extraction (Magic's, capacitance only, fingers merged); the other blocks are transistors on the schematic netlists of spice/ with the kit's models, junction areas and estimated wire loads; the model rows use parameters measured that way at the corner.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| lowest frequency | at most 3.90 GHz | 3.600 | 3.517 | 3.642 | tuning bench, sign-off run, extracted qvco | met |
| highest frequency | at least 4.10 GHz | 4.259 | 4.238 | 4.214 | tuning bench, sign-off run, extracted qvco | met |
| band overlap | at least 0.25 band | 0.583 | 0.567 | 0.576 | tuning bench, sign-off run, extracted qvco | met |
| tuning counts settled (own row) | 0 unsettled | 0 | 0 | 0 | tuning bench, sign-off run, extracted qvco | met |
| qvco start from power-down (qvco alone) | at most 100 ns | 4.36 | 5.90 | 3.10 | qvco_alone bench, sign-off run of signoff/qvco.toml, extracted qvco | met |
| qvco DRC, LVS, extraction | zero errors, matched | 0, matched | | | signoff run signoff/qvco.toml (KLayout deck and Magic's full rules; Magic and Netgen) | met |
| pump DAC binary-weighted (own row) | 0 bits off 2^k units | 0 | 0 | 0 | pump bench, sign-off run | met |
| loop bandwidth, least | at least 3 MHz | 3.76 | 3.73 | 3.64 | model bench, sign-off run, extracted qvco | met |
| loop bandwidth, greatest | at most 5 MHz | 4.30 | 4.56 | 4.13 | model bench, sign-off run, extracted qvco | met |
| loop bandwidth, least, at ss_hot (own row, the pump fault's) | at least 3 MHz | | 3.73 | | model bench, sign-off run, extracted qvco | met |
| phase margin | at least 55 deg | 62.8 | 60.3 | 63.1 | model bench, sign-off run, extracted qvco | met |
| random jitter, 10 kHz to 40 MHz | at most 1.5 ps (stretch 1.2) | 0.356 (estimate) | | | model bench, sign-off run, extracted qvco | met |
| reference spur | at most −42 dBc | | −72.6 | | spur bench, sign-off run, extracted qvco | met |
| quadrature error, worst of ten samples | at most 3 deg | 2.59 | 2.45 | 2.59 | quadrature bench, sign-off run, extracted qvco | met |
| relock after 100 µs of standby | at most 1.5 µs | 0.992 | 1.216 | 0.816 | model bench (RNM, phase-aligned wake; the oscillator restarts at its settled frequency, so the start drift (review C11) is not in these figures), sign-off run, extracted qvco | met |
| relock at ss, 1.71 V, −40 °C (own row) | at most 1.5 µs | | 0.944 | | model bench (RNM; no start drift, as the row above) at ss_hot's process and supply at −40 °C, sign-off run, extracted qvco | met |
| relock at ff, 1.89 V, 125 °C (own row) | at most 1.5 µs | | | 0.888 | model bench (RNM; no start drift, as the row above) at ff_cold's process at 125 °C, sign-off run, extracted qvco | met |
| settled phase error, −q_offset/(k_pd·Icp) (reported) | under 5 ps, for relock | −4.19 to +3.29 ps over tt, ss and ff at 1.71 and 1.89 V, −40 and 125 °C | | | make pump-crossings on the pump of 1d94c70 (two lock points a crossing, schematic) | reported |
| locked power | at most 36 mW | 32.97 | | | loop bench (transistor run of the two-run form), sign-off run, extracted qvco | met |
| lock on transistors | locked = 1 | 1 | 1 | 1 | loop bench, two-run form, sign-off run, extracted qvco | met |
| model against transistors | at most 20% | 12.4 | 16.6 | 11.6 | loop bench, sign-off run, extracted qvco | met |
| bandwidth across temperature, least (own row) | at least 3 MHz | 1.24 at −40 °C trimmed at 125 °C; 1.94 at 125 °C trimmed at −40 °C | | | cross-temperature bench at tt, sign-off run, extracted qvco | pending |
| bandwidth across temperature, greatest (own row) | at most 5 MHz | 2.57 at −40 °C; 4.05 at 125 °C | | | as above | met |
| phase margin across temperature (own row) | at least 55 deg | 57.9 at −40 °C; 63.3 at 125 °C | | | as above | met |
| cold start (stretch) | at most 60 µs | 57.53 | 57.22 | 57.05 | model bench (RNM), sign-off run, extracted qvco | met |
| duty cycle (reported) | none | 50.1% | 53.3% | 48.4% | loop bench, sign-off run | reported |
| standby power (reported) | none | 3.85 mW | 3.21 | 4.77 | loop bench, sign-off run | reported |
| logic bench, cases, reset test | 0 failures, 6 cases or more, 0 unknown | 0, 27, 0 | | | logic bench (RTL with the RNM on the model bench's parameter sets), sign-off run | met |
| setup and hold slack, routing | see the specification | not built | | | | pending |

Calibrated once at 27 °C, the loop keeps every lock point inside the pump's 0.40 to 1.30 V from −40 to 125 °C (98 K of warming, 67 K of cooling; `make xtemp-from-27`, cross-temperature machinery at tt, extracted qvco, on ab66fa5), with 2.78 to 4.04 MHz at 125 °C and 3.24 to 3.68 MHz at −40 °C; the last release held 55 K and 45 K. The tank's drift is −88 ppm/K at tt (drift bench, schematic; −318 before), from a temperature law on the tails, narrower PMOS pairs and wider NMOS pairs (datasheet, section 5.1).

The loop bench runs the two-run form of the specification (ten REF cycles of the whole top level on transistors, started in lock from a hold in the same transient, and a 100-cycle settling run with the oscillator and dividers behavioural), since the whole loop on transistors would take over 30 CPU minutes a corner. The three cross-temperature rows are the project's own (second review, case 1), printed by the cross-temperature bench, which runs at tt once for each temperature extreme with the trim done at the other. The own row band_overlap_tt judges the band overlap at tt with the specification's limit, and the own row pump_binary_weights checks at every corner that the pump's DAC is binary-weighted, as the specification asks (each bit alone, UP and DN, OUT at 0.40, 0.85 and 1.30 V, its current in units of bit 0's rounding to 2^k; pump bench, benches/pump_dac.py). The planted bank fault is judged by band_overlap_tt and the pump fault by the own row bandwidth_low_ss_hot (bandwidth_low's figure and limit at ss_hot), so that the pump fault moves a row of the model; a fault run simulates only the row it names.

The datasheet is doc/datasheet.md, the review table doc/design_review.rst, and the design failures met on the way doc/failures.md. doc/plots holds the tuning curves (doc/plots/tuning.png, benches/plot_tuning.py from the tuning bench's CSV files of the .ci/run of ab66fa5), the lock transient at tt of the loop bench (doc/plots/lock_transient_tt.png) and the phase noise by source of the jitter estimate (doc/plots/phase_noise.png), both from the .ci/run of 1d94c70, and the drawn qvco (doc/plots/qvco_layout.png, `make plot-layout` from the GDS).

The .ci/run of 1d94c70 on a clean clone beside a copy of shared/, with an empty HOME (8 cores, 81 minutes of wall time), ran pytest (486 passed) and `signoff run` on both configurations and ended green (exit 0). signoff/qvco.toml ended SIGNOFF PASS (DRC clean, LVS matched, the layout fault caught). signoff/posqua.toml ended SIGNOFF OPEN: every row was met, the two new relock rows at ss, 1.71 V, −40 °C and ff, 1.89 V, 125 °C among them, but the four in signoff/pending (the cross-temperature least crossover and the three rows of the flow not built yet), and the three faults were caught. The run took 413.7 core-minutes against the budget of 150 (408.8 for signoff/posqua.toml, two more model bench runs among them, 49.6 CPU minutes), its longest bench-corner the loop bench at ff_cold, 46.1 CPU minutes against 22; it took 34.7 in the .ci/run of 9b1643c and 22.6 in that of ab66fa5, and the tuning bench, which this release does not reach, took 5.8 to 7.2 CPU minutes with the same figures (5.7 to 7.0 and 3.5 to 4.2 in those runs), so part of the rise is the machine's. The budget stays open (signoff/pending, ci_budget).

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Rows not met yet, and every part of the specification not built yet, stand in signoff/pending with their best figures.

## Commands

Two commands serve a fresh machine with the sky130A kit in `$PDK_ROOT` and the tools listed below on PATH:

| what | command |
|---|---|
| the main job: the closed loop on transistors at the typical corner (make draws and extracts the qvco first when build/layout/qvco.spice is missing or older than its sources), with its lock-transient plot in build/plots | `python3 -m pip install -r requirements.txt && make loop CORNER=tt` |
| the tests, as CI runs them | `bash .ci/run` (which ends in `make ci`: pytest, then `signoff run` on every configuration in signoff/, the CPU minutes of each bench-corner, the longest, and the core-minutes of each configuration) |

The main job was last run on a clean clone of ed7dbb2 with an empty HOME (it drew and extracted the qvco, locked at tt and wrote build/plots/lock_transient_tt.png in 24.8 minutes of wall time); it was not run again on this release, whose loop bench at tt ran inside the .ci/run given under Results.

Block benches run one corner each: `make bias pfd cp pump lpf qvco modes div2 div16 buf CORNER=tt` (or ss_hot, ff_cold, ss_cold, ff_hot, sf_hot, sf_cold, fs_hot, fs_cold, ss_rclow, ff_rchigh). The signed-off benches run one at a time through `signoff sim`: `make tuning quadrature spur model loop CORNER=tt` and `make xtemp`, and `make logic` runs the logic bench. `make drift` splits the qvco's temperature drift by element and `make pushing CORNER=tt` measures its supply pushing (both recorded in the datasheet, not in the sign-off run), `make plots` redraws the tuning curves from `make tuning` at the three corners, `make noise` re-budgets the jitter estimate of the last model run at tt, `make logic-cases` copies the model bench's parameter sets into tests/cases/ for the logic bench, `make wake CORNER=x` runs the wake bench (the first FB edge after a wake at eight REF phases), `make ckd-mismatch` writes cap16's capture delay under ten mismatch seeds at tt into tests/cases/ for the logic bench, and `make bw-split FROM=<folder>` splits the bandwidth's spread after trim by cause from a run's model bench folders. `make layout` draws the qvco (build/layout/qvco.gds), extracts it with `signoff extract` and merges its fingers into build/layout/qvco.spice, the netlist the benches simulate (`make signoff` runs it first); `make plot-layout` redraws doc/plots/qvco_layout.png, and `make qvco-alone CORNER=tt` runs the qvco's own start bench through signoff/qvco.toml.

## Tools

The project needs ngspice 45, Verilator, Icarus Verilog, Python 3 with the packages of requirements.txt (the klayout module among them, for layout/qvco.py), Magic, Netgen and KLayout (signoff's DRC, LVS and extraction of the drawn qvco), GNU make and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/posqua.toml` runs every bench at the typical, slow and fast corners and compares the project's copy of the locked limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows not met yet, and every part of the specification not built yet, stand in signoff/pending with their best figures.

## Layout of the project

The folders hold the following.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block (bias, pfd, cp, lpf, qvco, coil, div2, div16, cap16, buf) and posqua_top.sp, which instances them |
| benches/ | the block benches' ngspice decks, the signed-off bench scripts (tuning, quadrature, spur, model_bench and loop_bench with block_figures, the block measurements they share, cross_temperature, noise, pump, pump_dac for the pump DAC's bit weights), the wake bench (wake.py) and cap16's mismatch bench (ckd_mismatch.py), the drift and pushing benches, and spice.py, the one ngspice run helper |
| model/ | params.py (the parameter file), bands.py (bands judged and the trim), loop.py (gain, crossover, margin, −3 dB bandwidth), noise.py (the random-jitter budget), bw_split.py (the bandwidth's spread by cause), rnm.py and rnm/ (real-number models of every block, closed around posqua_ctrl) |
| rtl/ | posqua_ctrl.sv |
| tb/ | the self-checking logic bench, the Icarus reset test and logic.py, which runs both |
| layout/ | qvco.py, the klayout.db script that draws the qvco (`make layout`: build/layout/qvco.gds, never committed), and fingers.py, which merges the fingers of Magic's extraction into the netlist the benches simulate |
| signoff/ | posqua.toml (the PLL), qvco.toml (the drawn qvco alone: DRC, LVS, extraction and its start row), the locked limits copies, pending |
| doc/ | datasheet, design review table, design failures, plots |
| tests/ | pytest tests of the measurement and model code, cases and planted faults |
