# Posqua datasheet

## 1. Description

Posqua generates the quadrature local oscillator of a direct-conversion receiver at 4.0 GHz on sky130A. An integer-N charge-pump PLL divides the oscillator by 32 and compares it with a 125 MHz reference. The oscillator is a current-reuse LC QVCO: in each tank an NMOS and a PMOS cross-coupled pair share one current, and each PMOS is placed in its own n-well, whose potential is driven from the other tank through a MIM capacitor and a series res_high_po. That back-gate coupling pulls the tanks into quadrature with no coupling transistors and no extra current. Each tank is tuned coarsely by a 5-bit binary MIM bank and finely by inversion-mode NMOS varactors. A CML divide-by-2 on the I tank, with an identical twin on the Q tank for equal loading, feeds a TSPC divide-by-16 through a CML-to-CMOS converter. Four CML-to-CMOS buffers drive the mixer switches.

The calibration and control logic (band search, per-band pump trim, lock detection, standby and registers) is not part of this release; the loop is run from preset codes.

## 2. Ports

The top level, spice/posqua_top.sp, has the ports below.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5%, ground |
| REF | input | 125 MHz reference, CMOS levels |
| PD_N | input | bias enable, high in operation and standby |
| PD | input | standby: oscillator, dividers and buffers off, high active |
| EN | input | detector and pump enable; low tri-states the pump and holds the filter |
| RSTB | input | div16 reset, low active, release retimed into div16's clock |
| CAL, CALSEL1, CALSEL0 | input | calibration: the pump opened and VTUNE driven from V_CAL_M (00, 11), V_CAL_A (01) or V_CAL_B (10) |
| B4..B0 | input | bank code, both tanks; a set bit adds capacitance |
| C4..C0 | input | pump code, Icp = code × 60 µA; code 0 is never applied |
| LO_I, LO_IB, LO_Q, LO_QB | output | CMOS LO outputs, 30 fF mixer gate each; Q lags I by 90° |
| FB | output | divided feedback, 125 MHz |
| LOCKWIN | output | high while UP XOR DN lasts past the detector's window |
| S3..S0 | output | div16 state |
| VTUNE | analog | fine-tune node of the loop filter, for test |

## 3. Blocks

The blocks are one subcircuit each in spice/, with the reason for each size beside the device. Currents are at tt from each block's own bench.

| cell | function | first-cut design | current at tt |
|---|---|---|---|
| bias | references and calibration levels | weak-inversion beta multiplier with res_high_po, a V_GS/R branch that cancels its temperature slope, start-up injector; cascoded LVT PMOS outputs ivco 100 µA, icml 200 µA, icp 60 µA, ibuf 50 µA; V_CAL_M from a replica of one side of the core, V_CAL_A,B = V_CAL_M ∓ 0.15 V, each behind a follower | 0.33 mA of its own |
| pfd | phase-frequency detector | two resettable flip-flops, NOR reset with a 210 ps pulse, EN gating, matched UPB/DNB, LOCKWIN from UP XOR DN against a 0.5 to 1.0 ns RC delay | 0.08 mA |
| cp | 5-bit charge pump | binary unit arrays at L = 2 µm, per-bit steering switches that double as cascodes, a one-unit replica biasing the P array from the N array, CAL mux of LVT transmission gates | 1.9 mA at code 16 |
| lpf | loop filter | R1 2.40 kΩ, C1 109 pF, C2 0.49 pF, R3 0.50 kΩ, C3 0.49 pF (res_high_po, cap_mim_m3_1) | none |
| qvco | quadrature oscillator | LVT PMOS pairs 160/0.35 µm and LVT NMOS pairs 20/0.15 µm on a 1200/0.35 µm PMOS tail a tank; wells driven through 1.8 pF and 70 Ω from the other tank; inversion-mode NMOS varactors 48/0.5 µm behind 1.2 pF; 5-bit bank of 14.8 fF MIM units | 5.2 mA |
| coil | tank inductor (model) | 2.5 nH differential with 5.02 Ω, 35 fF and 400 Ω to substrate at each end: Q = 11 at 4 GHz | none |
| div2 | CML divide-by-2 | master-slave latches, MIM-coupled clock pairs, 300 µA tails, 1.94 kΩ res_high_po loads; a twin on the Q tank | 0.69 mA each |
| div16 | TSPC divide-by-16 | four ripple TSPC stages, RSTB retimed by two TSPC stages, first FB edge on the 16th CLK edge after release, tapped and aligned state outputs, a three-stage FB driver | 0.16 mA |
| buf | CML-to-CMOS buffer | 162 fF MIM coupling, self-biased inverter with 17 kΩ res_high_po feedback, a matched second stage and an output stage; inverting | 0.68 mA at 4 GHz into 30 fF |

## 4. Loop

The loop is a type-2 charge-pump PLL. Its open-loop gain is modelled in model/loop.py as

G(s) = (Icp / 2π) · Z(s) · (2π Kvco / s) / N · exp(−s T_ref / 2),

where Z(s) is the transimpedance of the whole third-order filter from the pump to VTUNE with the varactors' C_VTUNE beside C3, and the exponential is the REF sampling delay. The filter was sized in that model. With C3 + C_VTUNE behind a small R3 the shunt pole across R1 sits near 17 MHz at 2.5 pF, so R1 was lowered to 2.4 kΩ and C1 raised to 109 pF (zero at 0.61 MHz, about f_c/6.6), and R3 set to 0.5 kΩ. benches/lpf_tb.sp (make lpf) measures the kit's filter at tt within 0.2% of the model's transimpedance at 0.1, 0.6, 4 and 100 MHz.

The pump code of each band is the one whose Icp times Kvco lies nearest K_target = N · 2π · 4 MHz / R1, clamped to 1..31. The table below is `make model` at tt: Kvco is the slope at each band's lock voltage from the tuning bench's curves at tt (transistors, schematic, six VTUNE levels), C_VTUNE is 0.70 pF from benches/qvco_tb.sp at tt, and the secant ratio compares that slope with the secant between V_CAL_A and V_CAL_B of benches/bias_tb.sp at tt. It is a model run at one corner, not the signed-off model bench.

| band | lock VTUNE (V) | Kvco (MHz/V) | code | Icp (mA) | f_c (MHz) | margin (deg) | slope/secant |
|---|---|---|---|---|---|---|---|
| 9 | 0.42 | 121 | 31 | 1.86 | 2.71 | 69.0 | 0.42 |
| 10 | 0.60 | 246 | 23 | 1.38 | 4.01 | 69.0 | 0.86 |
| 11 | 0.69 | 242 | 23 | 1.38 | 3.95 | 69.1 | 0.86 |
| 12 | 0.78 | 294 | 19 | 1.14 | 3.97 | 69.1 | 1.07 |
| 13 | 0.86 | 289 | 19 | 1.14 | 3.90 | 69.1 | 1.07 |
| 14 | 0.94 | 284 | 20 | 1.20 | 4.03 | 69.0 | 1.07 |
| 15 | 1.03 | 253 | 22 | 1.32 | 3.95 | 69.1 | 0.97 |
| 16 | 1.15 | 144 | 31 | 1.86 | 3.19 | 69.4 | 0.56 |

Bands 10 to 15 hold 3.90 to 4.03 MHz and 69 deg. Bands 9 and 16 reach 4.000 GHz only near the ends of the VTUNE range, where Kvco falls and the code clamps at 31, so their crossover drops to 2.7 and 3.2 MHz; the calibration's band choice at V_CAL_M (section 6) keeps the loop off them at tt, and the model bench over every corner is still to be built. The six-level curves make the slope near the ends coarse.

model/step.py integrates the same loop in time (exact filter steps between detector events) and gives the phase error at each REF edge. The loop bench compares it with the transistors from the same start.

## 5. Measured figures

The figures below come from the block benches (make TARGET CORNER=...) and the signed-off benches run by `signoff sim`, all on transistors (schematic netlists, no layout). The loop bench's own figures are at tt.

### 5.1 Oscillator

The qvco bench (benches/qvco_tb.sp) runs band 16 at VTUNE = 0.85 V with every load of the top level; the tuning bench (benches/tuning.py) runs all 32 bands over VTUNE 0.40 to 1.30 V.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| lowest / highest frequency (GHz) | 3.571 / 4.468 | 3.445 / 4.405 | 3.647 / 4.431 | tuning bench |
| least band overlap (band) | 0.858 | 0.826 | 0.881 | tuning bench |
| frequency, band 16 at 0.85 V (GHz) | 3.930 | 3.792 | 4.009 | qvco bench |
| single-ended amplitude (V) | 0.512 | 0.410 | 0.586 | qvco bench |
| tank common mode (V) | 0.726 | 0.792 | 0.700 | qvco bench |
| current (mA) | 5.20 | 4.79 | 5.76 | qvco bench |
| Q lags I by (deg) | 89.95 | 89.93 | 89.97 | qvco bench |
| C_VTUNE (pF) | 0.713 | 0.738 | 0.674 | qvco bench |
| peak junction forward bias to the well (V) | 0.184 | 0.141 | 0.223 | qvco bench |

Started in the wrong mode at tt (make modes), the tanks reach Q lagging I by 89.97 deg in 20.9 ns, and five seeded random starts settle within 10.4 ns. The coupling measured as a coupled frequency offset is only m = 0.018 at tt, because the back-gate drive is nearly in quadrature with the tank voltage; its strength shows as a phase sensitivity of 1.64 deg for 0.1% of extra Q-tank capacitance. In two mismatch samples at tt Q lagged I by 85.1 and 79.1 deg (errors of 4.9 and 10.9 deg), so quadrature under mismatch is the main open risk of this first cut.

### 5.2 Loop

The loop bench (benches/closed_loop.py) finds the band nearest 4.000 GHz at V_CAL_M on the loaded qvco, takes the lock voltage and Kvco from a VTUNE staircase, sets the pump code as the calibration would, corrects the lock voltage from a pre-run of the whole top level, and closes the loop with every REF edge 50 ps ahead of its FB edge. At tt it picked band 12 (lock at 0.827 V, Kvco 282 MHz/V, code 20). It projected 7.2 minutes from one REF cycle (7.5 s of CPU) and ran the whole transistor loop in one run.

| figure | tt | run |
|---|---|---|
| locked | 1 | loop bench |
| worst of the last ten errors (ps) | 1.08 | loop bench |
| settled within 5 ps after (ns) | 192 | loop bench |
| locked power (mW) | 22.6 | loop bench |
| duty cycle, worst of four (%) | 49.5 | loop bench |
| standby power (mW) | 4.4 | loop bench |
| agreement with model/step.py (%) | 23.4 | loop bench |

agree_pct is the largest difference between the transistor loop's phase error and model/step.py's, over every compared REF cycle, as a share of the first error. The model uses the measured Kvco and the nominal 60 µA unit current and 1.5 pF of C_VTUNE; fitting it per corner is the model bench's work. At ss_hot and ff_cold the loop settles with a static phase offset beyond 5 ps (+28.4 ps and -9.0 ps after 50 REF cycles, with locked power 18.3 and 27.9 mW), because the pump's net charge at zero phase error moves from -11 to +37 fC over the corners (benches/pfd_tb.sp); the row that holds lock at every corner stays open.

### 5.3 Other blocks

| block | figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| bias | icp (µA) | 60.5 | 52.3 | 70.8 | bias bench |
| bias | I_u x R, -40 / 125 C against 27 C | +1.9 / -0.5% | | | bias bench |
| cp | I_up / I_dn at code 16 (µA) | 925 / 926 | 933 / 935 | 915 / 916 | cp bench |
| cp | worst mismatch over 0.40 to 1.30 V | 0.72% | 1.65% | 0.36% | cp bench |
| pfd | reset pulse (ps) | 211 | 263 | 168 | pfd bench |
| pfd | net charge at zero phase error (fC) | -8.8 | -11.2 | +37.0 | pfd bench |
| div2 | current (mA), input capacitance (fF) | 0.69, 13.0 | 0.67, 13.1 | 0.70, 12.8 | div2 bench |
| div16 | CLK to FB (ps), power at 2 GHz (µW) | 645, 292 | | | div16 bench |
| buf | delay (ps), duty (%), power (mW) at 4 GHz, 30 fF | 118.5, 50.3, 1.22 | 135.9, 54.4, 1.05 | 100.3, 47.8, 1.37 | buf bench |
| buf | rising-delay sigma, 10 samples (ps) | 0.64 | 0.89 | 0.50 | buf bench |

## 6. Rules for the control logic

The control logic is the next part to be built. The rules below come from the reviews of the plan and bind its design.

- The frequency count runs in the FB domain, extended by div16's state to 2 GHz resolution. The gate is retimed into div16's 2 GHz clock and S3..S0 are captured with the FB count at both gate edges, allowing for the divider's ripple delay, so that a count resolves one 2 GHz cycle and not one FB cycle.
- LOCKWIN is captured in a set-dominant latch that holds until the REF/2 logic has synchronised and cleared it, so that a pulse shorter than one 62.5 MHz period is never missed.
- After wake, the count window restarts once FB runs and the pump is enabled; a window that overlaps standby or start-up is discarded, so the first window after wake cannot declare loss of lock.
- The pump trim is taken at the temperature of use. The bias keeps I_u·R of res_high_po flat over temperature (section 5), and the model checks bandwidth and margin at each temperature extreme with the code trimmed at the other.
- CAL_FAIL is sticky until a new start, loss of lock restarts calibration at most once, codes are clamped to 1..31, and a write of code 0 is refused.
