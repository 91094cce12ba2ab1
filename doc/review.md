# Posqua review table

The plan was reviewed before any circuit existed, and again by a second reading of the plan and the specification. Each finding below names the failing case in brief, the fix that was taken, the test or run that covers it and its status. A finding marked open is answered by later work and stays on the pending list (signoff/pending) until then.

## 1. First review of the plan

The table lists the fifteen findings of the first review.

| id | failing case | fix | test or run | status |
|---|---|---|---|---|
| O1 | Phase margin booked twice; about 46 to 50 deg net | Net margin budgeted; zero near f_c/7, shunt pole far out, R3 pole beyond 15 f_c | model/loop.py per band at tt from the measured Kvco and C_VTUNE (section 4 of the datasheet) | answered at tt; every corner waits for the model bench |
| O2 | C_VTUNE of 0.4 to 2.5 pF pulls the R3 pole to 8 to 12 MHz | Icp about 1 mA, R1 2.4 kohm, C1 109 pF, C_VTUNE counted with C3 | benches/lpf_tb.sp against loop.py (make lpf); loop.py with C_VTUNE from the qvco bench | answered at tt; per-corner C_VTUNE bench open |
| O3 | Calibration lands in the wrong band and trims the wrong slope | Counts at 2 GHz resolution, band nearest 4.000 GHz, trim around V_CAL_M | the RNM logic case sweeping the target across a band step | open (logic not built) |
| O4 | Coupling too weak for 3 deg; load difference between tanks | nfet-gate varactors, m >= 0.15, div2 twin on the Q tank | every qvco bench carries coils, four buffers on 30 fF, div2 and twin (benches/qvco_tb.sp, benches/tuning.py, spice/posqua_top.sp) | load answered; 10-sample quadrature bench open |
| O5 | Wake trips loss of lock; nothing measures a phase window | LOCKWIN output of the pfd, LOCKED cleared in standby, LOL masked on wake | benches/pfd_tb.sp shows LOCKWIN at 2 ns and not at 0.2 ns; logic case "wake with LOL enabled" | pfd answered; logic open |
| L1 | V_CAL levels move with the bias spread | V_CAL_M from a tank common-mode replica, symmetric V_CAL_A,B, followers | benches/bias_tb.sp V_CAL levels per corner; Kvco fit against the logic's code | bias answered; fit open |
| L2 | FB cannot be counted at 62.5 MHz | FB-domain counter, Gray crossing, FB clock in the SDC | logic bench and Icarus reset test | open (logic not built) |
| L3 | Wake phase error of nanoseconds | RSTB retimed into div16's clock, known first-edge latency | benches/div16_tb.sp latency from RSTB release; model relock; transistor wake runs | div16 answered; relock open |
| L4 | The QVCO can start in the wrong quadrature mode | Coupling phase from a series res_high_po favouring I leading Q; wells kept below 0.3 V forward bias | benches/qvco_modes.py (wrong-mode and random starts at tt); peak junction forward voltage from benches/qvco_tb.sp | see section 3 |
| L5 | Calibration failure and loss of lock loop forever | Sticky CAL_FAIL, one retry, code clamp, standby aborts calibration | logic cases | open (logic not built) |
| B1 | Margin misses 55 deg; pump current outside the DAC | As O2, I_u 60 uA, pump budgeted at 3.6 mW | as O1 and O2 | answered at tt |
| B2 | Code range and count resolution cannot hold 3 to 5 MHz | K_target placed so codes stay within 9 to 29 | model bench over every band and corner | open (model bench) |
| B3 | The secant is not the slope at lock | V_CAL referred to the tank common mode; loop.py uses the slope at lock | model bench at the three corners | open (model bench) |
| B4 | Quadrature 3 deg fails under varactor mismatch | nfet-gate varactors, div2 twin | varactor mismatch deck and 10 samples a corner | open (quadrature bench) |
| B5 | The transistor loop cannot settle in 25 minutes a corner | Start in lock with a 50 ps REF lead; project the run time from one REF cycle; two-run form past 30 minutes | benches/closed_loop.py prints the projection and the form that ran | answered (section 3); the two-run form is not built, and the bench fails if a projection passes 30 minutes |

## 2. Second review of the plan

The second review worked four cases through the plan by reading only; nothing was simulated in it.

| case | failing case | fix | test or run | status |
|---|---|---|---|---|
| 1 | A trim done once lets f_c drift from 4 MHz to 6.8 or 2.3 MHz as the junction warms or cools, since I x R of a beta multiplier rises with temperature | A complementary-temperature branch in the bias keeps I_u x R of res_high_po flat | benches/bias_tb.sp prints I_u x R at -40, 27 and 125 C; bandwidth and margin at each temperature extreme with the code trimmed at the other need the model bench | bias built; the cross-temperature model check is open |
| 2 | The loss-of-lock mask ends before the first count window after wake | Restart the count window once FB runs and the pump is enabled; drop windows that overlap standby or start-up; relock test run past two windows with no loss of lock | logic bench | open (logic not built) |
| 3 | LOCKWIN is a pulse that the 62.5 MHz logic can miss | Capture LOCKWIN in a set-dominant latch until the REF/2 logic has synchronised and cleared it; test slow slips of both signs with a real clock delay | logic bench | open (logic not built) |
| 4 | Div16's state adds no resolution to a count gated in the FB domain | Retime the gate into div16's 2 GHz clock and capture S3..S0 with the FB count at both gate edges; test the trim over several start phases | logic bench | open (logic not built) |

## 3. Results of the runs named above

The runs below answer the findings marked answered or see section 3. Every figure is from transistors on the schematic, at the corner named.

| finding | run | result |
|---|---|---|
| O1, O2, B1 | `make model` (model/loop.py) at tt from the tuning bench's curves and C_VTUNE 0.70 pF | bands 10 to 15: f_c 3.90 to 4.03 MHz, margin 69.0 deg; bands 9 and 16 lock near the ends of the VTUNE range and clamp at code 31 (2.7 and 3.2 MHz) |
| O2 | benches/lpf_tb.sp at tt | kit filter within 0.2% of the model's transimpedance |
| O2 | benches/qvco_tb.sp, band 16, VTUNE 0.85 V | C_VTUNE 0.713 pF at tt, 0.738 pF at ss_hot, 0.674 pF at ff_cold |
| O4 | benches/tuning.py and benches/qvco_tb.sp | every qvco bench carries two coils, four buffers on 30 fF, div2, the twin and the c2c buffer |
| O5 | benches/pfd_tb.sp | LOCKWIN fires at 2 ns and stays low at 0.2 ns at tt, ss_hot, ff_cold, ss_cold and ff_hot; its delay is 0.50 to 1.00 ns |
| L1 | benches/bias_tb.sp | V_CAL_A/M/B 0.678/0.828/0.979 V at tt, 0.715/0.866/1.014 V at ss_hot, 0.651/0.801/0.955 V at ff_cold |
| L3 | benches/div16_tb.sp | the first FB edge comes from the 16th CLK rising edge after the one that takes RSTB, at every corner and at 0.5, 2.0 and 3.0 GHz |
| L4 | benches/qvco_modes.py at tt (make modes) | started with Q leading I, the tanks settle to Q lagging I by 89.97 deg in 20.9 ns; five seeded random starts settle to 89.98 to 90.00 deg within 10.4 ns |
| L4 | benches/qvco_tb.sp | peak source or drain forward bias to its well 0.141 V at ss_hot, 0.184 V at tt, 0.223 V at ff_cold |
| B5 | the loop bench (benches/closed_loop.py) | one REF cycle of the whole top level took 7.5 s alone and 11 to 16 s under the load of a whole `signoff run`; the projections, 7 to 15 minutes a corner, stay under 30, so the whole transistor loop runs in one form (loop_form = 1) at tt, ss_hot and ff_cold |
| lock | the loop bench | locked at tt (last ten errors within 1.1 ps, settled 192 ns after the first compared edge); not locked at ss_hot (+28.4 ps) and ff_cold (-9.0 ps) static offset |
| second review, case 1 | benches/bias_tb.sp | I_u x R of res_high_po moves +1.9% at -40 C and -0.5% at 125 C against 27 C at tt, and within +2.0/-1.1% at ss and +1.8/+0.9% at ff |
