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

RESULTS_TABLE

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Rows not met yet, and every part of the specification not built yet, stand in signoff/pending with their best figures.

## Commands

Two commands serve a fresh machine with the sky130A kit in `$PDK_ROOT` and the tools listed below on PATH:

| what | command |
|---|---|
| the main job: the closed loop on transistors at the typical corner, with its lock-transient plot in docs/plots | `python3 -m pip install -r requirements.txt && make loop CORNER=tt` |
| the tests, as CI runs them | `bash .ci/run` (which ends in `make ci`: pytest, then `signoff run` on every configuration in signoff/) |

Block benches run one corner each: `make bias pfd cp lpf qvco modes div2 div16 buf CORNER=tt` (or ss_hot, ff_cold, ss_cold, ff_hot). `make behavioural` closes the loop on behavioural stand-ins, `make model` prints the loop model's crossover and margin per band, `make tuning` runs the signed-off tuning bench at one corner.

## Tools

The project needs ngspice 45, Python 3 with the packages of requirements.txt, GNU make and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/posqua.toml` runs every bench at the typical, slow and fast corners and compares the project's copy of the locked limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a block (bias, pfd, cp, lpf, qvco, coil, div2, div16, buf) and posqua_top.sp, which instances them |
| benches/ | ngspice decks of the block benches, the tuning and loop benches and their measurement code |
| model/ | loop.py (loop gain, crossover, margin), step.py (phase error per REF cycle) |
| signoff/ | posqua.toml, the locked limits copy, pending |
| docs/ | datasheet, review table, design failures, plots |
| tests/ | pytest tests of the measurement and model code, cases and planted faults |
