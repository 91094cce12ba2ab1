# Posqua design failures

Each failure met while building Posqua, with its symptom, cause and fix. The newest are at the end of each section.

## 1. Loop and filter

**Margin short with a heavy varactor load.** Symptom: model/loop.py gave 59 deg at C_VTUNE = 2.5 pF for the example point (R1 2.7 kohm, C1 90 pF, R3 0.8 kohm), and 57 deg with R1·C1 at x0.74. Cause: C3 + C_VTUNE behind a small R3 acts as a shunt capacitor across R1 near the crossover, so its pole falls to about 17 MHz, not the R3 pole alone. Fix: R1 2.4 kohm, C1 109 pF, R3 0.5 kohm; the worst case in the hand sweep rose to 60.5 deg.

## 2. Benches and tools

**Kit multiplier ignored.** Symptom: a probe deck gave the same drain current for `mult=3` as for one device. Cause: the kit's FET subcircuits take `mult` as a parameter that ngspice does not apply as a multiplier here; `m=` and `nf=` with the total width do. Fix: every block multiplies kit devices with `m=` or `nf=` only.

**Repeated time point.** Symptom: the loop bench stopped with "time does not increase" on its first band-search run. Cause: ngspice writes the time of a PWL breakpoint twice in `wrdata` output. Fix: benches/waves.py keeps the later of two samples at one time and still refuses time that runs backwards.

**Whole-top transient too slow for a band search.** Symptom: 12 ns of the whole top level took 40 s of CPU (about 11 ms a time point for 540 transistors). Cause: device evaluation dominates (75% of the time), and every block is evaluated at every point. Fix: the band search and lock-voltage staircase run on the loaded qvco alone (coils, four buffers on 30 fF, div2, twin and c2c), and every transient uses KLU, which was 30% faster than the default solver on the same deck.
