# Posqua datasheet

## 1. Description

Posqua generates the quadrature local oscillator of a direct-conversion receiver at 4.0 GHz on sky130A. An integer-N charge-pump PLL divides the oscillator by 32 and compares it with a 125 MHz reference. The oscillator is a current-reuse LC QVCO: in each tank an NMOS and a PMOS cross-coupled pair share one current, and each PMOS is placed in its own n-well, whose potential is driven from the other tank through a MIM capacitor and a series res_high_po. That back-gate coupling pulls the tanks into quadrature with no coupling transistors and no extra current. Each tank is tuned coarsely by a 5-bit binary MIM bank and finely by inversion-mode NMOS varactors. A CML divide-by-2 on the I tank, with an identical twin on the Q tank for equal loading, feeds a TSPC divide-by-16 through a CML-to-CMOS converter. Four CML-to-CMOS buffers drive the mixer switches.

posqua_ctrl (rtl/posqua_ctrl.sv) runs the start-up, the band search, the pump trim, lock detection, standby and the register bus at 62.5 MHz from REF. The trim sets the pump code of each band from one ratiometric measurement, so that Kvco·Icp and with it the loop bandwidth and phase margin stay put over process, supply and temperature.

Every figure in this datasheet names the run that made it. "Transistors" means the netlists of spice/ with the kit's models and junction areas; of the blocks, only the qvco is drawn (layout/qvco.py, section 5.6), and "extracted" marks the figures of runs that simulate its extraction (Magic's, with parallel fingers merged), while every other block is still a schematic with its estimated wire loads. Figures of earlier runs on the schematic qvco say "schematic". "Model" means model/loop.py or the real-number models of model/rnm/ on parameters measured at the corner. Random jitter and phase noise are estimates and are labelled so.

## 2. Ports

The analog top level, spice/posqua_top.sp, has the ports below; posqua_ctrl drives its control inputs (section 6).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5%, ground |
| REF | input | 125 MHz reference, CMOS levels |
| PD_N | input | bias enable, high in operation and standby |
| PD | input | standby: oscillator pair feet, dividers, buffers and the pump's arrays off, high active |
| EN | input | detector and pump enable; low tri-states the pump and holds the filter |
| RSTB | input | div16 reset, low active; its rise arms the wake release, which cap16 decides in div16's clock (section 5.7) |
| CAL, CALSEL1, CALSEL0 | input | calibration: the pump opened and VTUNE driven from V_CAL_M (00, 11), V_CAL_A (01) or V_CAL_B (10) |
| B4..B0 | input | bank code, both tanks; a set bit adds capacitance |
| C4..C0 | input | pump code, Icp = code × I_u with I_u = 1.25 × icp (75 µA at tt); code 0 is never applied |
| LO_I, LO_IB, LO_Q, LO_QB | output | CMOS LO outputs, 30 fF mixer gate each; Q lags I by 90° |
| FB | output | divided feedback, 125 MHz |
| LOCKWIN | output | high while UP XOR DN lasts past the detector's window |
| S3..S0 | output | div16 state, for test |
| GATE | input | count gate from posqua_ctrl, in the REF/2 domain |
| GATE2, K3..K0 | output | the count gate retimed into div16's 2 GHz clock, and div16's state as cap16 captured it at GATE2's last edge |
| VTUNE | analog | fine-tune node of the loop filter, for test |

## 3. Blocks

The blocks are one subcircuit each in spice/, with the reason for each size beside the device. Currents are at tt from each block's own bench.

| cell | function | design | current at tt |
|---|---|---|---|
| bias | references and calibration levels | weak-inversion beta multiplier with res_high_po, a V_GS/R branch that cancels its temperature slope, start-up injector; cascoded LVT PMOS outputs ivco 100 µA, icml 200 µA, icp 60 µA, ibuf 50 µA; V_CAL_M from a replica of one side of the qvco core, V_CAL_A,B = V_CAL_M ∓ 0.15 V, each behind a follower | 0.33 mA of its own |
| pfd | phase-frequency detector | identical input buffers on REF and FB (so that the zero moves 0.02 to 0.13 ps per ps of FB's rise), two resettable flip-flops, NOR reset with a 210 ps pulse, EN gating, matched UPB/DNB, LOCKWIN from UP XOR DN against a 0.5 to 1.0 ns RC delay | 0.17 mW (pfd bench) |
| cp | 5-bit charge pump | one slice a bit (source switch, unit array at L = 2 µm, rail-to-rail steering pair with an output cascode on every steering switch, so that the array drains no longer carry OUT's bump back to the dump node); a folded-cascode follower holds the dump node at OUT; vbp from an eight-unit PMOS diode that a replica loop trims so UP equals DN at OUT's voltage; the IUNIT diode is 4/5 of a unit, so a unit carries 1.25 times the bias block's icp; PD opens the sources and main switches with the bias and amplifiers kept on, and per-slice MOS capacitors cancel the wake charge; CAL mux of LVT transmission gates | 3.89 mW at code 16; 1.78 mW in standby (cp bench) |
| lpf | loop filter | R1 2.40 kΩ, C1 109 pF, C2 0.49 pF, R3 0.50 kΩ, C3 0.49 pF (res_high_po, cap_mim_m3_1) | none |
| qvco | quadrature oscillator | LVT PMOS pairs 160/0.35 µm and LVT NMOS pairs 20/0.15 µm on a 1600/3 µm standard-threshold tail a tank, both tails six times one 266.5/3 µm reference diode that a 5:1 mirror of ivco feeds with 500 µA, so that pbias settles in about 35 ns under the tails' gate charge; well dividers of 5 kΩ; wells driven through 3.6 pF and 91 Ω from the other tank; inversion-mode NMOS varactors 48/0.5 µm fed through 0.77 kΩ with 0.5 pF at each varactor node; 5-bit bank, one MIM a bit; power-down opens the NMOS pair feet and keeps the tail bias; no fixed trim MIM since it was drawn (570 × 283 µm, section 5.6) | 5.95 mA and 0.095 mA in power-down before the 500 µA reference (qvco bench); about 0.4 mA more in both since (loop bench standby power) |
| coil | tank inductor (model) | 2.2 nH differential with 4.50 Ω, 35 fF and 400 Ω to substrate at each end: Q = 11.0 at 4 GHz (2.5 nH before the qvco was drawn; section 5.6) | none |
| div2 | CML divide-by-2 | master-slave latches, MIM-coupled clock pairs, 300 µA tails, 1.94 kΩ res_high_po loads; a twin on the Q tank | 0.69 mA each |
| div16 | TSPC divide-by-16 | four ripple TSPC stages preset to state 7 while RSTB is low, released by REL from cap16 on a CLK falling edge, tapped and aligned state outputs, a three-stage FB driver | 2.21 mW at 2 GHz with cap16 (div16 bench, one supply for both) |
| cap16 | count-gate capture | five C2MOS falling-edge flops retime GATE into div16's clock (GATE2, 4 to 6 cycles after GATE); S3..S0 captured on ckd, CLK through a replica of div16's clock-to-tap delay, so the capture lands in the state's stable time at every corner; the wake release (section 5.7): a flop on ks, CLK through a copy of div16's FB driver, samples REF once RSTB is high, and a line of six taps and seven flops walks the release back to CLK one cycle a step, so that div16's first FB edge after a wake is the 16th CLK edge after the one that sampled REF | 0.96 mW at tt (cap16 bench) |
| buf | CML-to-CMOS buffer | 640 fF MIM coupling, self-biased 36/14 µm first stage with 17 kΩ res_high_po feedback, a matched 27/10.5 µm second stage and a 22/7.4 µm output stage; inverting | 1.58 mA at 4 GHz into 30 fF |

The power by block at tt is given below, each from its own block bench (transistors, schematic qvco in the qvco bench, run at tt in this session on the tree of the sign-off run); each bench drives its block's bias inputs with its own sources, so the sum stands beside, not in place of, the loop bench's locked power of the whole top level (section 5.2).

| block | power at tt (mW) | bench and condition |
|---|---|---|
| bias | 1.27 (0.61 of its own) | bias bench, every output loaded |
| pfd | 0.17 | pfd bench |
| cp | 3.89 (1.78 in standby) | cp bench, code 16 |
| qvco | 11.16 (6.20 mA) | qvco bench, band 16 at 0.85 V |
| div2 and its twin | 2.48 (0.69 mA each) | div2 bench, supply current |
| c2c buffer | 1.73 | buf bench, 2 GHz |
| div16 and cap16 | 2.21 | div16 bench, 2 GHz, both on the bench's one supply (cap16 alone 0.96, cap16 bench) |
| four LO buffers | 11.37 (2.84 each) | buf bench, 4 GHz into 30 fF |
| sum | 34.3 | |

The div2 bench's later measures (the output period and the I/Q spacing) fail at tt and the figures after them are missing; its supply current above is read before them (signoff/pending, div2_bench_tt).

## 4. Loop and model

The loop is a type-2 charge-pump PLL. Its open-loop gain is modelled in model/loop.py as

G(s) = (k_pd · Icp / 2π) · Z(s) · (2π Kvco / s) / N · exp(−s T_ref / 2),

where k_pd (g_pd) is the share of Icp times the phase error that the pump delivers into the filter, measured by the model bench at each band judged (about 1.0 since the pump's steering switches were cascoded; 0.72 to 0.82 before), Z(s) is the transimpedance of the whole third-order filter from the pump to VTUNE, with the varactors' C_VTUNE behind the feed resistance r_feed, and the exponential is the REF sampling delay. The crossover is the unity-gain frequency of G, the phase margin 180° plus its angle there; loop.py also gives the closed-loop −3 dB bandwidth.

The model bench (benches/model_bench.py, bench model) measures every block at the corner and writes params.txt: the bias levels, every band's frequency at V_CAL_M (where the band search counts) and, for the bands judged, their curves at V_CAL_A and V_CAL_B (where the trim counts) and at the two midpoints, counted in a second transient started 150 ns before its first count so that the start-up drift has settled (doc/failures.md); the other bands are written at V_CAL_M alone, and the RNM's oscillator holds them flat there, C_VTUNE and r_feed from small VTUNE steps on the oscillating loaded qvco, each pump bit's current, the detector's charge against the phase error (zero error, then FB held at ±10, ±20, ±50 and ±100 ps, at the lock point and trimmed code of the band the cold start locks in, with FB's edge as the div16 bench gives it at the corner), the pfd's reset width and delay, the pump's standby leakage and wake time, the filter at the corner's R and C, the wake release (n_wake, t_wake_ckd and t_wake_cko from the wake bench's quick form, section 5.7), the window over which its state bits move (t_tap_delay, t_taps) and FB's rise, and the qvco's start time. loop.py, the noise budget and the RNM read that file. The bands judged are those that the calibration picks for some target from 3.90 to 4.10 GHz (targets a quarter band apart, band nearest the target at V_CAL_M), each at the VTUNE where it reaches each such target, with Kvco the slope of its curve there and the code the trim sets for it; Icp is the sum of the measured bit currents of that code, and g_pd·Icp the detector's gain, with g_pd measured by the pump bench about each band judged (at the middle of the trimmed codes, at the lowest and highest VTUNE of the band's points; the end codes differ by 1.4% at most) and each point judged at its own; the RNM takes the whole measured charge curve. The pump decks take the bias block's pump current and calibration levels the same way (the detector deck's cycle charges moved by 0.004 fC at most). When one block parameter is measured bad (the pump not matched within its wake window, or the tank not started), the bench leaves out only the figures that need it and says why.

The table below gives the model bench at each corner (the sign-off run of this release: `signoff run signoff/posqua.toml` in the .ci/run of 1d94c70 on a clean clone, the mended core's compact drawing with the pump of section 5.3, transistors with the extracted qvco and the other blocks' schematics, for every measured parameter; loop.py and the RNM for the figures). Bandwidth is the crossover of G, each point judged at the g_pd measured about it, and the codes are those the trim sets in the bands judged.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| crossover (MHz) | 3.756 to 4.304 | 3.733 to 4.560 | 3.643 to 4.129 |
| least phase margin (deg) | 62.8 | 60.3 | 63.1 |
| −3 dB closed-loop bandwidth (MHz) | 6.03 to 7.22 | 6.20 to 8.02 | 5.69 to 6.65 |
| detector gain g_pd over the bands judged | 1.038 to 1.065 | 0.989 to 1.053 | 1.026 to 1.033 |
| g_pd at the cold start's lock point, code | 1.060 at 0.842 V, 20 | 0.984 at 0.972 V, 19 | 1.034 at 0.871 V, 24 |
| net charge at zero phase error at that point (fC); settled phase error, −q_offset/(g_pd·Icp) (ps) | −3.47; +2.1 | −4.15; +3.4 | −3.95; +1.8 |
| bands judged | 4 to 15 | 3 to 13 | 2 to 15 |
| unit current (µA), pump wake (ns) | 73.9, 72 | 65.0, 176 | 86.5, 72 |
| FB rise, div16 bench (ps) | 39.5 | 50.6 | 33.3 |
| wake: t_wake_ckd, t_wake_cko (ps, quick wake run), n_wake | 899.8, 632.2, 16 | 1057.3, 825.1, 16 | 743.7, 503.1, 16 |
| wake: worst first FB edge − REF of eight phases (ps, quick wake run) | 234.8 | 238.0 | 224.4 |
| cold start, band search and trim to lock (µs, RNM) | 57.53 | 57.22 | 57.05 |
| relock after 100 µs of standby (µs, RNM, worst of its wakes; the oscillator restarts at its settled frequency, so the start drift (review C11) is not in these figures) | 0.992 | 1.216 | 0.816 |
| first FB edge − REF in the relock case, worst (ps, RNM) | −247.9 | −225.0 | +251.8 |
| random jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.356 | | |
| CPU of the bench (min) | 31.4 | 19.9 | 24.1 |

**Relock at two crossings beyond the corners.** The relock row binds at every corner, and the pump's net charge at zero error moves with supply and temperature (section 5.3), so two own rows judge it where the release before failed: relock_ss_cold, the model bench at ss_hot's process, 1.71 V and high R and C at −40 °C, and relock_ff_hot, at ff_cold's process, 1.89 V and low R and C at 125 °C. Each runs the whole model bench once more.

| figure | ss, 1.71 V, −40 °C | ff, 1.89 V, 125 °C |
|---|---|---|
| start band; lock point, code | 12; 0.929 V, 19 | 7; 0.826 V, 23 |
| g_pd there; net charge at zero phase error (fC) | 0.979; +2.98 | 1.141; +3.94 |
| crossover (MHz), least phase margin (deg) | 3.289 to 4.127, 62.4 | 3.687 to 5.007, 61.6 |
| cold start (µs, RNM) | 57.71 | 57.40 |
| relock after 100 µs of standby (µs, RNM, worst of its wakes; no start drift, as in the table above) | 0.944 | 0.888 |
| CPU of the bench (min) | 24.4 | 25.2 |

These are the model bench of the sign-off run (the .ci/run of 1d94c70; extracted qvco, the other blocks' schematics). Run the same way with `signoff sim` at ss, 1.89 V, 125 °C, which no row judges, it locks its start band 7 at 0.856 V with code 19 and +0.65 fC and relocks in 0.976 µs. The bandwidth rows are not judged at these crossings (the greatest crossover at ff, 1.89 V, 125 °C is 5.007 MHz, above the row's 5 MHz, which binds at tt, ss_hot and ff_cold). With the release before's pump, the same bench gave −16.3 fC at ss, 1.71 V, −40 °C, where the RNM's relock never came within 5 ps, and +21.0 fC at ff, 1.89 V, 125 °C, where the RNM found no lock from power-up within 400 µs.

The jitter estimate (0.356 ps at tt in the .ci/run of 1d94c70, 0.353 in that of ab66fa5; a model bench run at tt of 9dc31b0, with V_CAL given a slope, printed 0.946 ps with the divider's part at 0.932 ps, against 0.324 in the run of the same core before it: the cause was not read, doc/failures.md section 10) takes the detector's gain in the loop's shapes and refers the pump's noise current to the input through it.

**The bandwidth's spread by cause.** The crossover after trim spans 3.466 to 4.457 MHz over the three corners (137 points judged), −11.9 to +13.3% about its geometric mean, within the aim of 3.2 to 4.7 MHz. model/bw_split.py (`make bw-split FROM=...`, on the model bench folders of the sign-off run) splits it with f_c ∝ g_pd · (slope/secant) · (code · dcount / K_TARGET) · (K_TARGET · I_u · R1 / ΔV_CAL) · shape, the last factor being what the first-order form leaves out (the filter's poles, C_VTUNE behind r_feed). Each factor's spread about its own geometric mean is given in the table below; the trim cannot see the band curve's slope against the secant it counts between V_CAL_A and V_CAL_B, which now makes most of the spread, while the pump's gain, 0.73 to 0.82 in the last release, is within −6.5 to +4.3%.

| cause | all three corners (%) | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|
| bandwidth | −11.9 to +13.3 | −12.4 to +5.8 | −13.1 to +9.3 | −9.2 to +6.8 |
| g_pd | −6.5 to +4.3 | −1.3 to +1.2 | −5.5 to +5.3 | −0.5 to +0.6 |
| slope against secant | −15.3 to +11.8 | −11.3 to +6.3 | −17.4 to +9.0 | −11.0 to +5.9 |
| code quantisation | −2.6 to +2.4 | −1.5 to +1.3 | −1.9 to +3.2 | −2.5 to +1.8 |
| the corner's I_u · R1 / ΔV_CAL | −3.1 to +5.3 | 0 | 0 | 0 |
| shape (filter poles, C_VTUNE) | −3.0 to +2.5 | −0.4 to +0.8 | −0.8 to +1.1 | −0.5 to +0.8 |

**Across temperature (second review, case 1).** The cross-temperature bench (benches/cross_temperature.py, bench xtemp) runs at tt once for each temperature extreme. Each run measures, at the other extreme, the bias levels, two probe bands at V_CAL_M that place the bands the search can pick, those bands at V_CAL_M (widened while a pick sits on the range's edge) and the picks at V_CAL_A and V_CAL_B, where the trim counts; at its own temperature it counts the picks over the pump's range, 0.40 to 1.30 V, with their C_VTUNE, the filter, FB's rise and the pump with its detector gain at the middle target's code and lock point. Each target keeps the band and code of the trim; a lock point outside 0.40 to 1.30 V is judged at the range's end, an estimate of the loop just before it loses lock (past it the count window shows loss of lock and posqua_ctrl calibrates again). The table gives the cross-temperature bench of an earlier release's sign-off run (transistors, the schematic qvco, for every measured parameter; loop.py for the figures). In the sign-off run of ed7dbb2, on the extracted qvco, the run at 125 °C trimmed at −40 °C gave 1.46 to 1.64 MHz with a least margin of 61.6° (11.8 CPU minutes), and the run at −40 °C trimmed at 125 °C stopped because band 0 reaches only 4.0769 GHz at −40 °C against the highest target, 4.0778 GHz (8.2 CPU minutes).

| trimmed at, run at | bands picked | targets at the range's end | crossover (MHz) | least margin (deg) |
|---|---|---|---|---|
| 125 °C, −40 °C | 2 to 13 | 1 of 48, at 0.40 V (Kvco 90.7 MHz/V, k_pd 0.71) | 1.24 to 2.57 | 57.9 |
| −40 °C, 125 °C | 5 to 16 | 2 of 39, at 1.30 V (Kvco 94 and 114 MHz/V) | 1.94 to 4.05 | 63.3 |

The table is the cross-temperature bench of the .ci/run of 1d94c70 (tt, extracted qvco, the mended core with V_CAL flat, this release's pump; 1.10 to 2.25 MHz and 55.7° at −40 °C, 1.86 to 3.86 MHz and 63.8° at 125 °C in that of ab66fa5, with the release before's pump). In the release of ed7dbb2 every target's lock point lay past the pump's range at the other extreme (35 of 35, crossover 1.11 to 1.70 MHz); with the core's drift brought from −318 to −88 ppm/K at tt (section 5.1) one or two targets a run still reach the range's end, and those set the least crossover, so the row bandwidth_cross_temperature_low stays open while the greatest crossover and the margin rows are met. A temperature slope on V_CAL_A/M/B (1.36 mV/K at tt) met all three rows (3.09 to 4.55 MHz, 62.4° least) but took the least bandwidth at ss_hot to 2.60 MHz, and a slope of 0.80 mV/K kept the corners but gave 1.97 MHz at −40 °C, so the levels stay flat in this release (doc/failures.md, section 10).

**From a calibration at 27 °C.** `make xtemp-from-27` (the cross-temperature machinery at tt with the band search and trim at 27 °C, run temperatures on a 20 K grid toward each extreme with three bisections; a make target whose result is recorded here, not a sign-off row) on ab66fa5, extracted qvco: warming, every one of the 40 targets keeps its lock point inside 0.40 to 1.30 V up to 125 °C (98 K), with 2.78 to 4.04 MHz and 63.3° least at 125 °C; cooling, up to −40 °C (67 K), with 3.24 to 3.68 MHz and 64.2°. The loop calibrated at room temperature therefore stays locked over the whole junction range; at 125 °C its least crossover is 2.78 MHz, under the 3 MHz of the rows. On the core of the release of ed7dbb2 (the tree of 28dffb3, V_CAL flat) the same machinery found 55 K of warming (lost at 84.5 °C) and 45 K of cooling (lost at −20.5 °C).

## 5. Measured figures

### 5.1 Oscillator

The tuning bench (benches/tuning.py) counts all 32 bands at VTUNE 0.40 and 1.30 V in one transient after one start-up, stepping the bank in Gray order with holds sized by bit and direction, and checks that every count has settled: a count that moves more than 0.02% between its halves is printed as unsettled_counts, which the project's own row tuning_settled holds at zero. Its deck, and the loaded-qvco decks of the model, loop and cross-temperature benches, drive the qvco's and dividers' bias inputs with ideal currents at the values that an operating point of the bias block driving the same loads gives at the corner; the bias block's 115 transistors took over a third of each time step, and the model bench's 32 counts at tt moved by 1.8 kHz at most against the bias block on transistors (doc/failures.md). The qvco bench (benches/qvco_tb.sp) runs band 16 at VTUNE = 0.85 V with every load of the top level. The tuning and qvco_alone figures are of the extracted qvco; the qvco bench's rows below it are of the schematic qvco before it was drawn (with its estimated wire loads and the 2.5 nH coil), not run again.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| lowest / highest frequency (GHz) | 3.600 / 4.259 | 3.517 / 4.238 | 3.642 / 4.214 | tuning bench, sign-off run of ab66fa5, extracted (3.593 / 4.249, 3.529 / 4.252, 3.626 / 4.199 in that of ed7dbb2) |
| least band overlap (band) | 0.583 | 0.567 | 0.576 | tuning bench, sign-off run of ab66fa5, extracted (0.556, 0.532, 0.565 in that of ed7dbb2) |
| start after power-down, qvco alone with its coils, band 16 at 0.85 V (ns) | 4.36 | 5.90 | 3.10 | qvco_alone bench, sign-off run of signoff/qvco.toml in the .ci/run of ab66fa5, extracted (row qvco_start, at most 100; 5.39, 8.21, 3.62 before) |
| frequency, band 16 at 0.85 V (GHz) | 3.946 | 3.879 | 4.023 | qvco bench |
| single-ended amplitude (V) | 0.519 | 0.390 | 0.567 | qvco bench |
| tank common mode (V) | 0.781 | 0.847 | 0.706 | qvco bench |
| current (mA) | 5.94 | 5.10 | 5.99 | qvco bench |
| peak junction forward bias to the well (V) | 0.213 | 0.131 | 0.217 | qvco bench |
| C_VTUNE at 0.85 V (pF) | 1.70 | 1.89 | 1.54 | qvco bench |
| varactor feed pole, largest C_VTUNE (MHz) | 202 | 161 | 314 | qvco bench, r_feed from its operating point |
| start after power-down, band 16 (ns) | 6.7 | 11.2 | 4.2 | start deck, qvco with its loads, one 5 fC kick |

The ff_cold amplitude, common mode, current, junction bias and C_VTUNE are from the qvco bench before the qvco's power-down was moved to its pair feet, a change that moved the same figures at tt by under 4%. Kvco at V_CAL_M is 268 MHz/V in band 16 at tt (qvco bench at 0.78 and 0.88 V).

The coupling m is the coupled frequency offset, m = 2Q(f_coupled − f_free)/f_free with Q = 11, f_free measured with the Q tank held quiet by a 0.1 Ω short (make modes). It reads −0.026 at tt and 0.045 at ff_cold, because that measure also takes in the load change of the quiet tank; the detuning sensitivity, 16.4° for 1% of one tank's capacitance at tt (17.6° at ff_cold), corresponds to an effective m of 0.36 to 0.39. The coupling lag is 31.5° at tt and 25.3° at ff_cold, so sin φ is 2.4 to 5 times 4|m|, and every start in the wrong mode left it (below).

The quadrature bench (benches/quadrature.py) runs the qvco from the bias block with both coils, four buffers on 30 fF wired as in the top level, div2, its twin and the c2c buffer, at band 16 with VTUNE at V_CAL_M. Each mismatch sample is started with Q leading I; the error is the worst deviation from 90° of the four rising-edge spacings LO_I to LO_Q to LO_IB to LO_QB to LO_I, measured over the last 8 ns of an 80 ns run.

On the mended core's extraction the sign-off run of ab66fa5 (ten samples a corner, seeds 1 to 10, 95 ns a sample) gave a worst error of 2.59° at tt, 2.45° at ss_hot and 2.59° at ff_cold; that of ed7dbb2 2.28° at tt (0.54 to 2.28), 2.28° at ss_hot (0.31 to 2.28) and 2.14° at ff_cold (0.31 to 2.14); that of 9143aa2 (110 ns a sample) 2.35, 2.28 and 2.13°, each sample within 90 ± 3° after 15.9 to 67.6 ns; the nominal run without mismatch at tt gave 0.16° (section 5.6). The table below is of the schematic qvco of the last release. It gives the sign-off run of that release (`signoff run`, ten samples a corner with the kit's mismatch, seeds 1 to 10, transistors, schematic), whose runs lasted 80 ns. ff_cold sample 7 left the wrong mode at 80.5 ns, after that run's end, and printed the failing figure; rerun on its header for 130 ns it settled with an error of 0.72°, and the bench now runs to 110 ns (section 4 of doc/failures.md). The ff_cold samples were run again with the 110 ns bench (`signoff sim ... quadrature --corner ff_cold`): all ten settled, within 29.4 to 80.5 ns.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| worst error of ten samples (deg) | 2.32 | 2.32 | 2.36 of nine; sample 7 0.72 in the 130 ns rerun; 2.34 of ten with the 110 ns bench |
| errors of the ten samples (deg) | 0.13 to 2.32 | 0.27 to 2.32 | 0.11 to 2.36; 0.07 to 2.34 with the 110 ns bench |
| time to 90 ± 3° from a wrong-mode start (ns) | 17.6 to 23.1 | 14.7 to 22.2 | 29.4 to 55.8, and 80.5 |
| buffer delay sigma (ps) | | 0.30 | |

The buffer delay sigma comes from ten seeds at ss_hot with mismatch on the buffers alone, each buffer's delay solved from the four spacings. The 1.5° design target is missed at every corner in this run, and the 0.25 ps buffer target at ss_hot.

**Frequency drift by element.** The core of 3c754b4 (PMOS pairs 160 µm, NMOS pairs 20 µm, a plain x5 mirror) drifted −225.6 MHz from −40 to 125 °C (−340 ppm/K) at band 16 and VTUNE 0.85 V on an ideal 100 µA, and with --bias −318, −336 and −275 ppm/K at tt, ss and ff (drift bench, benches/qvco_drift.py, `make drift`, transistors, schematic). Its PMOS pairs made 96% of it through their threshold's temperature term: with that term at zero in a copy of the kit's LVT PMOS model the drift was −8.1 MHz, with the junction terms at zero −221.6 MHz; their capacitance rose by 68 fF from −40 to 125 °C as the pair spent more of each cycle in triode.

The committed core (review Q6) mends it in part with three changes: the mirror gives the tails a current that falls with temperature (XRBD, about 1 kΩ in XBD's source, lifts XBM's gate about 0.1 V, a step that counts for less as the overdrive grows with heat; XBM 26 µm), so the swing shrinks as the threshold falls; the PMOS pairs are 110 µm and the NMOS pairs, whose capacitance falls with heat, 40 µm; and two crossed 25 fF MIMs a tank, flat in temperature, put band 16 back where it was (4.371 GHz on the schematic against 4.372). The PMOS pairs now rise by 25.2 fF from −40 to 125 °C and the NMOS pairs fall by 5.1 fF. The drift bench takes --band, --vtune, another copy of the qvco (--qvco) and, with --bias, IBIAS at each temperature from an operating point of the bias block (105.2, 100.8 and 95.6 µA at −40, 27 and 125 °C at tt: it falls 9% by itself); it prints each element's large-signal capacitance in the differential mode (from the fundamental of its current into the I tank, through 0 V ammeters in a copy of the qvco), the supply current, the pairs' deepest source-to-well forward bias and the drift in ppm/K. The split of the committed core at tt with --bias is given in the table below (run build/q2/t7/drift_tt, schematic).

| element | C at 27 °C (fF) | Δf at −40 °C (MHz) | Δf at 125 °C (MHz) | share |
|---|---|---|---|---|
| PMOS pairs | 163.5 | +31.5 | −62.8 | 148.8% |
| NMOS pairs | 51.4 | −12.1 | +6.9 | −29.9% |
| varactors | 55.8 | −2.7 | −1.4 | −2.0% |
| LO buffers and divider | 35.8 | +3.3 | −2.8 | 9.6% |
| bank (band 16) | 145.0 | −0.5 | +1.2 | −2.6% |
| fixed MIMs | 50.5 | 0.0 | 0.0 | 0.0% |
| coupling network | 81.6 | −5.0 | +8.1 | −20.8% |
| coil | 2.272 nH | −0.3 | +0.9 | −1.8% |
| measured | 4.37071 GHz | +14.4 | −49.1 | −63.4 MHz |

The shares add to 101.2%, since the split is first order. The total drift of the committed core and of the core of 3c754b4 on the same bench (with --bias, schematic; ss is ss_hot's process, 1.71 V and high R/C at each temperature, ff ff_cold's) is given in the table below.

| drift, −40 to 125 °C | tt | ss | ff | runs |
|---|---|---|---|---|
| band 16, committed core | −63.4 MHz, −88.0 ppm/K | −105.7 MHz, −147.0 ppm/K | −37.1 MHz, −51.4 ppm/K | build/q2/t7/drift_* |
| band 0, committed core | −93.0 MHz, −115.7 ppm/K | −160.9 MHz, −197.4 ppm/K | −51.6 MHz, −65.1 ppm/K | build/q2/t7/drift_*band0 |
| band 16, core of 3c754b4 | −229.3 MHz, −318 ppm/K | −246.6 MHz, −336 ppm/K | −194.1 MHz, −275 ppm/K | build/drift/head_* |
| band 0, core of 3c754b4 | −338.4 MHz, −419.2 ppm/K | −395.5 MHz, −469.0 ppm/K | −265.3 MHz, −342.3 ppm/K | build/q2/head/drift_*band0 |
| qvco current at 27 °C (−40 °C) | 5.72 (6.68) mA, was 6.24 (6.46) | 5.17 (5.74) mA, was 5.33 (5.57) | 6.27 (7.42) mA, was 7.13 (7.35) | the same runs |

The goal of 100 ppm/K is met at tt and ff in band 16, not at ss nor in band 0 at tt and ss: at ss the tails sit near triode at −40 °C, which flattens the law, and narrower PMOS pairs, which would take more of it, lose quadrature at ff_cold (100 µm pairs left samples 2.9 to 3.6° off; doc/failures.md, the second pass). On the committed core's schematic the quadrature bench gave a worst error of ten samples of 1.91° at tt (0.96 to 1.91), 2.00° at ss_hot (0.51 to 2.00) and 2.52° at ff_cold (0.66 to 2.52), every sample within 90 ± 3° after 12.9 to 28.8 ns (`signoff sim ... quadrature --schematic`, seeds 1 to 10, runs build/q2/t7/quad_*); the core of 3c754b4 gave 2.28° worst on its extraction. The coupling is weaker: at ff_cold the modes bench (qvco_modes.py, schematic) reads a detuning sensitivity of 34.5° for 1% against 19.3° on the core of 3c754b4, a lag of 18.8° against 24.3°, and m 0.093 against 0.048, so sin φ/4m is 0.87 against 2.17 by that measure of m; every wrong-mode start of the thirty samples left it. The bands stay where they were: the tuning bench on the committed core's schematic (`signoff sim ... tuning --schematic`, runs build/q2/t7/tuning_*) gives 3.9481 to 5.0347 GHz with a least overlap of 0.874 band at tt, 3.8421 to 5.0015 GHz and 0.855 at ss_hot and 4.0043 to 4.9547 GHz and 0.860 at ff_cold, against 3.9641 to 5.0287 GHz and 0.860 at tt and 3.8407 to 4.9351 GHz and 0.851 at ss_hot on the core of 3c754b4's schematic (runs build/sch_tuning_*); on the schematic, without the drawing's wiring, the lowest frequency misses 3.90 GHz at tt and ff_cold on both cores, as before the layout. Kvco at 0.85 V in band 16 is 292.7 MHz/V at tt on the schematic (325.5 before), the start from power-down 3.85, 5.14 and 2.79 ns at tt, ss_hot and ff_cold (qvco_alone, `signoff sim` of a copy of signoff/qvco.toml on the schematic), and the pairs' sources stay within 0.15 V of forward bias to their wells at 125 °C. The other figures of this section are of the core of 3c754b4 (most on its extraction) until the committed core is drawn and its benches run again.

**Supply pushing.** With the bias block on the same supply, band 16 and VTUNE 0.85 V, the frequency falls as the supply rises (pushing bench, benches/pushing.py, `make pushing CORNER=x`, the corner's VDD and 50 mV either side, counted 80 to 96 ns after start, transistors, schematic; not in the sign-off run). A supply tone A at f_m gives a sideband of 20 log10(|K_push| A / (2 f_m)) with no help from the loop, and white supply noise is taken through the loop as a 4 MHz high pass. The figures are given in the table below.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pushing K_push (MHz/V) | −199.7 | −302.0 | −165.5 |
| supply tone for −42 dBc at 125 MHz (mV) | 9.9 | 6.6 | 12.0 |
| supply tone for −42 dBc at 10 MHz (mV) | 0.80 | 0.53 | 0.96 |
| white supply noise that adds as much jitter as the estimate (nV/√Hz) | 93 | | |
| white supply noise that uses the whole 1.5 ps (nV/√Hz) | 297 | | |

A regulated oscillator supply is left for later work.

### 5.2 Loop on transistors

The loop bench (benches/loop_bench.py, bench loop) finds the band nearest 4.000 GHz at V_CAL_M on the loaded qvco, takes the lock voltage and Kvco from a VTUNE staircase and sets the pump code as the calibration would. The whole loop on transistors until settled (1.3 µs from the release) would take more than 30 CPU minutes a corner: the transistor run's 220 ns took 5.0 to 6.3 CPU minutes in the sign-off run, which scales to 30 to 34 minutes, and an earlier session's machine took 26.7 s a REF cycle at tt. The bench therefore runs the two-run form that the specification gives for that case. Both runs are fixed in length by count.

- **Transistors, ten REF cycles started in lock.** One transient of the whole top level serves as pre-run and transistor run (the fourth attempt at CI's budget, doc/failures.md section 8): VTUNE and the filter's C1 node are held through 1 Ω at the staircase's lock voltage while the top level starts; at 118.5 ns the run stops and counts 20 tank periods, moves the hold to the top level's own lock voltage (from the band's curve and the counted offset) and, two REF cycles later, places REF 50 ps ahead of the FB edge two cycles on, with EN rising on the REF falling edge before and the hold let go 1 ns before EN; then it runs ten REF cycles. It must count 32 oscillator cycles in every REF cycle and correct with the right sign: VTUNE moves the way that closes the first error, and the error shrinks.
- **Settling run, 100 REF cycles.** The pfd, pump and filter are transistors, wired as in posqua_top, with the bias block's pump current and calibration levels as ideal sources at its operating point at the corner (at ss_hot the errors moved by 0.18 ps at most against the bias block on transistors, doc/failures.md). The oscillator and dividers are behavioural: C_VTUNE behind the varactor feed on VTUNE, and FB's phase integrated from the band's measured curve, its edge rising as fast as the pre-run's first transistor FB edge (the pfd's zero moves with FB's edge, doc/failures.md). It starts at the curve's lock voltage with REF 50 ps ahead, runs 100 REF cycles, 800 ns (the tail after the first undershoot decays with about R1·C1, 262 ns; at ff_cold the error still rose at 75 cycles, doc/failures.md section 8), and must hold the last ten errors within 5 ps.

The RNM's step case runs from each run's start (the same first error, the same frequency on the band's curve), with the pump measured at the lock point and trimmed code with the same FB edge (section 5.3). agree_pct is the worse of its agreement with the transistor run and with the settling run. The figures below are the loop bench of the sign-off run of this release (`signoff run signoff/posqua.toml` in the .ci/run of 1d94c70 on a clean clone), transistors, extracted qvco with the other blocks' schematics.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code | 9, 20 | 8, 19 | 8, 24 |
| lock VTUNE, loaded qvco / whole top level (V) | 0.841 / 0.892 | 0.974 / 1.027 | 0.874 / 0.931 |
| Kvco at lock (MHz/V) | 226.9 | 235.9 | 193.7 |
| FB rise, whole top level (ps) | 60.8 | 75.4 | 51.3 |
| g_pd at the lock point | 1.061 | 0.972 | 1.039 |
| transistors: first error, error after ten cycles (ps) | 50.7, −8.9 | 50.6, −7.2 | 51.4, −8.3 |
| settling run: error after 100 cycles, worst of the last ten (ps) | +0.76, 0.76 | +1.54, 1.54 | +4.01, 4.01 |
| settling run: within 5 ps from (ns) | 64 | 72 | 72 |
| locked (both runs) | 1 | 1 | 1 |
| agreement of the RNM with the transistor run / with the settling run (%) | 12.4 / 3.1 | 16.6 / 5.1 | 11.6 / 6.0 |
| locked power (mW) | 32.97 | 27.36 | 41.03 |
| duty cycle, worst of four (%) | 50.1 | 53.3 | 48.4 |
| standby power (mW) | 3.85 | 3.21 | 4.77 |
| CPU of the bench (min) | 44.2 | 39.9 | 46.1 |

The loop locks at all three corners. The settling run ends at +0.76, +1.54 and +4.01 ps, inside the 5 ps that the lock row asks of its last ten errors but past the review's 2 ps aim at ff_cold (+0.02, +0.35 and +1.04 ps with the release before's pump, whose net charge at zero error was near zero at these three corners and up to 21 fC at the crossings of supply and temperature beyond them, section 5.3); the pump's net charge at zero error is −3.5, −4.2 and −4.0 fC at the three corners' lock points against the plan's 2 fC (signoff/pending, pump_charge_crossings). The agreement with the transistor run is 12.4, 16.6 and 11.6% (13.3, 14.9 and 13.4% with the release before's pump). The power row is judged at tt; the unit current, 86 µA at ff_cold against 74 at tt, adds about 2 mW to the pump there. doc/plots/lock_transient_tt.png (written by the loop bench at tt in the .ci/run of 1d94c70, extracted qvco) shows both runs and the RNM.

### 5.3 Detector, pump and spur

The net charge at zero phase error is given two ways: with OUT held by a source (pfd bench, make pfd, code 16, OUT at 0.9 V), and into the filter left free on OUT (pump bench, benches/pump.py, at the lock point and the trimmed code, REF with 50 ps edges through 50 Ω and FB through 100 Ω with the corner's rise), which is what the loop's filter takes and what the model uses; a held OUT shorts the pump's fast bump on OUT and so counts charge that the filter never sees (doc/failures.md). The wake time comes from the pump bench (100 µs of PD, then PD release to the first cycle from which every cycle stays within 2 fC of the matched value). The spur bench (benches/spur.py) measures Kvco at lock on the loaded qvco, then runs pfd, cp and lpf with C_VTUNE behind the feed resistance, locked after trim, and gives spur = 20 log10(Kvco·V1 / (2 f_ref)) from the 125 MHz component V1 of VTUNE. The figures are from the sign-off run of this release, or from runs of this session on its cells, unless the table says otherwise.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| net charge at zero phase error, OUT held (fC) | +7.9 | +6.5 | +6.9 | pfd bench, an earlier release's cp (before the 75 µA unit) |
| net charge at zero phase error, on the filter (fC) | −3.47 | −4.15 | −3.95 | pump bench in the model bench (FB edge of the div16 bench), sign-off run of 1d94c70 (−2.29, −2.54, +0.82 in that of ab66fa5, with the release before's pump) |
| detector gain g_pd at lock | 1.061 | 0.972 | 1.039 | pump bench in the loop bench, sign-off run of 1d94c70 |
| g_pd over the bands judged | 1.038 to 1.065 | 0.989 to 1.053 | 1.026 to 1.033 | pump bench in the model bench, sign-off run of 1d94c70 |
| wake to 2 fC a cycle (ns) | 72 | 176 | 72 | pump bench in the model bench (36 REF cycles), sign-off run of 1d94c70 |
| standby leakage at OUT, 0.40 to 1.30 V | 0.009 nA | 0.02 nA | | cp bench, standby state (PD high, EN, UP and DN low) |
| standby leakage on VTUNE at 0.9 V (qvco varactors' junctions) | | 4.3 nA | | pump bench; qvco's VTUNE pin in power-down, 4.31 nA |
| reference spur (dBc) | | −72.6 | | spur bench, sign-off run of 1d94c70 (band 7 at 0.850 V, Kvco 273.6 MHz/V, code 18; its REF and FB are 50 ps ramps through 50 Ω, and it moves FB by 5.16 ps for zero net charge, −5.57 fC at zero error; −63.2 dBc in that of ab66fa5) |

In the last release the pump delivered 0.58 to 0.81 of Icp times the phase error into the filter, because its array drains carried OUT's bump back to the dump node (review table, F4); with an output cascode on every steering switch it now delivers 0.81 to 1.09 of it over ±100 ps (the pump bench in the model and loop benches at tt, ss_hot and ff_cold, sign-off run of 1d94c70), and the model still takes the measured gain. The detector's identical input buffers on REF and FB hold the net charge at zero error to 0.02 to 0.13 ps per ps of FB's rise (0.26 before), so the model bench's figure (the div16 bench's FB edge) and the loop bench's (the top level's) now differ little; the lock rows are judged on the loop bench's. With OUT held, the pfd bench gives +3.6 to +13.6 fC over the corners and crossings, so the 2 fC aim of the review is missed in that measure (signoff/pending, pump_charge_crossings).

**Settled phase error over supply, temperature and process.** A locked loop settles where the pump's net charge a REF cycle is zero, at a phase error of −q_offset / (k_pd · Icp). The RNM's relock ends at the first of ten REF cycles within 5 ps, so that error must stay under 5 ps wherever the loop locks, not only at tt, ss_hot and ff_cold (which pair 1.71 V with 125 °C and 1.89 V with −40 °C, where the release before had its supply and temperature slopes cancel). `make pump-crossings` (benches/pump_crossings.py; pump.lock_figures, the model bench's own detector deck, at each crossing of 1.71 and 1.89 V, −40 and 125 °C and tt, ss and ff transistors with R and C as the corners pair them, and at tt, 1.8 V, 27 °C; bias block outputs at the crossing, pfd, pump and filter on transistors, FB's edge from the div16 bench at the crossing; schematic; the detector decks' analysis alone took 98 CPU minutes, so a make target whose result is recorded here, not a sign-off bench) runs each crossing at OUT 0.78 V with code 24 and at OUT 0.95 V with code 18, about the lock points and codes that the model bench finds (0.826 to 0.972 V, codes 19 to 24). The table is its run on this release's pump. The relock rows at ss, 1.71 V, −40 °C and ff, 1.89 V, 125 °C (relock_ss_cold, relock_ff_hot) judge the model bench there (section 4).

| crossing (process, supply, temperature) | OUT (V), code | FB rise (ps) | net charge at zero error (fC) | k_pd | Icp (mA) | settled phase error (ps) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.78, 24 | 39.5 | −5.92 | 1.051 | 1.774 | +3.18 |
| tt, 1.80 V, 27 °C | 0.95, 18 | 39.5 | +1.15 | 1.062 | 1.332 | −0.81 |
| tt, 1.71 V, −40 °C | 0.78, 24 | 39.5 | −3.04 | 1.011 | 1.825 | +1.64 |
| tt, 1.71 V, −40 °C | 0.95, 18 | 39.5 | +0.80 | 1.011 | 1.370 | −0.58 |
| tt, 1.71 V, 125 °C | 0.78, 24 | 46.2 | −4.10 | 1.100 | 1.692 | +2.20 |
| tt, 1.71 V, 125 °C | 0.95, 18 | 46.2 | −1.49 | 1.047 | 1.271 | +1.12 |
| tt, 1.89 V, −40 °C | 0.78, 24 | 35.1 | −6.27 | 1.037 | 1.839 | +3.29 |
| tt, 1.89 V, −40 °C | 0.95, 18 | 35.1 | −1.43 | 1.052 | 1.381 | +0.99 |
| tt, 1.89 V, 125 °C | 0.78, 24 | 41.7 | +0.88 | 1.118 | 1.702 | −0.46 |
| tt, 1.89 V, 125 °C | 0.95, 18 | 41.7 | +6.03 | 1.126 | 1.278 | −4.19 |
| ss, 1.71 V, −40 °C | 0.78, 24 | 44.6 | +0.31 | 0.980 | 1.691 | −0.19 |
| ss, 1.71 V, −40 °C | 0.95, 18 | 44.6 | +2.96 | 0.978 | 1.269 | −2.38 |
| ss, 1.71 V, 125 °C | 0.78, 24 | 50.6 | −4.07 | 1.041 | 1.558 | +2.51 |
| ss, 1.71 V, 125 °C | 0.95, 18 | 50.6 | −2.14 | 1.007 | 1.169 | +1.81 |
| ss, 1.89 V, −40 °C | 0.78, 24 | 38.0 | −5.35 | 0.999 | 1.706 | +3.14 |
| ss, 1.89 V, −40 °C | 0.95, 18 | 38.0 | −0.57 | 1.016 | 1.280 | +0.44 |
| ss, 1.89 V, 125 °C | 0.78, 24 | 45.3 | +0.53 | 1.067 | 1.569 | −0.32 |
| ss, 1.89 V, 125 °C | 0.95, 18 | 45.3 | +4.92 | 1.105 | 1.178 | −3.78 |
| ff, 1.71 V, −40 °C | 0.78, 24 | 36.6 | −4.88 | 1.029 | 2.067 | +2.29 |
| ff, 1.71 V, −40 °C | 0.95, 18 | 36.6 | +0.43 | 1.037 | 1.552 | −0.27 |
| ff, 1.71 V, 125 °C | 0.78, 24 | 42.7 | −2.91 | 1.118 | 1.895 | +1.37 |
| ff, 1.71 V, 125 °C | 0.95, 18 | 42.7 | −0.46 | 1.044 | 1.425 | +0.31 |
| ff, 1.89 V, −40 °C | 0.78, 24 | 33.3 | −6.25 | 1.032 | 2.072 | +2.92 |
| ff, 1.89 V, −40 °C | 0.95, 18 | 33.3 | −1.07 | 1.051 | 1.557 | +0.66 |
| ff, 1.89 V, 125 °C | 0.78, 24 | 39.1 | +2.98 | 1.141 | 1.907 | −1.37 |
| ff, 1.89 V, 125 °C | 0.95, 18 | 39.1 | +6.75 | 1.143 | 1.434 | −4.12 |

The worst is −4.19 ps at tt, 1.89 V, 125 °C (0.95 V, code 18). The release before held −2.3, −2.5 and +0.8 fC at the three corners' lock points but −15.8 fC at ss, 1.71 V, −40 °C and +20.0 fC at ff, 1.89 V, 125 °C (scratch detector decks at zero error; doc/failures.md, section 12): its N main on-edge driver, which centred the three corners, left the steering pairs conducting together for 50 to 82 ps at each edge, and the current's split between them moves with supply and temperature. The drivers now overlap each pair for 24 to 33 ps (tt, mid-swing).

### 5.4 Random jitter (estimate)

The estimate combines the qvco's impulse sensitivity function, from 20 charge kicks of 10 fC in one transient against an unkicked run, with device noise from .noise at 12 points of the cycle; flicker comes from a frequency-sensitivity transient with gate-offset steps. The pump, pfd, filter, divider and buffer noise come from their own .noise runs at their operating points, and model/noise.py combines them through the loop's transfer functions from 10 kHz to 40 MHz. doc/plots/phase_noise.png shows the phase noise by source from the model bench at tt of the .ci/run of 1d94c70, transistors with the extracted qvco and the other blocks' schematics: 0.356 ps in all, 0.126 the qvco, 0.318 the dividers, 0.071 the pump, 0.052 the pfd, 0.038 the filter, 0.014 the varactor feed and 0.006 the buffers. The table below is an older stand-alone run at tt (benches/noise.py on the cells of 03:00 UTC of an earlier release, transistors, schematic qvco, at that release's loop bench lock point: band 12, Kvco 282 MHz/V, code 20), kept for its split of the qvco's share.

| source | estimate (ps rms) | budget (ps) |
|---|---|---|
| qvco (thermal 0.055, coil 0.020, flicker and bias 0.090) | 0.108 | 0.3 |
| pump and pfd | 0.105 | 0.4 |
| R1, R3 and varactor feed | 0.061 | 0.2 |
| dividers (div2 and c2c 0.278, div16 0.141) | 0.312 | 0.2 |
| buffers | 0.008 | 0.3 |
| total | 0.352 | 0.8 |

The reference is left out; a flat −150 dBc/Hz reference would add 0.16 ps. The dividers exceed their share because the c2c converter shares the enlarged LO buffer cell and its first stage sees only 0.3 V of div2's swing.

### 5.5 Other blocks and the crossings

The figures below are from the block benches at the corner named, transistors, schematic.

| block | figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| bias | icp (µA) | 60.5 | 52.3 | 70.8 | bias bench |
| bias | V_CAL_A / M / B (V) | 0.712 / 0.863 / 1.014 | 0.734 / 0.886 / 1.034 | 0.682 / 0.833 / 0.987 | bias bench |
| bias | I_u × R, −40 / 125 °C against 27 °C | +1.9 / −0.5% | | | bias bench |
| pfd | reset pulse (ps) | 211 | 263 | 168 | pfd bench |
| div2 | current (mA), input capacitance (fF) | 0.69, 13.0 | 0.67, 13.1 | 0.70, 12.8 | div2 bench |
| div16 | CLK to FB (ps), power at 2 GHz with cap16 on the same supply (µW) | 638, 2208 | | | div16 bench, this session (645 and 292 in an earlier release's run; that figure's conditions not read again) |
| buf | delay (ps), duty (%), current (mA) at 4 GHz into 30 fF | 93.5, 50.9, 1.58 | 111, 53.3, 1.52 | 77.5, 49.2, 1.68 | buf bench |
| buf | wake (ns) | 12.5 | 16.7 | 9.5 | buf bench |

Each block's shortest bench was run once at the crossings ss_cold, ff_hot (1.71 V), sf and fs at both temperature ends (sf_hot, sf_cold, fs_hot, fs_cold) and with the passives against the transistors (ss_rclow, ff_rchigh). The bias block starts (8.2 to 9.6 µs to 99%) and holds I_u × R within −1.2 to +3.3% over temperature at every one; div2 divides 4 GHz with 292 to 474 mV of differential swing; div16 divides by 16 at 0.5, 2 and 3 GHz with no wrong state and the first FB edge on the 16th clock edge; the filter ran at all eleven corners. The pump's misses are in section 5.3. The buffer and qvco benches were not run at the crossings.

### 5.6 The drawn qvco

The qvco is drawn by layout/qvco.py, a klayout.db script for this cell alone (`make layout` writes build/layout/qvco.gds, its extraction and the merged netlist; `make plot-layout` draws doc/plots/qvco_layout.png from the GDS; `make wiring` writes doc/qvco_wiring.md, section 5.6.1). The drawing below is of the settled core (PMOS pairs 110 µm, NMOS pairs 40 µm, the crossed 25 fF MIMs, XRBD; section 5.1) at the commit that adds this paragraph. It measures 600.7 × 318.9 µm (0.19 mm², inside its substrate guard ring; 576.5 × 321.8 µm before this drawing), with the two coils outside the cell and its ports labelled on metal 3. IP and IN are labelled at the coil-side edge, the left-hand ends of their metal-3 tracks, 3.5 µm inside the cell's edge and inside the guard ring (x = −296.81 µm, y = 134.18 and 140.38 µm), QP and QN at their mirror image (x = +296.81 µm, the same y); VDD and VSS on the axis (x = 0, y = 87.78 and 96.78 µm), as are VTUNE, B4 to B0 and PD; IBIAS at x = −51.1 µm. tests/test_layout.py reads the mirror and the coil-side edge from the GDS's labels. The figure shows its diffusion, poly, metals 1 to 4 and MIM layer.

![qvco layout](plots/qvco_layout.png)

The floorplan runs in rows from the bottom: the two tails interdigitated in five rows of 64 fingers (ABBA and BAAB, common centroid; the drain bars change places from row to row) with the bias and power-down MIMs and XRBD beside them; the transistor row, aligned at its devices' tops: the bias and bank drivers in the middle, then outwards the feet, the cross pairs, the well switches and, towards the coil-side edge, the crossed MIMs, the bank MIMs (one MIM of its total area a bit) and the varactor MIMs; the resistor and bank-switch row, with each bank switch and its two bias resistors above the bit's MIMs, each varactor above its MIM with its gate resistor beside it, and each coupling resistor directly above its own well; the top row with the coupling MIMs and the tuning filter's MIM. The Q half is the I half mirrored about the vertical axis. The tank strap is the pair of metal-3 tracks IP and IN in the channel above the transistor row (1.2 µm wide, from the port at the coil-side edge to the pair drains, 202 and 198 µm long): the pair drains, the crossed MIMs, every bank MIM and both varactor MIMs land on it by 1.2 µm metal-2 stubs, so each is within 1.2 µm of the strap and within 200 µm of the port along it (the pair drains farthest, the varactor MIMs nearest); the varactors and the bank switches are 51 µm above the strap in the resistor row, joined to their MIMs in the same channel; the coupling MIMs are reached by a 1.2 µm metal-4 riser each, 125 µm up. Each coupling resistor stands in the resistor row 60 µm above its well (XKRIP's centre 4.2 µm from XPIP's, XKRIN's 10 µm outside XPIN's, since the two 14.4 µm resistors are wider than the two 10 µm wells), and reaches the well's track by a 1.5 µm stub; each well's body pin leaves its upper tap row by a 0.8 µm stub to the same track. Each back-gated PMOS has its own n-well, tapped in a row below and a row above its fingers and a column on each side of them. The DC paths are drawn for their current as before (section 5.6.1); the PMOS pairs' inner strips are 0.45 µm of metal 1. A p-tap guard ring, 1 µm of tap, li and metal 1, runs 2 µm outside everything, and every VSS track runs out to it. Not drawn as the plan asks (review table, Q7 to Q9): the strap is metal 3, not wide metal 4 and 5, and 200 µm long rather than short, since the bank and varactor MIMs stand in a row beside the pairs rather than round them; the coupling MIM of each well's network stays in the top row (XKCIP, which drives wip, is on the Q half, 125 µm above the strap), with the coupling net crossing the axis between VSS shields, rather than beside its well; the cell is 4% wider than before.

The extraction is Magic's, capacitance only, with each device's parallel fingers merged into the schematic's one device by layout/fingers.py (Magic's 636 fingers took eight times the schematic's CPU; doc/failures.md, section 5); signoff's pex check matches the merged netlist against the schematic and Magic's capacitance. Every bench that lists the qvco in signoff/posqua.toml simulates it: tuning, quadrature, spur, model, loop and cross-temperature. The other blocks are still schematics with their estimated wire loads, and so is the top level's wiring between them.

Wiring capacitance of the extraction (make layout, sums of Magic's capacitors on each node), the first drawing (e32c97d, the core before 46349e0), this drawing on the same core (1fcfe9d) and this drawing of the settled core (this commit; with the fold of dfb3fe8 the same to 0.1 fF except win 83.3 fF and the coupling nodes 243.7 and 243.5):

| node | first drawing | compact, same core | compact, settled core |
|---|---|---|---|
| IP = QP (fF) | 370.1 | 348.3 | 350.6 |
| IN = QN (fF) | 366.6 | 354.3 | 357.8 |
| IP to IN (fF) | 36.5 | 28.9 | 30.4 |
| wells wip, win (fF) | 100.7, 97.8 | 94.0, 94.0 | 81.5, 85.7 |
| bank node i4a (fF) | 41.0 | 37.5 | 38.0 |
| varactor gate vgip, vgin (fF) | 113.4, 114.3 | 82.0, 82.8 | 82.4, 82.8 |
| coupling nodes kip, kqn (fF) | 248.0, 247.8 | 244.6, 244.5 | 246.1, 245.9 |
| all wiring (fF, capacitors) | 8519, 800 | not summed | 8529, 767 |

IN carries 7 fF more than IP (3.5 before): its riser to the coupling MIM runs 6 µm from a VSS riser, and its track passes over the IP-side MIMs' stubs; IP = QP and IN = QN to the 0.1 fF. The bank's switch nodes and the varactors' gate nodes are counted with the tank: with a bit off, its switch node's capacitance is in series with its MIM, and the varactor's gate node is in series with its 1.2 pF MIM (doc/failures.md, section 9).

Tuning bench on the extraction (`signoff sim signoff/posqua.toml tuning --corner C -j 1`, one corner a run):

| drawing, core | tt | ss_hot | ff_cold |
|---|---|---|---|
| first drawing, core before 46349e0 (datasheet of 7848513) | 3.5497 to 4.1733 GHz, 0.5352 band | not run | 3.5816 to 4.1258 GHz, 0.5463 |
| compact (abab29c), same core | 3.6074 to 4.2943 GHz, 0.596 (build/tune_z_tt) | 3.5437 to 4.2999 GHz, 0.5754 (build/tune_z_ss_hot) | 3.6392 to 4.2389 GHz, 0.6033 (build/tune_z_ff_cold) |
| compact, settled core with the fold (dfb3fe8) | 3.5711 to 4.1627 GHz, 0.5661 (build/tune_m_tt) | not run | 3.6146 to 4.1366 GHz, 0.5509 (build/tune_m_ff_cold) |
| compact, settled core (this commit) | 3.5997 to 4.2592 GHz, 0.583 band (build/tune_u_tt) | 3.5169 to 4.2379 GHz, 0.5668 (build/tune_u_ss_hot) | 3.6420 to 4.2140 GHz, 0.5756 (build/tune_u_ff_cold) |

tune_low asks at most 3.9 GHz, tune_high at least 4.10 GHz, band_overlap at least 0.25 band (signoff/posqua.limits.toml). The compact drawing gave back the top band that the first drawing lost: on the same core 4.2943 GHz at tt against 4.1733, and 4.2389 at ff_cold against 4.1258 (tune_high's margin 139 MHz, was 26). On the settled core, whose crossed MIMs put back the capacitance its narrower PMOS pairs gave up, this drawing gives 4.2592 GHz at tt and 4.2140 at ff_cold, 114 MHz above tune_high. The quadrature bench at tt on this commit's extraction (`signoff sim signoff/posqua.toml quadrature --corner tt -j 1`, ten samples, build/quad_u_tt) gives 0.453 to 2.587° (worst sample 1; all ten settled in the right mode); with the fold (dfb3fe8, build/quad_m_tt) three of ten samples started in the wrong mode and stayed 180° off (section 5.6.1); on abab29c's drawing of the core before it, 0.642 to 2.184° (build/quad_pre_tt). signoff/qvco.toml passes on this commit (`signoff run signoff/qvco.toml -j 2`: DRC clean, LVS matched with 136 devices and 14 ports, pex accepted with 8529 fF, qvco_start 4.355, 5.901 and 3.097 ns at tt, ss_hot and ff_cold against 100; with the fold, dfb3fe8, 4.385, 5.963 and 3.11 ns, the layout fault well_tap_left_out caught by LVS). The sign-off run of this release (the .ci/run of ab66fa5) simulates this drawing; its figures are in sections 4, 5.2 and 5.8.

Drawing the qvco changed the schematic, which stays the LVS reference: its estimated wire loads and its four diode_ps2dn well diodes are gone (the extraction gives each n-well's capacitance to the substrate), its 0.35 µm resistors are the kit's res_high_po_0p35 with lengths for the same resistance at tt, the reset resistors are 0.52 µm long, and the 34 fF fixed MIMs are removed. The coil went from 2.5 to 2.2 nH at the same Q of 11.0 at 4 GHz, since the extraction's wiring left the top band 0.3 GHz short of tune_high (doc/failures.md, section 5). The back-gate path was folded into the coupling resistors and taken back (section 5.6.1): the coupling resistors stay at 91 Ω drawn (with the computed path the silicon's total is about 160 Ω, and the quadrature bench run with 160 Ω in a scratch copy of the schematic and the merged extraction left sample 8 at tt and samples 5 and 8 at ff_cold in the wrong mode: review Q8 stays open, doc/failures.md section 10); the NMOS pairs keep their eight fingers (0.91 of the 125 °C limit on an inner strip, within the rule).

The table below gives how far the figures moved when the qvco was drawn. The first column is the sign-off run of the release before it (the schematic qvco with its estimated wire loads and the 2.5 nH coil), the second the drawn QVCO's release's schematic without wire loads and with the 2.2 nH coil (`signoff sim ... --schematic`, tt), the third that release's extracted qvco (sign-off run, tt, unless marked). "Sign-off run" here is the .ci/run of 9143aa2; this release's figures are in sections 4 and 5.2.

| figure at tt | schematic, release before | schematic, 9143aa2 | extracted, 9143aa2 |
|---|---|---|---|
| lowest / highest frequency (GHz) | 3.595 / 4.544 | 3.940 / 5.081 | 3.593 / 4.249 |
| least band overlap (band) | 0.853 | 0.877 | 0.556 |
| lock band, Kvco at lock (MHz/V), C_VTUNE at lock (pF) | band 16 at V_CAL_M: 268, 1.70 at 0.85 V (qvco bench) | band 31, 274.4, 1.717 (spur bench) | band 7, 215.0, 1.921 (spur bench, `signoff sim`) |
| quadrature, worst of ten samples (deg) | 2.42 | 2.53 (`signoff sim`) | 2.35 (0.53 to 2.35) |
| loop bandwidth least / greatest (MHz), phase margin (deg) | 4.00 / 4.50, 63.1 | none: no band reaches 3.9 GHz at V_CAL_M (model bench) | 3.64 / 4.41, 62.4 |
| relock (µs), cold start (µs) | 1.192, 57.7 | none, as above | 1.144, 57.7 |
| lock on transistors, model against transistors (%) | 1, 13.5 | not run | 1, 11.8 |
| random jitter (ps, estimate) | 0.445 | not run | 0.362 |
| start from power-down, qvco alone (ns) | 4.79 (qvco_alone bench, `signoff sim`, with the 2.5 nH coil) | not run | 5.39 (qvco_alone bench, sign-off run of signoff/qvco.toml) |

#### 5.6.1 Wiring resistance and current density

The extraction is capacitance only, so layout/wiring.py (`make wiring`) computes the resistance that the drawn wiring puts on the tank, the back-gate drive and the DC paths from the widths, lengths and cut counts that layout/qvco.py draws, with the kit's sheet and cut resistances and current-density rules (the technology LEF's figures, the n-well's sheet and the licon's cut from the kit's Magic tech file), and writes doc/qvco_wiring.md, a generated file; the tables below are copied from it at the commit that adds them (the settled core). The kit's DC limits are given at 90 °C; they are carried to 125 °C by Black's equation with Ea = 0.9 eV and n = 2 (×0.282), an assumption of this table, and a ratio of 0.8 or less is counted as within the rule with margin. The currents are 3 mA a tail and 1.5 mA a pair device (the settled core runs 2.7 mA a tail at 27 °C and 2.4 at 125 °C, 3.3 at −40 °C where the limit is far higher). Each figure is of the I half; the Q half is its mirror image, cut for cut.

Tank: from the port (the label at the coil-side edge) to each MIM's plate and each pair drain. The first drawing put 7.2 to 10.4 Ω between its ports (inside the cell) and the bank and varactor MIMs; now the varactor MIMs are 3.0 and 4.1 Ω from the port and the bank MIMs 4.5 to 7.3 Ω, the crossed MIMs 7.8 to 8.8 Ω, the pair drains 7.3 to 8.3 Ω and the coupling MIMs 13.6 and 16.2 Ω (their 1.2 µm risers carry only the coupling branch).

| node | to | path | ohm |
|---|---|---|---|
| IP | XCFIA.T | met3 ch2 142.9 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 7.77 |
| IP | XCFIB.B | met3 ch2 137.6 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 7.91 |
| IP | XI0CA.T | met3 ch2 58.6 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 4.51 |
| IP | XI1CA.T | met3 ch2 70.4 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 4.93 |
| IP | XI2CA.T | met3 ch2 85.5 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 5.52 |
| IP | XI3CA.T | met3 ch2 105.5 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 6.30 |
| IP | XI4CA.T | met3 ch2 132.1 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 7.34 |
| IP | XKCQN.T | met3 ch2 192.8 um, met4 riser, met3 ch3 1.0 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 16.15 |
| IP | XNIP.D | met3 ch2 199.9 um, 24 via2, bar and 4 strips | 8.33 |
| IP | XPIP.D | met3 ch2 184.0 um, 54 via2, bar and 6 strips | 7.68 |
| IP | XVCIP.T | met3 ch2 49.1 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 4.09 |
| IN | XCFIA.B | met3 ch2 140.8 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 8.81 |
| IN | XCFIB.T | met3 ch2 135.5 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 8.25 |
| IN | XI0CB.T | met3 ch2 52.5 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 5.13 |
| IN | XI1CB.T | met3 ch2 61.9 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 5.37 |
| IN | XI2CB.T | met3 ch2 73.8 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 5.83 |
| IN | XI3CB.T | met3 ch2 88.9 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 6.43 |
| IN | XI4CB.T | met3 ch2 108.9 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 7.21 |
| IN | XKCQP.T | met3 ch2 149.1 um, met4 riser, met3 ch3 0.2 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 13.64 |
| IN | XNIN.D | met3 ch2 192.6 um, 24 via2, bar and 4 strips | 8.28 |
| IN | XPIN.D | met3 ch2 172.1 um, 54 via2, bar and 6 strips | 7.32 |
| IN | XVCIN.T | met3 ch2 0.5 um, 6 via2 at the track, 6 via2 and 6 via3 at the plate's tab | 2.96 |

Back-gate path, per well: from the coupling resistor's end to the device's body. The n-well column is the resistance that the fingers' distributed load sees through the tap bar, the contacts and the well, solved on a 0.25 µm grid of the kit's n-well sheet (950 Ω/sq at the nominal style; 1350 at the kit's high corner, which scales that column by about 1.4); the last column is the same well tapped along its lower edge alone.

| well | device | wiring (ohm) | n-well and taps, as drawn (ohm) | total (ohm) | n-well and taps, lower row alone (ohm) |
|---|---|---|---|---|---|
| wip (and wqp) | XPIP | 14.0 | 55.3 | 69.3 | 581.1 |
| win (and wqn) | XPIN | 14.7 | 55.3 | 70.0 | 581.1 |

Folded into the schematic, then taken back: the design value of the coupling path is the schematic's 91 Ω from the coupling MIM to the well's diffusion, so the fold drew each coupling resistor for the rest of it (on its own drawing the path was 69.3 and 69.6 Ω): 91 − 69.3 = 21.7 Ω in XKRIP and its mirror XKRQP (l = 1.40 µm at w = 40 µm), 91 − 69.6 = 21.4 Ω in XKRIN and XKRQN (l = 1.36 µm), at the kit's tt resistance at 27 °C (10.6 Ω of heads and 7.92 Ω a µm of length at w = 40 µm; the kit gives 88.6 Ω for the 9.85 µm that the schematic's 91 Ω stood for). That schematic was committed with the merge of the settled core (dfb3fe8) and drawn: DRC clean, LVS matched, signoff/qvco.toml PASS. But the extraction is capacitance only and the schematic has no element for the path, so every bench then simulates 21.7 Ω where the silicon has 91: the quadrature bench at tt on that extraction (build/quad_m_tt) put three of ten samples in the wrong mode (180° off; the other seven 0.352 to 2.27°). The resistors are back at the settled core's 9.85 µm (l = 9.85 µm, this commit), so the benches simulate the 91 Ω of the design and the silicon carries 91 + 69.3 and 91 + 70.0 Ω, a lag larger than designed by that path; the fold waits for the path to be in the simulated netlist (an RC extraction of the wells and the back-gate wiring, or a schematic element for it that LVS does not count). Most of the path is n-well, whose sheet is 40% higher at the kit's high corner, and a DC sheet model of what is a distributed RC at 4 GHz.

Current density at 125 °C on the DC paths:

| path | element | layer | current (mA) | width (um) or cuts | density | limit at 125 C | ratio |
|---|---|---|---|---|---|---|---|
| VDD | track ch1, each side of the axis | met3 | 3.00 | 4.00 | 0.75 mA/um | 1.921 mA/um | 0.39 |
| VDD | via2, track to a tail spine | via2 | 3.00 | 70 | 0.043 mA/cut | 0.136 mA/cut | 0.32 |
| VDD | tail spine | met3 | 3.00 | 3.00 | 1.00 mA/um | 1.921 mA/um | 0.52 |
| VDD | a tail row's source bar, each end | met2 | 0.60 | 1.20 | 0.50 mA/um | 0.791 mA/um | 0.63 |
| VDD | via2, spine to a row's source bar | via2 | 0.60 | 21 | 0.029 mA/cut | 0.136 mA/cut | 0.21 |
| topi | a tail row's drain bar | met2 | 0.60 | 1.20 | 0.50 mA/um | 0.791 mA/um | 0.63 |
| topi | via2, drain bar to the spine | via2 | 0.60 | 21 | 0.029 mA/cut | 0.136 mA/cut | 0.21 |
| topi | tail spine | met3 | 3.00 | 3.00 | 1.00 mA/um | 1.921 mA/um | 0.52 |
| topi | via2, spine to the track | via2 | 3.00 | 49 | 0.061 mA/cut | 0.136 mA/cut | 0.45 |
| topi | track ch1 | met3 | 3.00 | 3.00 | 1.00 mA/um | 1.921 mA/um | 0.52 |
| topi | via2, XPIP.S stub to the track | via2 | 1.50 | 126 | 0.012 mA/cut | 0.136 mA/cut | 0.09 |
| topi | XPIP.S stub | met2 | 1.50 | 7.22 | 0.21 mA/um | 0.791 mA/um | 0.26 |
| topi | XPIP.S worst strip, met1 | met1 | 0.27 | 0.45 | 0.61 mA/um | 0.791 mA/um | 0.77 |
| topi | XPIP.S worst strip's via1 | via | 0.27 | 4 | 0.068 mA/cut | 0.082 mA/cut | 0.83 over margin |
| IP | via2, XPIP.D stub to the track | via2 | 1.50 | 54 | 0.028 mA/cut | 0.136 mA/cut | 0.20 |
| IP | XPIP.D stub | met2 | 1.50 | 7.22 | 0.21 mA/um | 0.791 mA/um | 0.26 |
| IP | XPIP.D worst strip, met1 | met1 | 0.27 | 0.45 | 0.61 mA/um | 0.791 mA/um | 0.77 |
| IP | XPIP.D worst strip's via1 | via | 0.27 | 4 | 0.068 mA/cut | 0.082 mA/cut | 0.83 over margin |
| IP | via2, XNIP.D stub to the track | via2 | 1.50 | 24 | 0.062 mA/cut | 0.136 mA/cut | 0.46 |
| IP | XNIP.D stub | met2 | 1.50 | 3.26 | 0.46 mA/um | 0.791 mA/um | 0.58 |
| IP | XNIP.D worst strip, met1 and met2 | met1 | 0.38 | 0.52 | 0.72 mA/um | 0.791 mA/um | 0.91 over margin |
| IP | XNIP.D worst strip's via1 | via | 0.38 | 18 | 0.021 mA/cut | 0.082 mA/cut | 0.25 |
| footi | via2, XNIP.S stub to the track | via2 | 1.50 | 70 | 0.021 mA/cut | 0.136 mA/cut | 0.16 |
| footi | XNIP.S stub | met2 | 1.50 | 4.24 | 0.35 mA/um | 0.791 mA/um | 0.45 |
| footi | XNIP.S worst strip, met1 and met2 | met1 | 0.38 | 0.52 | 0.72 mA/um | 0.791 mA/um | 0.91 over margin |
| footi | XNIP.S worst strip's via1 | via | 0.38 | 18 | 0.021 mA/cut | 0.082 mA/cut | 0.25 |
| footi | via2, XFTI.D stub to the track | via2 | 3.00 | 196 | 0.015 mA/cut | 0.136 mA/cut | 0.11 |
| footi | XFTI.D stub | met2 | 3.00 | 11.10 | 0.27 mA/um | 0.791 mA/um | 0.34 |
| footi | XFTI.D worst strip, met1 and met2 | met1 | 0.25 | 0.52 | 0.48 mA/um | 0.791 mA/um | 0.61 |
| footi | XFTI.D worst strip's via1 | via | 0.25 | 18 | 0.014 mA/cut | 0.082 mA/cut | 0.17 |
| VSS | via2, XFTI.S stub to the track | via2 | 3.00 | 300 | 0.010 mA/cut | 0.136 mA/cut | 0.07 |
| VSS | XFTI.S stub | met2 | 3.00 | 12.08 | 0.25 mA/um | 0.791 mA/um | 0.31 |
| VSS | XFTI.S worst strip, met1 and met2 | met1 | 0.25 | 0.52 | 0.48 mA/um | 0.791 mA/um | 0.61 |
| VSS | XFTI.S worst strip's via1 | via | 0.25 | 18 | 0.014 mA/cut | 0.082 mA/cut | 0.17 |
| IP | track ch2 between the pair drains | met3 | 1.50 | 1.20 | 1.25 mA/um | 1.921 mA/um | 0.65 |
| footi | track ch1 | met3 | 3.00 | 3.00 | 1.00 mA/um | 1.921 mA/um | 0.52 |
| VSS | track ch2 | met3 | 3.00 | 4.00 | 0.75 mA/um | 1.921 mA/um | 0.39 |
| VSS | riser to ch1 (all of a half's current in one) | met4 | 3.00 | 3.00 | 1.00 mA/um | 1.921 mA/um | 0.52 |
| VSS | via3 at the riser's ends | via3 | 3.00 | 70 | 0.043 mA/cut | 0.136 mA/cut | 0.32 |
| VSS | track ch1 to the port | met3 | 3.00 | 4.00 | 0.75 mA/um | 1.921 mA/um | 0.39 |

Every element is at 0.91 or less of the derated limit: the NMOS pairs' eight fingers of 5 µm put 0.375 mA on each inner strip (0.91, within the rule but over the 0.8 margin, so their finger count is kept), and the PMOS pairs' eleven fingers 0.27 mA on an inner strip, 0.76 of it with the 0.45 µm inner strips now drawn (the first drawing's 0.34 µm strips would be at 1.01 with eleven fingers).

DC path resistance of the wiring alone (the review read about 20 Ω on the foot path before the first drawing):

| path | ohm |
|---|---|
| N pair sources to the foot's drain (footi) | 1.06 |
| foot's source to the VSS port on the axis (one riser) | 4.37 |
| the foot path's wiring in all (the schematic's foot is about 4 ohm) | 5.43 |
| tail spine (topi) to the P pair's sources | 0.93 |
| VDD port on the axis to a tail spine | 1.40 |

### 5.7 Wake release

After standby the oscillator restarts at a phase unrelated to REF, so a release of RSTB taken by div16's clock alone lands FB's first edge anywhere in a CLK period plus div16's clock-to-output (0.75 to 1.13 ns after REF in the last release; review table, Q1). The release is decided in div16's own clock instead: posqua_ctrl arms RSTB on a REF falling edge; in cap16 a flop clocked by ks (CLK through a copy of div16's FB driver) samples REF once RSTB is high, and a line of six taps (four minimum inverters each) with seven flops walks that decision back to CLK one cycle a step; div16, preset to state 7, takes REL on a CLK falling edge. FB's first edge is then the 16th CLK edge after the ks edge that saw REF high, and its error against REF is the sawtooth of the sampling (0 to one CLK period) about a centre set by ks's delay against div16's CLK-to-FB.

The wake bench (benches/wake.py, `make wake CORNER=x`: c2c, div16 and cap16 with its release on transistors, REF through 50 Ω at eight phases across one CLK period, schematic blocks) gave the figures below; the model bench runs a shorter form of it at each corner (`wake_figures`, within 8.6 ps of the full run) and hands n_wake, t_wake_ckd and t_wake_cko to the RNM.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| CLK cycles from the sampling edge to FB's first edge, n_wake | 16 | 16 | 16 | 16 | 16 |
| worst first FB edge − REF of eight phases (ps) | 242 | 232 | 221 | 297 | 276 |
| centre of the sawtooth (ps) | −24 | | | −78 | +57 |

The figures are of `make wake` at each corner (full run) on the release circuit of commit 8653d33, which this release carries unchanged. Between two simulated phases the error can reach the sawtooth's half width plus its centre, about 328 ps at ss_cold and 307 ps at ff_hot, an estimate not simulated (signoff/pending, wake_between_phases); ks tracks div16's CLK-to-FB 135 ps worse from ff_hot to ss_cold (doc/failures.md, section 7).

### 5.8 This release against the last

The table gives how far each figure moved from the release of ed7dbb2 (its .ci/run on a clean clone: the earlier core, PMOS pairs 160 µm and NMOS 20 µm, in its first drawing) to this one (the .ci/run of ab66fa5: the mended core in its compact drawing, the loop bench's pre-run folded into its transistor run and a 100-cycle settling run, the pump's wake deck at 36 REF cycles). Every figure is from the sign-off run's bench at the corner, extracted qvco; "–" is a figure the run did not print (the cross-temperature run at −40 °C stopped in the last release). The qvco alone starts in 4.36, 5.90 and 3.10 ns at tt, ss_hot and ff_cold (5.39, 8.21 and 3.62 before), and CI took 189.5 core-minutes (192.8 to 198.8 before), its longest bench-corner 22.6 CPU minutes (29.6 to 30.9).

| figure (last release → this) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest frequency (GHz) | 3.5927 → 3.5997 | 3.5292 → 3.5169 | 3.6257 → 3.642 |
| highest frequency (GHz) | 4.2492 → 4.2592 | 4.2523 → 4.2379 | 4.1989 → 4.214 |
| least band overlap (band) | 0.5563 → 0.583 | 0.5318 → 0.5668 | 0.5653 → 0.5756 |
| quadrature, worst of ten (deg) | 2.282 → 2.587 | 2.276 → 2.448 | 2.139 → 2.589 |
| least crossover (MHz) | 3.4889 → 3.6306 | 3.5431 → 3.6339 | 3.4657 → 3.5415 |
| greatest crossover (MHz) | 4.2132 → 4.1641 | 4.4571 → 4.4922 | 4.0737 → 4.0132 |
| least phase margin (deg) | 62.8566 → 63.158 | 60.4781 → 60.5935 | 62.9684 → 63.2501 |
| g_pd least | 1.0016 → 1.0018 | 0.937 → 0.9609 | 0.9945 → 0.9949 |
| g_pd greatest | 1.0272 → 1.029 | 1.0451 → 1.0447 | 1.0056 → 1.002 |
| relock (us) | 0.912 → 0.96 | 0.944 → 1.048 | 0.864 → 0.8 |
| cold start (us) | 57.48 → 57.552 | 57.232 → 57.28 | 57.224 → 57.112 |
| random jitter (ps, estimate) | 0.3565 → 0.3529 |  |  |
| loop bench lock point (V) | 0.8683 → 0.8414 | 0.9601 → 0.9735 | 0.7308 → 0.8735 |
| Kvco at lock (MHz/V) | 235.7 → 226.9 | 255.5 → 235.9 | 196.3 → 193.7 |
| pump code | 19 → 20 | 19 → 19 | 21 → 24 |
| model against transistors (%) | 10 → 13.3 | 9.1 → 14.9 | 7.5 → 13.4 |
| locked power (mW) | 33.685 → 32.955 | 28.336 → 27.35 | 40.337 → 41.019 |
| duty (%) | 49.91 → 50.09 | 53.45 → 53.29 | 47.98 → 48.42 |
| standby (mW) | 3.9423 → 3.8521 | 3.3671 → 3.2142 | 4.8128 → 4.7698 |
| settling run, last error (ps) | -0.39 → 0.02 | -0.13 → 0.35 | 2.88 → 1.04 |
| reference spur (dBc) |  | -68.95 → -63.21 |  |
| xtemp least crossover (MHz) (run at −40 °C, at 125 °C) | – → 1.1042 | 1.4556 → 1.8579 |  |
| xtemp greatest crossover (MHz) (run at −40 °C, at 125 °C) | – → 2.2509 | 1.6449 → 3.862 |  |
| xtemp least margin (deg) (run at −40 °C, at 125 °C) | – → 55.7086 | 61.5675 → 63.7715 |  |

The quadrature margin fell (2.28 to 2.59° worst at tt, 2.14 to 2.59° at ff_cold): the narrower PMOS pairs couple the tanks less (section 5.1). The spur rose from −69.0 to −63.2 dBc at ss_hot, still 21 dB inside its row. The agreement with the transistor run rose with the loop bench's new pre-run (section 5.2).

## 6. Control logic

posqua_ctrl (rtl/posqua_ctrl.sv) is clocked at 62.5 MHz (REF/2, made inside it from REF); the frequency counters run on FB. Resets assert asynchronously and release synchronously in each clock domain, so a stopped FB leaves no output unknown.

### 6.1 Ports

The logic has the ports below.

| port | direction | function |
|---|---|---|
| ref_clk | input | REF, 125 MHz; EN and CAL are retimed on its falling edge |
| rst_n | input | reset, low active |
| fb | input | FB from div16; both edges clock the FB-domain counters |
| lockwin | input | LOCKWIN from the pfd, caught by four set-dominant latches taking turns, one a REF/2 period, each held one period before it is read and cleared |
| gate | output | count gate, opened and closed on REF/2 edges, to cap16 |
| gate2 | input | GATE2, the gate retimed into div16's 2 GHz clock by cap16 |
| cap[3:0] | input | K3..K0, div16's state as cap16 captured it at GATE2's last edge |
| bus_clk | output | REF/2, the register bus clock |
| bus_write, bus_addr[3:0], bus_wdata[15:0] | input | write strobe, address and data, sampled on the rising edge of bus_clk |
| bus_rdata[15:0] | output | contents of bus_addr, one bus_clk cycle later |
| pd_n | output | bias on |
| pd | output | standby of qvco, div2, buf and the pump's arrays |
| en | output | pfd and pump enable, changed only on a REF falling edge |
| rstb | output | div16 reset, low active; its rise, on a REF falling edge, arms the release that cap16 decides in div16's clock |
| cal, calsel1, calsel0 | output | calibration: 00 V_CAL_M, 01 V_CAL_A, 10 V_CAL_B |
| band[4:0] | output | B4..B0 |
| code[4:0] | output | C4..C0, never 0 |

The count-gate capture block cap16 (spice/cap16.sp, bench benches/cap16_tb.sp, `make cap16`) stands in posqua_top between div16 and the logic. It retimes the count gate into div16's 2 GHz clock and holds div16's state as it stood at the edge that moved GATE2. It samples S3..S0 on ckd, div16's clock through a replica of its clock-to-tap delay, so that the capture edge lands in the state's stable time at every corner, and moves GATE2 4 to 6 CLK falling edges after GATE. Its bench (40 gate edges over 20 phases a corner, transistors, schematic) gave 0 capture errors at tt, ss_hot and ff_cold, and at ss_cold and ff_hot in a single run each; it draws 0.96 mW at tt with the wake release (cap16 bench, this session).

### 6.2 Registers

The register map is given below. A write to an unlisted address, a band above 31 or a code of 0 or above 31 is refused and sets REFUSED. Manual band and code reach the outputs only while unlocked or in standby.

| address | name | access | fields |
|---|---|---|---|
| 0x0 | CTRL | rw | [0] ENABLE, [1] STANDBY, [2] START (self-clearing; clears CAL_FAIL, LOL, CLAMPED, REFUSED and the retry), [3] MANUAL_BAND, [4] MANUAL_CODE, [5] LOL_ENABLE |
| 0x1 | BAND | rw | [4:0] manual band |
| 0x2 | CODE | rw | [4:0] manual code |
| 0x3 | STATUS | ro | [3:0] state, [4] LOCKED, [5] LOL, [6] CAL_FAIL, [7] CLAMPED, [8] REFUSED, [9] RETRIED, [11:10] cause (0 none, 1 no bracketing band, 2 code, 3 no FB) |
| 0x4 | CODES | ro | [4:0] band applied, [12:8] code applied |
| 0x5, 0x6 | COUNT_A, COUNT_B | ro | 2 GHz cycles in 2048 REF cycles at V_CAL_A and V_CAL_B |
| 0x7 | SEARCH | ro | count of the chosen band over 256 REF cycles (4096 is 4.000 GHz) |
| 0x8 | DELTA | ro | the last lock window's dN, signed |
| 0x9 | WAKE | rw | wake wait in REF/2 cycles, 1 to 255, default 16 (256 ns, at least the pump's measured wake at every corner) |
| 0xA | EVENTS | ro | loss-of-lock events |

### 6.3 Sequence

The states are OFF, BIAS, VCO, SEARCH, CHECK, TRIM_A, TRIM_B, CODE, CLOSE, TRACK, STOP, STANDBY, WAKE and FAIL (STATUS codes 0 to 13). A start waits 32 REF/2 cycles for the bias and 16 for the oscillator, and FB must appear within 64 cycles of the RSTB release. The band search is binary over B4..B0 at V_CAL_M with windows of 256 REF cycles and a counted settle of 0.51 µs after every switch; the band nearest 4.000 GHz on either side is kept after a ±1-band check whose counts must lie on both sides of the target, where a count of 4096 or 4097 (the target and one above it, which one count of quantisation can swap across the search's threshold) counts on both sides. The trim counts over 2048 REF cycles at V_CAL_A and at V_CAL_B and picks, by a five-step binary search with no divider, the code whose product with the count difference lies nearest K_TARGET = 11000, set so that the crossover after trim centres on about 3.9 MHz with the pump's measured detector gain g_pd of about 1.0 (section 4). At CLOSE div16 is restarted: RSTB arms the release on a REF falling edge, cap16 decides it in div16's clock (section 5.7), and EN rises one REF period after the arm, so that the detector never sees a REF edge without its FB edge.

A count is the number of 2 GHz cycles (div2's output) in the gate. The logic opens and closes GATE on REF/2 edges; cap16 retimes it into div16's clock as GATE2 and captures S3..S0 at the same edge. posqua_ctrl copies its two Gray-coded FB counts (one on FB rising, one on FB falling) at each GATE2 edge, and once GATE2 has followed GATE for two REF/2 cycles it takes 16 × count + state as one word, the captured state picking the count that cannot be changing; a GATE2 that does not follow within 16 cycles (no clock) counts 0. The RNM's div16 moves its state bits over the window that the model bench measures from the div16 bench (397 to 503 ps after the CLK edge at tt), and its cap16 takes the state in the middle of the stable time, as ckd does.

LOCKED is set after 8 windows of 1024 REF cycles with |dN| ≤ 1 and no LOCKWIN. Loss of lock is |dN| ≥ 2, or LOCKWIN flagged in 2 of the last 8 REF/2 periods (which always catches 4 REF cycles in 16). Loss of lock restarts calibration once, then reports. CAL_FAIL (no bracketing band, a code outside 1 to 31, or no FB) is sticky until START; with it set nothing restarts on its own. START also clears the loss-of-lock arming and its mask timer.

Standby lowers EN first, clears LOCKED and then raises PD and lowers RSTB; the codes are kept and the bias and logic stay on, which the qvco's fast restart relies on. Wake turns the oscillator and pump on, waits WAKE cycles, arms RSTB on a REF falling edge and raises EN one REF period later. Lock windows count only while EN is high and CAL low (review table, Q3), so a loop left open by CAL_FAIL never sets LOCKED. The lock counters restart from the first FB edge, no window that overlaps standby or start-up is judged, and loss of lock is masked until lock or 5 µs. Standby during calibration aborts it, and wake then recalibrates. Standby keeps EN and CAL as it found them and the wake restores them, so a wake from CAL_FAIL leaves the loop open; the loss-of-lock mask is armed only when EN comes back high.

### 6.4 Logic bench

The logic bench (tb/logic.py) closes posqua_ctrl around the real-number models of every block in Verilator, with assertions, and runs the reset test in Icarus with FB stopped. Its parameter sets in tests/cases/ are copies of the model bench's params.txt at tt, ss_hot and ff_cold (`make logic-cases`, from `signoff sim` runs of the model bench on this release's benches and netlists; the first line of each names its run). On the sets of the model bench's runs of 4825bc9 (K_TARGET 11000) it ran 27 cases with no failure and no unknown output after reset (`python3 tb/logic.py` on 9b1643c, 246 s of CPU with the build; the same 27 cases and figures in its .ci/run): cold start at each corner's set (bands 8, 8 and 7, nearest to 4.000 GHz at V_CAL_M; codes 20, 19 and 22; f_c by the bench's estimate with the measured g_pd 4.231, 4.301 and 3.713 MHz, within 4 MHz ±12%; 57.48, 57.23 and 57.22 µs at tt, ss_hot and ff_cold), the target swept across a band step with random FB phase, the trim over six start phases (dcount 559 to 560, code 20), slow slips of both signs with the logic clock 0.75 ns behind REF, FB forced off frequency, 1000 locked windows with the FB edge swept ±100 ps, a VCO 15% high (sticky CAL_FAIL), Kvco × 0.3, a VCO that never starts, standby at each calibration step and from LOCKED (EN low and LOCKED clear before PD), loss of lock with one retry counted by EVENTS, register writes out of range and code 0 refused with MANUAL_CODE set, the gate edge walked across the taps' window with the capture placed by each of ten cap16 mismatch samples on transistors (tests/cases/ckd_mismatch_tt.txt; the capture 262 to 315 ps after the taps settle and 80 to 136 ps before they move; every count within 0.00 counts of its ideal), a restart after a failed calibration (no false loss of lock), a wake from CAL_FAIL with the loop closed and FB running (a REF step inside the 5 µs mask is not reported, one past it is: EVENTS 0 to 1), a failed trim on a band 2 MHz above 4 GHz at V_CAL_M, watched for 100 µs before and after a wake (LOCKED never set while EN is low and CAL high), sixteen restart phases at each corner's set (FB's first edge within 249.3, 251.0 and 251.5 ps of REF at tt, ss_hot and ff_cold, against 0.3 ns; the wake wait of 256 ns at least the pump's wake, 64, 192 and 72 ns, and the qvco's start), and at each corner's set the band nearest 4.000 GHz at V_CAL_M scaled to 4096.5 counts, which any window reads as 4096 or 4097, with eight oscillator start phases across one count (half_count: every start calibrates into that band and locks). Each of the checks that review Q3 and Q4 found unable to fail was run once on a patched copy of the logic or its bench and failed there (review table, Q3 and Q4); no such patch is committed.

## 7. Rows not met and open work

The .ci/run of commit 1d94c70 (the pump's steering drivers resized, section 5.3, and the relock rows at ss, 1.71 V, −40 °C and ff, 1.89 V, 125 °C, section 4) on a clean clone, beside a copy of the shared documents and with an empty HOME (8 cores, 81 minutes of wall time), ran pytest (486 passed) and `signoff run` on both configurations and ended green (exit 0). signoff/qvco.toml (the drawn qvco) ended SIGNOFF PASS: DRC clean, LVS matched, the merged extraction accepted, qvco_start met at every corner, the layout fault well_tap_left_out caught. signoff/posqua.toml ended SIGNOFF OPEN: every binding row was met, and the two relock rows at the crossings (0.944 and 0.888 µs), the three faults were caught (the bank fault by band_overlap_tt, −1.14 band; the lock-window fault by the logic bench; the pump fault by bandwidth_low_ss_hot, 2.44 MHz), and the rows missed were all pending. The figures of sections 4 and 5 that name the .ci/run of 1d94c70 come from it; those of the tuning, quadrature and qvco benches, which name the .ci/run of ab66fa5, were the same in it to the digits given; the logic bench ran 27 cases with no failure.

The rows not met are listed below with their best figures.

| row | best figure | limit | run |
|---|---|---|---|
| bandwidth across temperature, least (the project's own row) | 1.24 MHz at −40 °C trimmed at 125 °C, 1.94 MHz at 125 °C trimmed at −40 °C (V_CAL flat); 3.09 MHz with V_CAL at 1.36 mV/K and the release before's pump, which missed bandwidth_low at ss_hot (2.60 MHz) | at least 3 MHz | cross-temperature bench, .ci/run of 1d94c70; the slope's in a `signoff sim` run of 9dc31b0 (doc/failures.md, section 10) |
| setup and hold slack, routing | not built | no negative slack, no violation | flow |

CI's CPU missed its budget: 413.7 core-minutes against 150 in the .ci/run of 1d94c70 (408.8 for signoff/posqua.toml, 4.9 for signoff/qvco.toml; loop bench 44.2, 39.9 and 46.1 CPU minutes at tt, ss_hot and ff_cold, model bench 31.4, 19.9 and 24.1 and 24.4 and 25.2 at the two relock crossings, cross-temperature 27.1 and 30.3, quadrature 8.7 to 9.6, tuning 5.8 to 7.2, the pump fault's model run 20.9), where the tuning bench, which this release does not reach, took about as long as in the .ci/run of 9b1643c with the same figures. The .ci/run of 9b1643c before it took 307.1 core-minutes (303.2 for signoff/posqua.toml, 3.9 for signoff/qvco.toml; loop bench 33.6, 31.3 and 34.7 CPU minutes at tt, ss_hot and ff_cold, model bench 29.2, 19.3 and 23.9, cross-temperature 24.2 and 25.2, quadrature 7.9 to 10.6, tuning 5.7 to 7.0), where the benches that that release did not reach took 1.4 to 1.9 times their CPU minutes of the .ci/run of ab66fa5 with the same figures, so that machine ran slower. In the .ci/run of ab66fa5 it was 189.5 core-minutes (186.8 for signoff/posqua.toml, 2.7 for signoff/qvco.toml), and one bench-corner over 22 CPU minutes, the loop bench at ff_cold (22.6; tt 21.0, ss_hot 18.9; 30.9, 28.1 and 26.6 before the pre-run was folded into the transistor run); the model bench took 16.6, 12.0 and 13.8 at tt, ss_hot and ff_cold, the pump fault's model run at ss_hot 10.3, the two cross-temperature runs 13.5 and 14.9 (both complete now). Five attempts are recorded in doc/failures.md, section 8 (signoff/pending, ci_budget).

Also open, each in signoff/pending: the drawn qvco's remaining points (the drift at ss, −147 ppm/K; the strap on metal 3 and 200 µm long; the coupling MIMs away from their wells; the back-gate path of 69 to 70 Ω not in the simulated netlist, which with the drawn 91 Ω put one of ten tt and two of ten ff_cold quadrature samples in the wrong mode in a scratch run; review_q6_q9, review_d5), the pump's net charge at zero error (−3.5, −4.2 and −4.0 fC at tt, ss_hot and ff_cold against 2 fC; the settled phase error within −4.19 to +3.29 ps over the crossings, section 5.3; the settling run ends at +4.01 ps at ff_cold, past the review's 2 ps aim; pump_charge_crossings), the first FB edge after a wake between the wake bench's simulated phases (an estimate of up to about 328 ps at ss_cold; wake_between_phases), the div2 block bench's failing measures at tt (div2_bench_tt), relock against cold start with its plot, review finding C11, and the flow of posqua_ctrl through OpenROAD.
