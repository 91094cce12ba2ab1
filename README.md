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

The table gives each row of the specification as it stands in this release. Every figure names the run that made it: "sign-off run" is `signoff run signoff/posqua.toml` (or signoff/qvco.toml for the qvco's own rows) in the .ci/run of ed7dbb2 on a clean clone with an empty HOME. The qvco is drawn (layout/qvco.py) and every run that includes it simulates its extraction (Magic's, fingers merged); the other blocks are transistors on the schematic netlists of spice/ with the kit's models, junction areas and estimated wire loads; the model rows use parameters measured that way at the corner. The figures of the tuning, quadrature, spur, model, loop and cross-temperature benches are therefore from the extracted qvco (datasheet, section 5.6).

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| lowest frequency | at most 3.90 GHz | 3.593 | 3.529 | 3.626 | tuning bench, sign-off run, extracted qvco | met |
| highest frequency | at least 4.10 GHz | 4.249 | 4.252 | 4.199 | tuning bench, sign-off run, extracted qvco | met |
| band overlap | at least 0.25 band | 0.556 | 0.532 | 0.565 | tuning bench, sign-off run, extracted qvco | met |
| tuning counts settled (own row) | 0 unsettled | 0 | 0 | 0 | tuning bench, sign-off run, extracted qvco | met |
| qvco start from power-down (qvco alone) | at most 100 ns | 5.39 | 8.21 | 3.62 | qvco_alone bench, sign-off run of signoff/qvco.toml, extracted qvco | met |
| qvco DRC, LVS, extraction | zero errors, matched | 0, matched | | | signoff run signoff/qvco.toml (KLayout deck and Magic's full rules; Magic and Netgen) | met |
| pump DAC binary-weighted (own row) | 0 bits off 2^k units | 0 | 0 | 0 | pump bench, sign-off run | met |
| loop bandwidth, least | at least 3 MHz | 3.49 | 3.54 | 3.47 | model bench, sign-off run, extracted qvco | met |
| loop bandwidth, greatest | at most 5 MHz | 4.21 | 4.46 | 4.07 | model bench, sign-off run, extracted qvco | met |
| loop bandwidth, least, at ss_hot (own row, the pump fault's) | at least 3 MHz | | 3.54 | | model bench, sign-off run, extracted qvco | met |
| phase margin | at least 55 deg | 62.9 | 60.5 | 63.0 | model bench, sign-off run, extracted qvco | met |
| random jitter, 10 kHz to 40 MHz | at most 1.5 ps (stretch 1.2) | 0.357 (estimate) | | | model bench, sign-off run, extracted qvco | met |
| reference spur | at most −42 dBc | | −69.0 | | spur bench, sign-off run, extracted qvco | met |
| quadrature error, worst of ten samples | at most 3 deg | 2.28 | 2.28 | 2.14 | quadrature bench, sign-off run, extracted qvco | met |
| relock after 100 µs of standby | at most 1.5 µs | 0.912 | 0.944 | 0.864 | model bench (RNM, phase-aligned wake), sign-off run, extracted qvco | met |
| locked power | at most 36 mW | 33.7 | | | loop bench (transistor run of the two-run form), sign-off run, extracted qvco | met |
| lock on transistors | locked = 1 | 1 | 1 | 1 | loop bench, two-run form, sign-off run, extracted qvco | met |
| model against transistors | at most 20% | 10.0 | 9.1 | 7.5 | loop bench, sign-off run, extracted qvco | met |
| bandwidth across temperature, least (own row) | at least 3 MHz | 1.46 at 125 °C; the −40 °C run stopped | | | cross-temperature bench at tt, sign-off run, extracted qvco | pending |
| bandwidth across temperature, greatest (own row) | at most 5 MHz | 1.64 at 125 °C; the −40 °C run stopped | | | as above | pending |
| phase margin across temperature (own row) | at least 55 deg | 61.6 at 125 °C; the −40 °C run stopped | | | as above | pending |
| cold start (stretch) | at most 60 µs | 57.48 | 57.23 | 57.22 | model bench (RNM), sign-off run, extracted qvco | met |
| duty cycle (reported) | none | 49.9% | 53.5% | 48.0% | loop bench, sign-off run | reported |
| standby power (reported) | none | 3.94 mW | 3.37 | 4.81 | loop bench, sign-off run | reported |
| logic bench, cases, reset test | 0 failures, 6 cases or more, 0 unknown | 0, 24, 0 | | | logic bench (RTL with the RNM on the model bench's parameter sets), sign-off run | met |
| setup and hold slack, routing | see the specification | not built | | | | pending |

The loop bench runs the two-run form of the specification (ten REF cycles of the whole top level on transistors, started in lock, and a 150-cycle settling run with the oscillator and dividers behavioural), since the whole loop on transistors would take over 30 CPU minutes a corner. The three cross-temperature rows are the project's own (second review, case 1), printed by the cross-temperature bench, which runs at tt once for each temperature extreme with the trim done at the other. The own row band_overlap_tt judges the band overlap at tt with the specification's limit, and the own row pump_binary_weights checks at every corner that the pump's DAC is binary-weighted, as the specification asks (each bit alone, UP and DN, OUT at 0.40, 0.85 and 1.30 V, its current in units of bit 0's rounding to 2^k; pump bench, benches/pump_dac.py). The planted bank fault is judged by band_overlap_tt and the pump fault by the own row bandwidth_low_ss_hot (bandwidth_low's figure and limit at ss_hot, where the trim's codes, 17 to 20, no longer give the currents the trim counted on once two pump bits are swapped; in the sign-off run the faulted copy gave 2.233 MHz against 3 and was caught), so that the pump fault moves a row of the model; a fault run simulates only the row it names: one tuning run at tt and one model bench run at ss_hot. pump_binary_weights stays a row of its own.

The datasheet is doc/datasheet.md, the review table doc/design_review.rst, and the design failures met on the way doc/failures.md. doc/plots holds the tuning curves (doc/plots/tuning.png, benches/plot_tuning.py from the tuning bench's CSV files), the lock transient at tt of the loop bench (both runs of the two-run form, with the RNM's step case from each start; doc/plots/lock_transient_tt.png) and the phase noise by source of the jitter estimate (doc/plots/phase_noise.png), and the drawn qvco (doc/plots/qvco_layout.png, `make plot-layout` from the GDS).

The .ci/run of ed7dbb2 on a clean clone with an empty HOME (8 cores, 48 minutes of wall time) ran pytest (462 passed) and `signoff run` on both configurations: SIGNOFF OPEN on signoff/posqua.toml with exit 0 (21 of 27 spec items met, the six missed all on the pending list: the three cross-temperature rows and the flow's three; the three faults caught, the pump fault by bandwidth_low_ss_hot at 2.233 MHz) and SIGNOFF PASS on signoff/qvco.toml (the layout fault caught). It took 198.8 core-minutes against the budget of 150, and its longest bench-corner was the loop bench at ff_cold, 30.9 CPU minutes against 22 (loop tt 28.1, ss_hot 26.6; model tt 16.4): the CI budget is missed and stands in signoff/pending (ci_budget) with its three attempts (doc/failures.md, section 8).

The .ci/run of 87b5261 (pump.py's detector decks shared between its two callers, figures unchanged), on a clean clone in a scratch folder beside a copy of shared/ with an empty HOME, ended the same way with every figure quoted here unchanged: pytest 462 passed, SIGNOFF OPEN on signoff/posqua.toml (21 of 27, three faults caught), SIGNOFF PASS on signoff/qvco.toml, 192.8 core-minutes and a longest bench-corner of 29.6 CPU minutes (the loop bench at ff_cold), 46 minutes of wall time on 8 cores.

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Rows not met yet, and every part of the specification not built yet, stand in signoff/pending with their best figures.

## Commands

Two commands serve a fresh machine with the sky130A kit in `$PDK_ROOT` and the tools listed below on PATH:

| what | command |
|---|---|
| the main job: the closed loop on transistors at the typical corner (make draws and extracts the qvco first when build/layout/qvco.spice is missing or older than its sources), with its lock-transient plot in build/plots | `python3 -m pip install -r requirements.txt && make loop CORNER=tt` |
| the tests, as CI runs them | `bash .ci/run` (which ends in `make ci`: pytest, then `signoff run` on every configuration in signoff/, the CPU minutes of each bench-corner, the longest, and the core-minutes of each configuration) |

Both commands were run on clean clones of ed7dbb2 with an empty HOME: the main job drew and extracted the qvco, locked at tt (agreement 10%, locked power 33.685 mW) and wrote build/plots/lock_transient_tt.png in 24.8 minutes of wall time, leaving the clone's files unchanged; .ci/run ended as given under Results.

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
