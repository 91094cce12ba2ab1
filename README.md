# Posqua

Posqua is a 4.0 GHz quadrature LO synthesizer IP on SKY130 (sky130A, 1.8 V ±5%, −40 to 125 °C junction) for a direct-conversion receiver. An integer-N charge-pump PLL (N = 32 from a 125 MHz reference) locks a current-reuse LC quadrature VCO whose two tanks are coupled through the back gates of their PMOS pairs, so quadrature costs no extra current. Four CML-to-CMOS buffers drive I, Ī, Q and Q̄ into the mixer switches (30 fF each).

```
 REF 125M ─►┌─────┐ UP/DN ┌──────────┐ icp  ┌─────┐ vtune ┌────────────┐ IP IN QP QN ┌──────┐
            │ pfd ├──────►│ cp  5b   ├─────►│ lpf ├──────►│ qvco   5b  ├─────────────►│ buf×4├─► LO_I LO_IB LO_Q LO_QB
 FB 125M ──►└──┬──┘       │ +cal mux │      └─────┘       │ coils out- │              └──────┘   (30 fF each)
    ▲       LOCKWIN       └──────────┘                    │ side       │─┬─ IP IN ─► div2
    │   ┌────────┐ 125M  ┌─────────┐ 2G CMOS              └────────────┘ └─ QP QN ─► div2 twin (equal load)
    └───┤ div16  │◄──────┤ c2c buf │◄──────── div2 OIP
        │ TSPC   │ S3..0 └─────────┘
        └────────┘
 bias: beta multiplier with a CTAT branch and start-up ─► ivco icml icp ibuf, V_CAL_A/M/B
```

## Results

The table gives each row of the specification as it stands in this release. Every figure names the run that made it; "transistors" means the schematic netlists of spice/ with the kit's models, junction areas and estimated wire loads, as no block is drawn yet.

| row | limit | figure | run | status |
|---|---|---|---|---|
| lock at the typical corner (lock_typical) | locked = 1 | 1: the last ten FB edges within 1.1 ps of REF, 32 VCO cycles each, settled 192 ns after the first compared edge from a 50 ps REF lead | loop bench (benches/closed_loop.py), tt, transistors, whole loop in one run | met |
| lock at every corner | locked = 1 | 1 at tt; 0 at ss_hot and ff_cold, where the loop settles with a static phase offset of +28.4 and -9.0 ps | loop bench, every corner, transistors | pending |
| lowest frequency | at most 3.90 GHz | 3.571 (tt), 3.445 (ss_hot), 3.647 (ff_cold) GHz | tuning bench, transistors | met |
| highest frequency | at least 4.10 GHz | 4.468 (tt), 4.405 (ss_hot), 4.431 (ff_cold) GHz | tuning bench, transistors | met |
| band overlap | at least 0.25 band | 0.858 (tt), 0.826 (ss_hot), 0.881 (ff_cold) | tuning bench, transistors | met |
| locked power | at most 36 mW | 22.6 mW (18.3 at ss_hot, 27.9 at ff_cold) | loop bench, transistors | met |
| duty cycle (reported) | none | 49.5% (tt), 54.5% (ss_hot), 47.0% (ff_cold), worst of four | loop bench, transistors | reported |
| standby power (reported) | none | 4.4 mW (tt), 3.5 (ss_hot), 5.6 (ff_cold); most of it is the pump's unit arrays, which stay on with EN low | loop bench, transistors | reported |
| loop bandwidth | 3 to 5 MHz | 3.90 to 4.03 MHz in bands 10 to 15; 2.7 and 3.2 MHz in bands 9 and 16, which lock at the ends of the VTUNE range | make model, tt only, from the tuning bench's curves | pending (model bench) |
| phase margin | at least 55 deg | 69.0 deg | make model, tt only | pending (model bench) |
| model against transistors | at most 20% | 23.4% (tt), 60.0% (ss_hot), 24.8% (ff_cold) | loop bench, model/step.py with nominal I_u | pending |
| quadrature error | at most 3 deg | not measured: in two mismatch samples of the qvco alone Q lagged I by 85.1 and 79.1 deg, errors of 4.9 and 10.9 deg | qvco bench, tt, SEED 1 and 2 | pending |
| random jitter, reference spur, relock, cold start | see the specification | not built | | pending |
| logic bench, reset test, slack, routing | see the specification | not built (no control logic yet) | | pending |

doc/plots holds the tuning curves (doc/plots/tuning.png, made by benches/plot_tuning.py from the tuning bench's CSV files) and the lock transient at tt (doc/plots/lock_transient_tt.png, written by the loop bench itself). The datasheet is doc/datasheet.md, the review table doc/review.md, and the design failures met on the way doc/failures.md.

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Rows not met yet, and every part of the specification not built yet, stand in signoff/pending with their best figures.

## Commands

Two commands serve a fresh machine with the sky130A kit in `$PDK_ROOT` and the tools listed below on PATH:

| what | command |
|---|---|
| the main job: the closed loop on transistors at the typical corner, with its lock-transient plot in doc/plots | `python3 -m pip install -r requirements.txt && make loop CORNER=tt` |
| the tests, as CI runs them | `bash .ci/run` (which ends in `make ci`: pytest, then `signoff run` on every configuration in signoff/) |

Block benches run one corner each: `make bias pfd cp lpf qvco modes div2 div16 buf CORNER=tt` (or ss_hot, ff_cold, ss_cold, ff_hot). `make behavioural` closes the loop on behavioural stand-ins, `make model` prints the loop model's crossover and margin per band, `make tuning` runs the signed-off tuning bench at one corner.

## Tools

The project needs ngspice 45, Python 3 with the packages of requirements.txt, GNU make and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/posqua.toml` runs every bench at the typical, slow and fast corners and compares the project's copy of the locked limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a block (bias, pfd, cp, lpf, qvco, coil, div2, div16, buf) and posqua_top.sp, which instances them |
| benches/ | ngspice decks of the block benches, the tuning and loop benches and their measurement code |
| model/ | loop.py (loop gain, crossover, margin), step.py (phase error per REF cycle), bands.py (per-band Kvco at lock from the tuning curves, which wrote tests/cases/bands_tt.csv) |
| signoff/ | posqua.toml, the locked limits copy, pending |
| doc/ | datasheet, review table, design failures, plots |
| tests/ | pytest tests of the measurement and model code, cases and planted faults |
