# Posqua design failures

Each failure met while building Posqua, with its symptom, cause and fix. The newest are at the end of each section.

## 1. Loop and filter

**Margin short with a heavy varactor load.** Symptom: model/loop.py gave 59 deg at C_VTUNE = 2.5 pF for the example point (R1 2.7 kohm, C1 90 pF, R3 0.8 kohm), and 57 deg with R1·C1 at x0.74. Cause: C3 + C_VTUNE behind a small R3 acts as a shunt capacitor across R1 near the crossover, so its pole falls to about 17 MHz, not the R3 pole alone. Fix: R1 2.4 kohm, C1 109 pF, R3 0.5 kohm; the worst case in the hand sweep rose to 60.5 deg.

## 2. Benches and tools

**Kit multiplier ignored.** Symptom: a probe deck gave the same drain current for `mult=3` as for one device. Cause: the kit's FET subcircuits take `mult` as a parameter that ngspice does not apply as a multiplier here; `m=` and `nf=` with the total width do. Fix: every block multiplies kit devices with `m=` or `nf=` only.

**Repeated time point.** Symptom: the loop bench stopped with "time does not increase" on its first band-search run. Cause: ngspice writes the time of a PWL breakpoint twice in `wrdata` output. Fix: benches/waves.py keeps the later of two samples at one time and still refuses time that runs backwards.

**Whole-top transient too slow for a band search.** Symptom: 12 ns of the whole top level took 40 s of CPU (about 11 ms a time point for 540 transistors). Cause: device evaluation dominates (75% of the time), and every block is evaluated at every point. Fix: the band search and lock-voltage staircase run on the loaded qvco alone (coils, four buffers on 30 fF, div2, twin and c2c), and every transient uses KLU, which was 30% faster than the default solver on the same deck.

**Static phase offset from a slow FB edge.** Symptom: the transistor loop at tt settled with FB 24 ps ahead of REF. Cause: div16 drove FB through one 2.5 µm inverter from a slowly switching S3 node, a 149 ps edge against REF's 40 ps, and the detector's FB path ran 5 ps slower than its REF path (137 ps REF to UP, 142 ps FB to DN, probed in the loop). Fix: a three-stage driver from S3 to FB. With a 6 µm output (67 ps edge) the offset was -7 ps, still outside the 5 ps lock window; with a 12 µm output (45 ps edge) it settled at +1 ps. Two other remedies were run at tt and not kept: 2.5 pF on the pump's IUNIT input (no change, -7.2 ps) and identical two-inverter input buffers in the pfd (-3.8 ps).

**Oscillator frequency still drifting when the loop closes.** Symptom: the settled error crept by 2 ps over the last 15 REF cycles at tt, and the pre-run frequency moved 0.3 MHz over 120 ns. Cause: the divider that biases the PMOS wells and the varactor gates (two 19 kohm halves) charged about 10 pF of coupling and varactor capacitance while the junctions rectified the swing, a time constant near 100 ns. Fix: 2.5 kohm halves and a 4 µm power-down switch; the node settles in about 150 ns and the frequency within 0.5 MHz after 100 ns.

**Band search on the wrong current.** Symptom: the whole top level ran 110 MHz above the frequency that the band search had found. Cause: the first qvco had a 4/1 µm bias diode and a weak series switch on IBIAS, so the bias block's mirror (compliance near 1.7 V) starved it while the band-search deck's ideal source forced 100 µA at 5.5 V. Fix: the qvco's diode went to 16/1 µm with an NMOS and PMOS input switch, and the band-search and tuning decks take their currents from the bias block.

**Lock voltage off by the top level's wire load.** Symptom: the closed loop started 13 MHz off and took 400 ns to settle. Cause: posqua_top.sp puts 8 fF of wire on each tank node, which the band-search deck lacked, and the oscillator had not settled at the pre-run's end. Fix: the band-search deck carries the same wire loads, and the loop bench corrects the lock voltage from the whole top level's frequency in a pre-run before it closes the loop.

**REF edge placed 25 ps late.** Symptom: the first compared error was 27 ps, not 50 ps. Cause: the bench subtracted the source's half rise time from the REF path delay and did not add it back when placing the edge. Fix: the edge is placed at the FB edge less 50 ps, less the path delay, less half the rise time.

**Pushing counted while the tank still settles.** Symptom: the supply pushing read -160 to -193 MHz/V when counted from 10 to 58 ns after start (tt), and each count moved 130 to 210 ppm between its halves at 50 ns. Cause: after a start the wells, the varactor gates and the tail gate settle with a time constant near 30 ns, and the frequency and its supply slope with them. Fix: the pushing bench counts from 80 to 96 ns and fails when the pushing of the two halves of the count differs by more than 2% (0.6% at tt).

**No temperature of its own for one kit FET.** Symptom: `alter` of `[temp]` or `[dtemp]` on a kit FET instance answers "no such parameter" in ngspice 45. Cause: ngspice's BSIM4 has neither instance parameter. Fix: the drift bench splits the drift by each element's measured large-signal capacitance, and finds the physical term with a renamed copy of the kit's PMOS model that has one set of temperature terms at zero.

## 3. Blocks

Each block's first cut met failures of its own; the notes below keep them.

**qvco: tanks locked near in-phase.** Symptom: 0 to 35 deg between the tanks. Cause: all four varactors shared one VTUNE node, which carried ripple at twice the oscillation frequency between the tanks. Fix: a 2.2 kohm resistor from VTUNE to each tank's varactors.

**qvco: false phase readings and slow settling.** Symptom: tens of mA in the coils at the start and a 46 ns recovery. Cause: initial voltages on the tank nodes, and a 38 kohm, 1.2 pF varactor-gate bias. Fix: start from current kicks; 5 kohm gate bias.

**qvco: wrong mode persisted.** Symptom: with wells tied to VDD and 288 fF coupling capacitors, Q leading I lasted past 100 ns. Cause: coupling too weak. Fix: wells biased from a divider, 1.8 pF coupling capacitors, the series resistor chosen by a sweep (70 ohm); with the resistor shorted the wrong mode stays, so the resistor is what removes it.

**qvco: larger coupling capacitors broke quadrature.** Symptom: 54 to 70 deg, or beating, at two to four times the capacitance. Cause: excess well swing. Fix: kept the swept values.

**qvco: no oscillation at ss_cold.** Symptom: 0.55 mA and no swing with standard-threshold PMOS pairs at 1.71 V and -40 C. Cause: the PMOS gate-source voltage and the tank common mode left no headroom for the tail. Fix: LVT pairs; the frequency-offset measure of the coupling fell to about 0.02 as a result, which stays open.

**qvco: tail in triode at ss_hot, junctions forward-biased at the fast corners.** Symptom: 2.5 mA and 0.26 V amplitude at ss_hot; 0.35 to 0.38 V junction forward bias at ff. Fix: a 1200/0.35 µm tail at 24 times its diode; wells about 0.17 V above the sources (0.245 V worst at 125 C).

**qvco: power-down current.** Symptom: 46 µA in power-down. Cause: the well divider stayed connected. Fix: a PMOS switch at the top of each divider.

**buf: delay spread 4.5 ps under mismatch.** Cause: sub-micron devices, and the kit's size-dependent mismatch factor on standard NMOS. Fix: area on the three devices of the rising edge, low-threshold NMOS. The spread is still 0.64 ps a buffer at tt, above the 0.8 deg quadrature budget; it stays open with the quadrature bench.

**buf: offset from a switch in the feedback resistor, and a second stage off its switching point.** Symptom: a 0.16 V bias shift; duty 9% or no toggling. Fix: a PMOS header for power-down, and a second stage that copies the first with its header.

**buf: slow wake.** Symptom: 3.7 ns stuck, then a 2.5 ns tail. Cause: 38 kohm feedback. Fix: 17 kohm.

**div2: half swing; IBIAS at 1.27 V; tails in triode at the slow corners; small swing at ff_hot.** Causes: data pairs too narrow for 300 µA; the power-down switch in series with the diode; VB too low; too little latch gain into the buffer load. Fixes: W 4 µm data pairs, the switch moved to the diode's gate tie, VB at VDD - 0.4 V, 1.94 kohm loads and wider hold pairs. More tail current made ff_hot worse and was reverted.

**div16: too slow, a state word never valid, late release at speed.** Causes: a reset PMOS in every pull-up, 110 to 170 ps of ripple between stages, a release path through three gates, strong presets fighting the first toggle, three series PMOS in the retimer's pull-up. Fixes: resets off the output stacks, delay pairs on S0..S2, the retimer driving stage 0 directly, weak long-channel presets, presets through the falling-edge stage.

**pfd: reset pulse 642 ps; UPB 72 ps behind UP; LOCKWIN delay 1.0 to 2.0 ns.** Fixes: one delay inverter and wider gates (168 to 280 ps over corners); the XOR taken from the outputs; an early-tripping receiver on a shorter RC (0.50 to 1.00 ns).

**cp: replica latched off at 125 C.** Cause: the vcn stack was fed from vbp, which needs vcn. Fix: its own mirror of IUNIT.

**cp: mismatch 4.6% at code 31, 3.4% at ff_hot.** Causes: switch current density rising with the code; short-channel switch cascodes. Fixes: one switch segment a bit; 0.25 µm switches (1.3%).

**cp: net charge at zero phase error.** Symptom: about 0.1 pC a cycle in the first transient, and a creep over ten cycles. Causes: rails too weak for 0.6 pF of switch gates, a dump switch letting go early, driver gate charge moving the rails. Fixes: larger rail stacks with MOS decoupling at L = 2 µm, three-stage drivers, a weak dump-off gate. Up to 43 fC a cycle remains at the fast and cold corners, which stays open with the spur row.

**cp: CAL gate 16 kohm at ss_cold.** Fix: low-threshold transmission gates.

**bias: core in triode, CTAT branch rising with temperature, start-up injector left on, ladder sinks in triode, follower ringing.** Fixes: LVT PMOS mirrors; a weak-inversion 20/1 µm CTAT device; a sense device copying Mn1; NMOS-input followers for vcal_a and vcal_m; gate and Miller capacitors.

**bias: unrealistic mismatch.** Cause: the kit's mismatch term divides by the square root of w l mult, and `m=` does not set mult, so copies made with `m=` share one draw. Fix: devices written with their total W and nf where matching matters.

**qvco: coupling resistor detuned the tank.** Symptom: 5.8 deg in one mismatch sample with mismatch on the coupling path alone. Cause: the 70 ohm res_high_po was 5.73 x 0.1 µm, mostly head, and the series RC sits near ωRC = 1, so a mismatch in R moves the driving tank's capacitance. Fix: a 3.6 pF MIM and a 40 x 9.85 µm resistor (91 ohm, heads 9%); the same sample fell to 0.3 deg.

**qvco: tail mismatch became quadrature error.** Symptom: 2.8 deg from the tails alone with 2400/0.7 µm LVT tails. Cause: about 3 deg for each 1% of tail current, through amplitude and common mode to frequency; the same at VTUNE 0.5 to 1.3 V and with a shared varactor-gate bias, so not the varactors. The wide LVT tail also ran at gm/I near 13/V. Fix: one 53.3/3 µm standard-threshold reference and two 1600/3 µm tails at 30 times it.

**qvco: less coupling lag kept the wrong mode.** Symptom: with 5.4 pF and 60 ohm (lag 21.7 deg) the tanks stayed with Q leading I at ff_cold. Cause: the wrong mode survives while sin φ < 2m. Fix: 3.6 pF and 91 ohm kept (lag 25 to 32 deg).

**qvco: the PMOS pair's threshold moves the tank by 0.74 deg a mV.** Open. 0.35 µm is the shortest LVT PMOS the kit models; standard-threshold pairs put the tail in triode, and a wider NMOS pair raised the tank common mode by 90 mV and left no tail headroom at ss_hot.

**buf: delay spread.** Symptom: 0.64 ps a buffer at tt. Cause: the first and second stages' trip points against the first stage's output slew, then the third stage. Fix: areas four, three and two times the first cut's. Cost: 1.58 mA a buffer and a 12.5 ns wake (3.7 ns before); 0.30 ps remains at ss_hot against 0.25 ps.

**qvco: no restart after power-down.** Symptom: with IBIAS from a kit mirror, the tank stayed near zero for over 200 ns after PD fell. Cause: power-down pulled the shared tail gate to VDD, and 100 µA needs about 0.7 µs to bring its 80 pF back; then the 1 V drop of the tank common mode at release dragged the wells and the well divider through the coupling and varactor MIMs, and they took about 100 ns to recover. Fix: the mirror stays biased and power-down opens the NMOS pair feet; a 4 pF MIM from pdb to the tail gate returns the 0.1 V drain step; for 25 ns after release the wells are tied to a divider about nine times stiffer. Start within 4 to 11 ns at tt, ss_hot and ff_cold.

**cp: steering pairs broke before they made.** Symptom: +20 fC at tt, array drains collapsing at each edge. Cause: rail-to-rail steering gates crossing mid-swing, below the N pair's threshold. Fix: on-edge fast, off-edge slow drivers, with identical chains for the main and dump switches. A delay-based make-before-break was tried first and dropped, since its delay exceeded the 210 ps pulse.

**cp: dump node pulled off OUT, and vbp moved by the array drains.** Symptom: about ±9 fC over the sf and fs crossings. Causes: too little transconductance in the dump amplifier; vbp, a high-impedance amplifier output on 110 pF, took the drains' steps through Cgd. Fixes: three times the amplifier's currents and 5 pF on the dump node; vbp from a low-impedance eight-unit diode trimmed by the replica loop (four units gave 5 fC at sf_cold, eight gave -1.3 fC). Seven attempts in all left -3.8 to +6.8 fC over eleven corners (fast-on drivers, symmetric edges with a delay, hard and soft edge skew, LVT N switches, half-width switches, a vbn capacitor, four- and eight-unit vbp diodes); 2 fC is still missed at five crossings.

**cp: VTUNE leakage in standby.** Symptom: -33 nA at ss_hot with the dump switches opened in PD. Cause: the array drains floated and the main switches leaked. Fix: the dump switches stay on in PD (+4.3 nA at 0.9 V). The leakage at 0.4 and 1.3 V at the hot corners (53 to 716 nA) is still open.

**cp: no match after standby.** Symptom: after 100 µs of PD the net charge was hundreds of fC a cycle for 150 ns, then 12 to 19 fC for microseconds. Cause: at wake the arrays' channels re-form and take charge from vbp and vbn (±120 mV at tt); the P and N arrays then started about 1 ns apart, and the 1 pC difference dragged the dump node 0.3 to 0.5 V off OUT. Cutting the replica node from 8 pF to 0.5 pF changed nothing, and keeping the source switches on reversed the kick. Fix: a MOS capacitor at 0.6 of each slice's array area on each gate bus, stepped the other way by the same bit, and a weaker N source-switch pull-up so that N starts with P. t_wake 176 ns (tt), 208 ns (ss_hot), 144 ns (ff_cold).

**qvco: the tank drifts -340 ppm/K.** Symptom: 4.0631, 3.9581 and 3.8375 GHz at -40, 27 and 125 C (band 16, VTUNE 0.85 V, ideal 100 µA, tt), with the varactor gate bias flat within 6 mV. Cause: the LVT PMOS pairs' threshold falls with temperature while the NMOS pairs raise the tank's common mode, so the PMOS drain-source headroom shrinks from 0.650 to 0.583 V, the pair runs in triode for more of each cycle, and its large-signal capacitance rises from 197 to 266 fF (36% of the tank). The pairs make 96% of the drift (drift bench, `make drift`, split by element); with their threshold temperature terms at zero the drift is -8.1 MHz, with their junction terms at zero -221.6 MHz. Fix: open. The mending holds the pair's headroom over temperature, or cuts its share of the tank by about 2.4 times (datasheet section 5.1).

**cp bench: standby leak read in a state that standby never has.** Symptom: 53 to 716 nA at OUT under PD at the hot corners. Cause: the standby case left UP and DN high from the case before it, while in standby EN is low and the pfd holds both low. Fix: the case sets PD high and EN, UP and DN low: 0.02 nA at most over 0.40 to 1.30 V at ss_hot, at most 2.95 nA at 1.30 V (fs_hot). The 4.3 nA that VTUNE loses in standby at ss_hot is the qvco varactors' junctions (4.31 nA into the qvco's VTUNE pin in power-down), which the pump bench's leak deck already gives the model.

**cp: the pump delivered 0.60 to 0.84 of Icp times the error, falling with the error (F4).** Symptom: on the free filter at the lock point and trimmed code the detector deck gave k_pd 0.823 at tt and 0.736 at ss_hot, and the share fell from 0.84 at -20 ps to 0.66 at +100 ps at tt and to 0.60 at ss_hot (pump.lock_figures at the model sets' lock points: tt code 21 at 0.863 V, ss_hot code 19 at 0.886 V, FB rise 39.8 and 50.5 ps, schematic). Cause, from 0 V probes in the steering switches' output and dump branches (scratch deck, tt): the P array's total charge a cycle was the same at every error, but at +100 ps the P main switches passed only 94 fC more than at zero error against the 167 fC of the wider UP pulse. While a main switch is on, its array drain and switch node follow OUT, which rose 160 mV in 120 ps, and about 0.3 pF there took 0.4 mA of the pulse; at switch-off that charge went to the dump node, which then sat 50 to 100 mV off OUT into the next cycle. Removing the arrays' drain junction areas raised k_pd by only 0.02, so most of the 0.3 pF is the switches, the arrays' overlap and the wiring of all five slices, since every slice's switches steer whatever the code. First attempt, not kept: the steering switches as cascodes, with their gates swinging from the rail to on-levels vgp and vgn from slice copies (the switch node then holds still while OUT moves). Each edge dumped the switch gates' charge into the on-level rails: vgp rose 120 mV in operation (40 pF and 225 uA behind it), the P arrays fell into triode and delivered 1.35 of 1.59 mA, the UP share stayed near 0.6, and the N switches' gates, pulled up from vgn through a PMOS with its body at VDD, did not reach their on-level within a 200 ps pulse. Second attempt, kept: rail-to-rail gates as before, and each of the twenty steering switches drains into OUT or the dump node through a cascode of twice its width (gates vcq and vcr from slice copies at 3/4 of a unit's current, the cascode copies at about six times the slices' density, so the arrays keep about 0.3 V at tt). k_pd 1.02 (tt), 1.04 (ss_hot) and 1.00 (ff_cold); the shares from 20 to 100 ps of either sign lie within 0.93 to 1.03, 0.91 to 1.05 and 0.89 to 1.02, against 0.66 to 0.84 and 0.60 to 0.76 at tt and ss_hot before (same decks; ff_cold was not rerun on the old pump). The price is the output range: the cascodes saturate for OUT from about 0.5 to 1.2 V at tt, and past that the pump falls back to the old behaviour.

**cp: the output cascodes left +42 fC a cycle at zero error.** Symptom: with the cascodes the net charge at zero error was +42.4 (tt), +44.8 (ss_hot) and +41.6 fC (ff_cold). Cause: the N main switches came on about 40 ps after the P ones (probe of the gates and branch currents, tt), while both went off together; the old pump had hidden this behind OUT's bump. Fix: the N main on-edge driver XPdm3 from 8 to 14.5 um (11: +17 fC, 13: +5.3, 14: +0.1 at tt, then 14.5 with the detector change below). Tried and not kept: a weaker P main on-edge (XNum4 4 um, XPdm3 8) gave -1.33 (tt), -6.01 (ss_hot), +4.38 (ff_cold) and -3.59 fC (ss_cold); XPdm3 16 with a wider N NAND overshot to -48.6 fC at tt.

**pfd: the detector's zero moved with FB's edge.** Symptom: with the cascoded pump at tt the net charge at zero error was -4.2, +0.1 and +8.7 fC with FB rising in 30, 39.8 and 60 ps, and it was +5.1 fC at ss_hot against -1.6 at ff_cold. Cause: the UP and DN widths themselves differed by +0.3, +2.8 and +8.1 ps: a flip-flop's input NAND delays a slower edge by about a quarter of its extra rise time (0.24 ps a ps in an inverter bench, whatever its P/N ratio), and FB rises in 33 to 65 ps over the corners against REF's 50 ps. Fix: REF and FB each through the same two-inverter buffer, the first with a strong 12 um NMOS (4 um PMOS), which takes 0.018 (ff_cold), 0.095 (ss_hot) and 0.127 ps a ps (ss_cold) in the inverter bench; the flip-flops see its sharpened edge. Net charge at zero error then -1.32 (tt), +1.30 (ss_hot) and +0.23 fC (ff_cold), that is +0.83, -1.01 and -0.11 ps (pump.lock_figures at the model sets' lock points and FB edges, schematic). Not met: ss_cold, -15.8 fC (+12.5 ps) with the same lock point and FB edge as ss_hot (the old pump gave +7.1 fC, -5.9 ps there with the buffered detector): the N on-edge driver that centres the three corners overshoots at -40 C at the slow corner. ff_hot, with ff_cold's lock point and FB edge, gave -0.81 fC (+0.42 ps).

**cp: the net charge at zero error still moves with the lock point.** Symptom: the model bench at ss_hot (`signoff sim signoff/posqua.toml model --corner ss_hot`, extracted qvco, K_TARGET 14100) locks its start band at 0.962 V with code 24 and measured -6.85 fC (+4.5 ps) and k_pd 0.965, the share falling to 0.80 at +100 ps; at tt it locks at 0.870 V with code 25, -1.96 fC (+1.0 ps), k_pd 1.013. The three corners above had been trimmed at the lock points of the older model sets in tests/cases (0.863, 0.886 and 0.833 V), which the extracted qvco no longer uses. Cause, from the detector deck at ss_hot: 0.886 V gave +1.30 fC at code 19 and -1.36 fC at code 24, 0.962 V gave -1.73 fC at code 19 and -6.86 fC at code 24, so the large code at the higher voltage is the case: the P cascodes' sources sit at 1.23 V there (operating point, code 24), and OUT's bump at 1.56 mA takes them towards triode. Tried, not kept: the P cascode copy at 1.0 um (cascode sources higher) flattened the share at +100 ps to 0.89 but moved the net charge to +17.2 fC at the same point; a weaker P on-edge (above) and a blend of the two drivers (XPdm3 12, XNum4 6: -13.2 fC at ss_cold) did not hold every corner either. Open: the net charge within 2 ps over the lock points of every band judged needs the P cascodes' headroom and the N on-edge trimmed together at the model bench's own lock points.

## 4. Benches, model and logic

The benches, the model and the control logic met failures of their own; the notes below keep them.

**Tuning bench: counts taken before a bank switch had settled.** Symptom: at ss_hot the one-transient bench stopped on code 3, its count moving 0.018% between halves; a long hold showed bit 4 still 0.1 to 0.15% off 48 ns after turning on. Cause: a switch conducts only once its nodes fall below VDD - Vth through the 38 kohm bias resistors (about 25 ns for bit 4 at ss_hot); turning off settles about twice as fast. Fix: holds by bit and direction, sized at ss_hot, and every count checked for drift between its halves.

**Tuning bench: too few cycles in a half-count at ss_hot.** Symptom: 7 cycles where 8 were needed. Cause: cycle counts sized at tt. Fix: 12 cycles a count, 4 a half.

**Tuning bench: the first cut read low at 0.40 V.** Symptom: 0.03 to 0.09% below the one-transient bench at 0.40 V and within 0.04% at 1.30 V. Cause: it counted 11.5 to 24 ns after start-up, while the off-switch nodes were still rising. Fix: 0.40 V is now counted in a running oscillator.

**Logic: cold start never within 5 ps.** Symptom: the RNM loop never met the lock criterion after calibration. Cause: at CLOSE the FB phase was arbitrary (first error up to 4 ns, CPOUT pulled to 0.14 V). Fix: div16 restarted at CLOSE as at wake.

**Logic bench: ideal FB at half rate.** Symptom: dN = -512 in a bench case. Cause: in Verilator a second delayed non-blocking assignment to one variable replaced the pending one. Fix: one forked process an edge in the bench; one variable a tap in the div16 model.

**Logic: the search went on to trim with every band at one frequency.** Cause: the nearest of bands 30 and 31 passed the distance test. Fix: a band counts as bracketing only if the three check windows lie on both sides of 4.000 GHz.

**Logic: the "VCO 10% high" case did not fail.** Cause: the tt range reaches down to 3.57 GHz, so +10% still covers 4.000 GHz. Fix: the case uses +15%.

**Logic: yosys read_slang rejected the LOCKWIN latch** ("multiple asynchronous loads"). Fix: set and reset share one asynchronous load. Icarus rejected ternaries of enum constants; fixed with explicit casts.

**Noise: edge jitter from voltage noise at a frozen edge.** Symptom: 0.56 ps from the pfd. Cause: a latch held at its mid-edge point has a DC loop gain that a real edge never sees. Fix: the stage output is held and its noise current set against the current that moves the edge (0.05 ps).

**Noise: silent zero noise.** Symptom: the qvco's flicker fell from 0.92 to 0.08 ps with no error. Cause: after the tail reference was renamed, .noise on the old node wrote zeros. Fix: the tail gate is taken from the tail instance and checked against the run's nodes, and every spectrum must be positive.

**Noise: unsettled frequency plateaus.** Symptom: 6 ns gate-offset steps gave 1.37 and 0.26 GHz/V where 8 ns gave 1.67 and 1.70. Fix: +, -, -, + steps of 8 ns measured over the last 5 ns, which cancels a linear drift.

**Noise: unrelated edges in the div16 chain, and edge current at coupling-capacitor nodes.** Fixes: walk back from FB taking each stage's last edge before the one it drove; at a MIM-coupled node take the larger of the held DC current and C times the slope.

**Pump bench: the wake deck ignored its initial values.** Cause: raw-file names are v(node). Fix: the v() is stripped and the whole circuit state is carried from the standby run.

**Spur bench: "timestep too small" in the tank deck.** Cause: a bank switch inside one transient at ss_hot. Fix: one band a transient.

**Model bench: "timestep too small" at a VTUNE PWL corner.** Fix: smooth tanh edges from a B source.

**Model bench: C_VTUNE read on a stopped or disturbed tank.** Symptoms: 0.31 to 0.43 pF in the first bands, and band 16 at 0.546 pF against 0.69 pF. Causes: the tank had not started; a 4-bit bank switch moves the amplitude for about 15 ns. Fixes: PD low from the start with a kick and a swing check before each step; bands walked in Gray order with 16 ns after a large switch.

**Model bench: Kvco ripple along a band.** Symptom: ±7% with a monotone cubic through points 0.15 V apart. Fix: a natural cubic spline, within 2% on an S-shaped test curve.

**Model bench: V_CAL_A just outside its own grid.** Symptom: "band 19: 0.7124 V outside the grid 0.712 to 1.014 V" after the whole tuning table. Cause: the grid was rounded to four decimals. Fix: the grid uses the exact bias levels.

**Model bench: no figures when the pump missed its wake window.** Cause: the pump bench raised and dropped every figure. Fix: an unmatched wake is a result (t_wake left out), and only the figures that need it are left out, each with its reason; the loop bench asks the pump for its locked figures only.

**Quadrature bench: a sample that left the wrong mode at 80.5 ns failed.** Symptom: ff_cold sample 7 of the sign-off run printed error_deg = 180, 38.4 deg off at the end of its 80 ns run. Cause: the run ended at 80 ns, before the 100 ns that the settling limit allows, so a late but legal escape read as a failure. Fix: the run lasts past the limit plus the 8 ns window (110 ns); rerun on that sample's header, it settled at 80.5 ns with an error of 0.72 deg.

**Tuning bench: a planted bank fault read as a crash.** Symptom: with bank bits B4 and B0 swapped the bench printed overlap_min = -0.48 and then exited 1, because bit 0's switch now carried sixteen units and its counts had not settled; a run that exits 1 is no catch of a fault. Fix: the count of unsettled counts is a figure of its own (unsettled_counts), held at zero by the row tuning_settled, and the bench exits 0 once its simulations have run.

**Model bench: the planted pump fault read as a crash at ff_cold.** Symptom: in the .ci/run of the pump's delay match (first entry of the loop above), under the planted fault pump_bits_swapped the model bench printed bw_min 2.28 and 2.48 MHz at tt and ss_hot, but exited 1 at ff_cold, where the RNM's cold start with the swapped bits found no lock within 400 us; signoff reads a run that exits non-zero as a crash, not a catch, so faults failed 2 of 3. Cause: model/rnm/rnm_run.sv ended a cold start without lock with $fatal, and rnm.py and the model bench passed that on as a failed simulation, though every simulation had run. Fix: a cold start that finds no lock (calibration failed, or no settled lock within the search's 400 us) prints coldstart_locked = 0 and coldstart_us = 400 (the search's end, a lower bound, said on stderr), the model bench leaves relock out with that reason and exits 0, as the tuning bench does with its unsettled counts. Run on the parameter file of that CI's fault run at ff_cold: coldstart_locked = 0, exit 0; on the clean ff_cold parameter file of the same CI: coldstart_us = 56.536, as in its sign-off run.

**Loop: the redesigned qvco drifted up for 400 ns after its start.** Symptom: in the loop bench at tt the tank frequency rose from 3.986 to 4.006 GHz over 400 ns after the kick start, VTUNE fell from 0.949 to 0.88 V while the loop tracked it, and the loop did not lock within 600 ns at any corner. Cause: the one tail reference (a 53.3/3 µm diode at 100 µA) drove about 84 pF of tail gates, whose charge follows the pair sources because the tails sit near triode; pbias settled with a time constant of about 180 ns (scratch transients with the bias block's current held constant, so not a numerical artifact). Fix: the reference at 500 µA (XBM 80/1 µm, nf 20; XPD 266.5/3 µm, nf 25; tails six times it) and the well feeds at 5 kΩ: the frequency is within about 1 MHz of its final value 100 ns after the start (4.0099 GHz at 120 ns, 4.0103 GHz at 230 ns), and the loop bench releases the divider at 100 ns.

**Loop bench: the whole loop on transistors no longer fits 30 minutes a corner.** Symptom: with the release at 100 ns the bench projected 39.6 CPU minutes for the closed run at tt (26.7 s a REF cycle; a 30 ns piece of the top level costs 114 s with the qvco before or after the change above, so the cost is the top level's, not the fix's) and stopped. Cause: 4 ps steps over the whole top level for 89 REF cycles; the projection also made the bench's form depend on the machine's speed. Fix: the two-run form that the specification gives for this case: ten REF cycles on transistors started in lock (right count and a correction of the right sign), and a settling run with the bias, pfd, pump and filter on transistors and the oscillator and dividers behavioural on the band's measured curve; both are fixed by count (cycles), and the settling run's 10 ps step was chosen against 5 ps (within 0.05 ps over ten cycles; 20 ps gave 0.4 ps and 50 ps 1.8 ps).

**Model bench: no cross-temperature figures at tt.** Symptom: the sign-off run's model bench at tt stopped in its cross-temperature part: band 20 was picked for 3.90 GHz at -40 C, but its curve on the three calibration levels (3.905 to 3.996 GHz) does not reach it. Cause: at -40 C only bands 9 to 20 were counted, on the three calibration levels, and the bands were judged (each at its lock point on its curve) before the bench checked whether a pick sat on the edge of the bands counted, and band 21 was never counted. Fix tried, not kept in this release: at each temperature extreme the bands were first picked from their frequencies at V_CAL_M alone (the corner's bands judged with two each side, widened while a pick sat on an edge), then counted on the calibration levels and only then judged. Run at tt (model bench, trial netlists of the bench only), the picks came out as bands 14 to 22 at -40 C and 5 to 14 at 125 C, and the rows were still not printed: a count started 40 ns into its transient missed the settling check (code 6, +0.0205%); the same trial's early counts read bands 16 to 20 1.0 to 3.2 MHz low at V_CAL_A and moved bw_min from 3.84 to 3.61 MHz. The tank moves about 170 MHz between -40 and 125 C at V_CAL_M (band 22 from 3.906 to about 3.735 GHz), so a band picked at one extreme has no lock point for some targets at the other within 0.40 to 1.30 V; the rows stay open until the case says what the loop does there (it would lose lock and recalibrate), and the trial waits for a run of the whole bench before it lands.

**Model bench: across temperature no trimmed band holds its lock point.** Symptom: with the cross-temperature part counting the right bands (next paragraph), at 125 C every one of the 35 targets trimmed at -40 C, and at -40 C every one of the 35 trimmed at 125 C, has its lock point outside 0.40 to 1.30 V; at the range's ends Kvco falls to 139 to 166 MHz/V (1.30 V, 125 C) and 104 to 212 MHz/V (0.40 V, -40 C) from about 290 at V_CAL_M, and f_c to 1.72 to 3.06 MHz (cross-temperature part of the model bench run alone at tt with the parameters of the tt sign-off run before it, and the same figures in the next sign-off run's model bench: bw_xtemp_min 1.72 MHz against 3.0, bw_xtemp_max 3.06, pm_xtemp_min 62.8 deg). Cause: the tank drifts by about nine bands (the picks are bands 14 to 23 at -40 C and 5 to 14 at 125 C; a band counted at V_CAL_M moved +3 bands at -40 C and -5 at 125 C from 27 C, about 1.2 MHz/K), while the pump's range at about 290 MHz/V follows some 130 MHz either side of the lock point. Fix of the measurement: at each extreme a band counted first at V_CAL_M gives the drift in bands, the bands counted on the calibration levels start from the corner's judged bands moved by it and grow by two while a pick sits on their edge, the bands are picked (nearest at V_CAL_M) before any is judged, and the bands picked at the other extreme are counted on the pump's whole range (0.40 V, midpoints, the three levels, 1.30 V) with their C_VTUNE; a lock point outside the range is judged at the range's end (loop.py, cross_temperature), an estimate of the loop just before it loses lock, and the bench prints how many targets sit there. Not fixed: the loop does not hold lock across the temperature range; past the range's end the count shows loss of lock and posqua_ctrl calibrates again (one retry). A VTUNE window that re-runs the band search before the range's end, or a lock point placed by temperature, is the next attempt (review table, F6).

**Loop: the settling run undershot to −29 ps and held some 20 ps off for microseconds.** Symptom: in the loop bench's settling run at tt (bias, pfd, pump and filter on transistors, oscillator behavioural on band 14's curve, a 50 ps step) the error fell through zero at the eighth cycle, as the RNM's does, reached −28.9 ps at the 25th cycle and was still −19.5 ps after 75 cycles (−31.6 at ss_hot, −15.6 at ff_cold), where the RNM from the same start reached −3.7 ps. The charge into the filter departed from Icp × error by up to +25 fC a cycle. Cause, found with scratch decks (not kept: pfd, pump at code 19 and filter driven by REF and FB sources with set phase errors, OUT starting at 0.822 V, tt), comparing OUT held by a source with OUT on the filter: with OUT held the pump left −3.2 fC a cycle at zero phase error and delivered 1.03 to 1.13 × Icp × error at ±20 ps; on the filter it left +9.0 fC and delivered 0.64 to 0.67 of it. A 0 V probe in each branch of OUT put all of the difference in the steering switches, none in the amplifiers' inputs or the calibration gates, and 10 pF added on OUT brought the filter's case back to −1.7 fC and 0.91. Two mechanisms: the N chains (NAND and driver) are one stage shorter than the P chains (NAND, inverter and driver), so the N switches turned on and off 22 ps before the P switches and each reset pulse bounced OUT, which C2 (0.49 pF) alone holds, by about 20 mV; and the array drains, which follow OUT through the switches' 0.36 V, are carried back to the dump node at each switch-off with OUT's bump still on them, so part of every pulse's charge goes to the dump node instead of the filter. The replica node x also sits 42 mV below OUT: the replica amplifier is a transconductance into the 80 ohm diode at vbp, and its output current offset of a few µA, divided by its transconductance, is that much input offset. Fix of the first mechanism: an always-on transmission gate in front of each N chain (spice/cp.sp, section "delay match"). In the scratch decks at 0.6 µm the offset on the filter came to −0.5 fC at tt, +1.8 at ss_hot, −0.1 at ff_cold, −1.5 at fs_cold, +2.8 at ss_cold, +8.7 at sf_hot and +14.5 fC at ff_hot (from +9.0, +14.2, +9.8, +4.8, +2.6, +18.0 and +26.3); with the loop bench's settling decks at 0.6 µm (this release's other cells) the error stood at −4.8 ps (tt), −5.4 (ss_hot) and −5.2 ps (ff_cold) after 150 cycles, and at 0.42 µm the loop bench settled within 5 ps at all three. The settling run now lasts 150 REF cycles (1.2 µs), which the specification's "runs until that has settled" asks for: the tail after the undershoot decays with about R1·C1. Still open: the second mechanism leaves the pump delivering about 0.65 to 0.78 of Icp × error on the filter at tt, ss_hot and ff_cold, so the transistor loop follows a step more slowly than the RNM, which takes the currents measured with OUT held (model_agreement); cascoding the arrays, so that the switched nodes carry little capacitance, or measuring the pump's charge on the filter for the model, are the next attempts. The pfd bench's net charge with OUT held moved the other way (see the datasheet's pump table).

**Model: the pump's net charge was taken with OUT held.** Symptom: with the delay match in the pump (above), the pump bench's net charge at zero phase error with OUT held by a source rose to +6.9 fC at tt, +5.6 at ss_hot and +6.3 fC at ff_cold (at V_CAL_M, code 16), while the loop bench's settling run settled within 5 ps at all three; the model bench's RNM, given those figures, never locked from power-up at tt and ss_hot ("no lock within 400 us of power-up", trial runs of the model bench with this release's netlists). Cause: a held OUT is a short for the pump's fast bump, so the held figure includes charge that the loop's filter never sees (see the entry above), and leaves out what the filter does see. Fix: the pump bench takes q_offset, and the wake's 2 fC reference, as the net charge into the filter left free on OUT from V_CAL_M (benches/pump.py, detector deck), which is what the loop's filter takes; the pfd bench keeps its held-OUT figure, and the datasheet gives both.

**Count: the model's tap window was a constant, and the count sampled div16's state in the REF/2 domain (second review, case 4).** Symptom: the div16 bench shows S3..S0 changing over 93 ps (ff_cold) to 140 ps (ss_hot) of each 500 ps cycle, 293 to 685 ps after the CLK edge, while the RNM moved its taps 3 ps apart (a constant SKEW, not in the parameter set). posqua_ctrl sampled S3..S0 at REF/2 edges, which land at one phase of the 2 GHz cycle (4 ns is 8 cycles), so a sample taken mid-transition would recur in every window, and the logic bench could not show it. Cause: the window was never measured into the model, and the state sample was not timed to div16's clock. Fix tried, not kept in this release: div16.sv took its window from a measured scalar t_taps; cap16 (spice/cap16.sp, kept as a block with its bench) retimed the count gate into CLK on falling edges and took S3..S0 at the edge that moves the retimed gate GATE2; posqua_ctrl copied its FB counts on GATE2's edges and read C3..C0 and the copies through a synchroniser. The wiring into posqua_ctrl and the RNM waits for cap16 to capture cleanly at ss_hot and for the model bench to measure t_taps; posqua_ctrl still samples S3..S0 in the REF/2 domain.

**RNM div16: S3 carried the next edge's bit once t_taps was measured.** Symptom: with t_taps = 106 ps, the logic bench's trim counted 8 low at two of six start phases (dcount 612 and 613 against 620 and 621), and cap16's model took 15 where div16 held 7. Cause: S3's delay (0.8 of a period plus t_taps) passes the next CLK edge, and the delayed non-blocking assignments read the count when they landed, not when they were made (Verilator 5.046), even from a copy in an automatic variable of the always block. Fix in that trial (not kept in this release, with the rest of the wiring): one forked thread for each edge, with its own copy of the word, dropped if div16 is reset before it lands. Logic bench, trim over six start phases at tt with t_taps = 106 ps: dcount 620 to 621 with the REF/2 samples and 620 to 621 with cap16's capture, code 22 throughout. The committed model keeps its 3 ps skew, which stays within a period.

**cap16: the first cut captured nothing at ss_hot.** Symptom: with falling-edge TSPC flops, a mux in front of the capture flops and a combinational load select, the cap16 bench took every gate edge right at tt and ff_cold and none at ss_hot (capture_errors 40 of 40). Causes: the load select came a TSPC clock-to-output plus an AOI after the previous edge, about 500 ps at ss_hot, so it arrived with the capturing edge; and the TSPC stages' outputs glitched by up to 0.8 V when they should have held low, as the predischarged node rose only after the clock had opened the output pull-up. Fix: C2MOS master-slave flops on a local two-inverter clock buffer, a free-running first rank that takes S3..S0 at every edge with no mux in front, and a second rank loaded from it one cycle later by a two-flop load pipeline. cap16 bench, 40 gate edges over 20 phases a corner: 0 capture errors at tt and ff_cold (least state margins to the capturing edge 237 and 52 ps before, 160 and 52 ps after), 13 of 40 wrong at ss_hot (words taken where S3..S0 settle 53 to 57 ps before the edge, and one edge where the second rank did not load): open. The block draws 710 µW at tt, mostly its clock buffer. Cause still to settle: div16's taps move 545 to 685 ps after the rising edge at ss_hot and 293 to 386 ps at ff_cold, so the falling edge leaves about 110 ps common to both corners for the capture's aperture.

**cap16: the state taken at the CLK falling edge missed at ss_hot.** Symptom: the cap16 bench took 13 of 40 words wrong at ss_hot (S3..S0 settling 53 to 57 ps before the edge, and one edge where the second rank did not load), while tt and ff_cold were clean. Cause: S3..S0 move 293 to 386 ps after the CLK rising edge at ff_cold and 545 to 685 at ss_hot, so the state standing at a falling edge is stable only from 185 to 293 ps after the rising edge at every corner; no fixed CLK edge clears a flop's aperture at both corners, and the second rank's one-cycle load path was too slow at ss_hot. Fix: S3..S0 sampled on ckd, CLK through four div16-like tap stages (390, 520 and 710 ps after the falling edge at ff_cold, tt and ss_hot); one capture rank with an AOI22 hold mux; a five-stage falling-edge gate pipeline (GATE2 = stage 5, latency now 4 to 6 cycles) picks the ckd edge with g3 xnor g4, g4's inverted rail taken by a twin flop (an inverter there made the window 160 ps longer for a rising GATE at ss_hot), delayed one tap stage and held by a latch open while ckd is low; a first cut of it failed at ss_cold, where a minimum-size master in the gate pipeline did not rise fully in half a cycle, and stages 3, 4 and the twin were widened. cap16 bench: 0 capture errors at tt, ss_hot and ff_cold, and at ss_cold and ff_hot in one run each; power 868 µW at tt (was 710). A trial with a smaller latch and 5 fF on ckd failed at ss_hot (17 of 40) and ss_cold (35 of 40), so the latch-to-mux path at the slow corners is the thinnest part; no mismatch run was made.

**RNM: the taps' phase follows n_restart.** Symptom: with cap16 in the loop, coldstart_ff_cold failed its calibration (15 of 16 captures inside the taps' window) and coldstart_ss_hot took 4 of 20 there. Cause: the model places the taps at the fractional part of n_restart times the period; the interim sets' estimates (17.0 at ff_cold, 17.7 at ss_hot) put the window on or next to the CLK falling edge, where the transistor taps are not (div16 bench). Fix: open, and the trial wiring is not kept in this release; a measured delay from the CLK edge to the first tap beside t_taps would place them.

**Tuning counts: the first codes of a transient read low.** Symptom: the model bench's slope at lock came out 0.97 to 1.26 times the trim's secant (sign-off run), and band 12's finer grid at tt had segment slopes of 207 and 352 MHz/V side by side. Run at tt on the sign-off run's netlists (tuning.curves, codes 10 to 19 at 0.7877 and 0.9385 V, as the model bench's finer grid counts them): with the 40 ns start the codes counted first at 0.7877 V read 0.7 to 4.6 MHz below a rerun started 400 ns in, while the second level agreed within 0.03 MHz; a dense sweep of bands 12 and 15 (25 mV steps from 0.60 to 1.10 V) put the slope at about 230 MHz/V at 0.65 to 0.72 V and 285 to 316 MHz/V at 0.85 to 1.0 V, and its own first step was off too. Cause, as far as it was run: the counts depend on the time since the start, and a 400 ns start removes the difference, so the start-up has not settled 40 ns after the DC point (which node sets the drift was not found: in one run of band 12 at 0.7877 V at tt, started 400 ns in and counted every 20 ns, the frequency stood 12 MHz low at 10 ns, 3.3 at 50, 0.86 at 90 and 0.10 MHz at 150 ns, a time constant of about 30 ns, while the bank bias nodes probed had settled within about 60 ns); the count's check (no drift between the halves of one 4 ns count) cannot see a drift that slow. Not fixed in this release: a start of 150 ns or more in the tuning transient (or a settled initial state), then the finer grid, the slope at lock and the logic bench's parameter sets again (review table, F7).

**CI: 356.8 core-minutes against the budget of 240.** Symptom: the .ci/run of c75343b took 356.8 core-minutes. Cause, from one bench at one corner each on this machine (signoff sim, schematic): the model bench at ff_cold took 27.9 CPU minutes, 13.4 of them in its tuning table (all 32 bands at three levels in one transient, 1.42 µs of the loaded qvco at about 2.2 ms a time point), 3.7 in the finer grid of the bands judged and 5.3 in the pump (4.5 in its 64-cycle wake transient at 5 ps steps); the loop bench at ff_cold 22.4 (transistor run 6.7, settling run 6.6, pre-run 3.6); the tuning bench at tt 7.9; the quadrature bench at tt about 7.7 (46 s a sample); the spur bench at ss_hot about 5. A fault run simulates the row it names at all that row's corners, so the pump fault ran the model bench at three corners, the cross-temperature part at tt included, and the bank fault the tuning bench at three. Fix: ngspice's KLU solver in the run helper (the loaded qvco deck 12% faster, its frequency the same within 6e-8); the model bench counts every band at V_CAL_M, where the band search counts, and only the bands judged at V_CAL_A, V_CAL_B and the midpoints (its tuning at ss_hot took 8.3 CPU minutes in a trial, against about 17); the pump's wake transient 44 REF cycles (352 ns, 1.5 times the longest wake measured); the bank and pump faults judged by own rows at one corner each (band_overlap_tt, bandwidth_low_ss_hot), which caught them in trial runs on patched copies (overlap −0.47 band at tt; least bandwidth 2.28 MHz at ss_hot). The .ci/run of f4c13ed took 229.8 core-minutes, the model bench 20.7 (ff_cold), 17.4 (ss_hot) and 54.2 (tt, with the jitter estimate and the cross-temperature part) CPU minutes. The first run with KLU (4b43e06) stopped in the jitter estimate at tt: ngspice 45 has no noise analysis under KLU ('Noise simulation is not (yet) supported'), so the run helper keeps Sparse for a deck with one. Not changed: the pump decks keep their 5 ps step, since at 10 ps the net charge at zero phase error moved by 0.2 fC and at 20 ps by 1.6 fC (pump detector at ff_cold).

**Wake: the first FB edge lands 0.7 to 1.1 ns late.** Symptom: the RNM's relock case at ss_hot (parameters of a model bench trial on this release's cells) gave first-edge errors of +0.70 to +1.14 ns over its eight restart phases, against the 0.3 ns aim, and relocked in 1.256 µs (row: 1.5). Cause: posqua_ctrl releases RSTB on a REF rising edge, and div16's restart latency is 17.2 cycles of 2 GHz at ss_hot (8.6 ns), so the first FB edge lands 0.6 ns after the next REF edge, plus the oscillator's phase within one 2 GHz cycle. Fix: not made yet (review table, H1): a div16 preset one count ahead or a release that takes the measured latency off; the model bench now prints relock_first_ps_max.

**Count: the state sampled in the REF/2 domain.** Symptom: with the model bench's sets the logic bench's cold start at tt ended on band 14 (+12.3 MHz) where band 15 (-10.1 MHz) is nearest; a band window ended 1 ps inside a change of S3..S0 and read 0000, a state that never existed. Cause: posqua_ctrl sampled S3..S0 beside the Gray counts through a plain two-flop synchroniser on REF/2; near 4.000 GHz the sampling phase stands still, and div16's taps move over 93 to 140 ps of each 500 ps cycle (div16 bench). Fix: cap16 between div16 and posqua_ctrl in posqua_top, the RTL and the RNM: the logic drives a count gate, cap16 retimes it into CLK (GATE2) and holds the state that stood at the edge that moved it, and posqua_ctrl copies its FB counts on GATE2's edges and reads the word once GATE2 has followed for two cycles. The RNM's div16 moves its taps over the measured window (t_tap_delay, t_taps from the div16 bench in the model bench) and its cap16 takes the state in the middle of the taps' stable time. The logic bench's gate_walk case (the gate edge walked in 40 steps through the taps' window) reads within 0 counts at every corner's set, against 8 counts with the REF/2 sampling. The earlier trial's fault (the RNM's taps placed by the fraction of n_restart) is closed by the same change.

**A restart after a failed calibration reported a false loss of lock.** Symptom: cold start, 8 µs in TRACK, then START with the oscillator 15% high: CAL_FAIL followed with EN low, and LOL and EVENTS were set although the loop never closed. Cause: START left lol_armed and the mask timer as tracking had left them. Fix: START clears both (logic bench, restart_after_fail).

**A wake from CAL_FAIL closed the loop.** Symptom: an oscillator that never starts (CAL_FAIL, EN low, CAL high), then standby and wake: the wake raised EN and dropped CAL, VTUNE ran to 1.75 V and loss of lock followed the 5 µs mask. Cause: the wake always raised EN and left CAL low. Fix: standby stores EN and CAL as it found them, the wake restores them, and the loss-of-lock mask is armed only when EN comes back high (logic bench, wake_from_fail: VTUNE 0.726 V).

**Three checks of the logic bench could not fail.** Symptom: standby_steps never entered standby from a locked loop, the registers case never set MANUAL_CODE, and lol_retry's status bits were already set by the first loss. Fix: the relock case checks from LOCKED that EN falls and LOCKED clears before PD rises (44 and 48 ns before, interim tt set), the registers case writes code 0 with MANUAL_CODE set and watches the pump code every cycle, and lol_retry reads EVENTS before and after the second loss.

**The logic bench's manual-band cases used band 11.** Symptom: with the model bench's sets band 11 carries only its V_CAL_M count (fm_11), a flat curve with no C_VTUNE. Cause: a number taken from the hand-made sets. Fix: those cases use the band nearest 4.000 GHz at V_CAL_M in the set.

**The model took the pump's charge as Icp times the error.** Symptom: loop.py and the RNM gave crossovers 10 to 30% above what the pump delivers, and the transistor loop followed a step more slowly than the RNM. Cause: with the filter free on OUT the pump delivers 0.58 to 0.81 of Icp times the error (F4: the array drains carry OUT's bump back to the dump node), falling with the error (tt, code 19, 0.822 V: 0.81 at ±10 ps, 0.67 to 0.72 at ±100 ps). Fix: the pump bench's detector deck holds FB at ±10, ±20, ±50 and ±100 ps after its zero-error cycles (one transient, two cycles an error, the second taken); loop.py and the noise budget take k_pd x Icp, the RNM the curve, measured at the lock point and trimmed code. The unit current rose to 75 µA (the pump's IUNIT diode at 4/5 of a unit) and K_TARGET from 13700 to 14100, which centre the crossover near 4 MHz with the measured gain. Raising K_TARGET alone, by 1/0.79, was worked by hand on the interim hand-made sets (no k_pd) and put the logic bench's cold starts at 4.5 to 5.2 MHz, past its check; with the measured sets the bench estimates the crossover with k_pd.

**The pump's charge at zero error depends on FB's edge.** Symptom: the settling run settled at -3.5 ps at tt where the RNM settled at +4 ps; later, with a fixed 45 ps behavioural FB, the settling run at ss_hot held +7.1 ps and missed lock. Cause: the pfd's zero moves with the shape of FB's edge, about 9 fC between a 45 and a 71 ps rise (tt, code 19, 0.822 V: -4.9 fC with equal 40 ps ramps, +4.3 fC with the settling run's 71 ps FB). The settling run's FB rose in 71 ps, the model's q_offset came from 40 ps ramps at code 16, and the transistor FB rises in about 40 ps at tt and 65 ps at ss_hot (loop bench, whole top level), while the div16 bench gives 39.8 and 50.5 ps. Fix: the pump decks and the settling run drive FB through 100 ohm with a tanh edge whose 10 to 90% rise is the corner's: the loop bench takes it from its pre-run's first FB edge (the whole top level), the model and cross-temperature benches from the div16 bench (FB on 15 fF, cap16 on CLK and S3..S0); div16_tb.sp prints fb_rise_ps. Why the top level's FB is slower than the div16 bench's at ss_hot was not found.

**Raising the unit current did not shrink the static error.** Symptom: with I_u 75 µA and the 71 ps FB the settling run at tt held -4.9 ps and the RNM's cold start at ff_cold found no lock (static error -7.9 ps). Cause: the edge-dependent part of the zero-error charge is a time (about 10 ps), so it does not scale down with Icp. Fix: FB's edge as above.

**Across temperature the pump delivers half its charge.** Symptom: with the cross-temperature part as a bench of its own, measuring the pump at each extreme itself, the least crossover fell from 1.72 to 1.11 MHz and the least margin from 62.8 to 56.0 deg (cross-temperature bench, sign-off run). Cause: every target's lock point lies past the end of the pump's range, where the loop is judged, and the pump measured there (0.40 V at −40 °C, 1.30 V at 125 °C, at the middle target's code) delivers k_pd 0.50 of Icp times the error, against 0.72 to 0.82 at the lock points of the three corners; the earlier figure took the pump's charge as Icp times the error and its currents scaled from 27 °C. Fix: none yet; the figure is the measured one (signoff/pending), and the tank's drift, which puts the lock points there, is the part to mend (review table, C8).

**CI past its CPU budget.** Symptom: the .ci/run of 02d9cb4 took 247.7 core-minutes against 200, and four bench-corners ran over 22 CPU minutes: the model bench at tt (26.0) and the loop bench at tt, ss_hot and ff_cold (22.7, 22.2, 24.2). Cause: the model bench at tt carries the jitter estimate (6.7 CPU minutes) beside the finer grid of the bands judged (6.3) and the pump with its wake and detector gain (4.7); the loop bench's transistor run and settling run each take about 7, and every CPU figure rises by 10 to 30% with eight simulations sharing the machine. The cross-temperature part, 28 minutes inside the model bench at tt before, now runs as two bench-corners of 19.3 and 20.1. Second attempt, from timed runs at one corner each (signoff sim, schematic): the bias block's 115 transistors took over a third of each time step of the loaded-qvco decks (a 60 ns slice of the model bench's tuning deck at tt: 24.3 s of analysis with the bias block, 15.3 s with its outputs as ideal sources) and about a quarter of the pump decks'; the loop bench's pre-run simulated again the 112 ns that the transistor run starts with; and the pump fault ran the whole model bench at ss_hot (16.6 CPU minutes) to see the bit weights through the loop bandwidth. Fix: the tuning, C_VTUNE and start decks take the bias block's ivco and icml currents as ideal sources at the values an operating point of the bias block driving the loaded qvco gives at the corner (tuning.bias_currents; the 32 counts of the model bench's tuning deck at tt moved by 1.8 kHz at most, and the tuning bench's three figures at tt came out the same to the digit), and the pump decks take its pump current and three levels the same way (pump.bias_point; the detector deck's 25 cycle charges at tt, code 20, moved by 0.004 fC at most, and the model bench at tt printed the same k_pd, q_offset, t_wake and i_leak). The loop bench's settling run takes the bias block's pump current and levels the same way (at ss_hot its 150 errors moved by 0.18 ps at most, the last from +4.23 to +4.25 ps as this comparison pairs the edges, and the run took 212 s against 298). The pump fault is judged by the pump bench's binary-weights row (pump_binary_weights, each bit alone at three OUT voltages, seconds a corner), which weighed bits 3 and 4 of the patched copy at 13.4 to 13.7 and 8.7 to 8.9 units at ss_hot. In the trials: the model bench at tt 19.3 CPU minutes (was 26.0; bandwidth, margin, cold start, relock and jitter as in the sign-off run of 02d9cb4 within the last digit), the tuning bench at tt 4.1 (was 6.9, figures the same), the cross-temperature bench 11.4 at −40 C (was 19.3, figures within the fourth digit). Tried and dropped: a loop bench without its pre-run, whose transistor run started at the band curve's lock voltage and, where it stops to place REF, counted 20 cycles of the top level's oscillator and gave REF a period of 32 of them (8.028 ns at ss_hot) instead of moving VTUNE to the top level's own lock voltage. In the .ci/run of 13f8d7b (147.8 core-minutes, longest bench-corner 17.2) it agreed with the RNM within 14.7, 21.1 and 8.0% at tt, ss_hot and ff_cold, against 13.6, 12.3 and 12.9% with the pre-run: at ss_hot, at 0.903 V, the transistors closed the 50 ps step about a quarter faster than the RNM from the same voltage (−6.6 against +3.9 ps after ten cycles), though the band's curve gives Kvco 310 to 326 MHz/V from 0.81 to 1.03 V. The architecture presets VTUNE at the top level's lock value with REF at 125 MHz, which the pre-run gives, so the pre-run stays; in that trial's transistor waveforms at ss_hot the top level's oscillator, less Kvco times VTUNE's move, still rose by 0.8 MHz from 112 to 208 ns (the start drift of the tuning counts' entry above), so FB gained up to 1.6 ps a REF cycle on the period set at 112 ns, about the gap to the RNM; the same drift runs under the pre-run's arrangement (0.78 MHz from 112 to 208 ns at ss_hot in a loop bench run of this tree, from 0.18 MHz below 4 GHz, an offset that takes back about 3.6 ps of it over ten cycles, so the 12.3% holds partly by that offset), and it is left open (review table, C11). The pump fault's row and the bias-point decks stand. A slip on the way: the first pump decks with ideal sources fed ivco in every deck, where only the leak deck has the qvco; the floating node stopped the detector deck at −40 C (KLU could not stamp it) and the bit-current operating point at ff_cold. Now only the leak deck carries the ivco source. Result: the .ci/run of 80cba7a took 150.2 core-minutes (budget 200) and its longest bench-corner 17.1 CPU minutes (model at tt; budget 22): loop 15.5, 14.9 and 16.8, model 17.1, 10.7 and 12.2, cross-temperature 10.9 and 11.3, tuning 3.4 to 4.0, quadrature 5.5 to 6.2, pump fault 0.4 in all; every figure as in the .ci/run of 02d9cb4 within its last printed digit, except in the loop bench, whose staircase now comes from the ideal-source deck: the transistor run's first error at tt and ff_cold (51.2 and 50.1 ps, were 51.1 and 51.0), the agreement there (13.5 and 12.8%, were 13.6 and 12.9) and the settling time at ff_cold (192 ns, was 200).

## 5. The drawn QVCO

**The extraction ran eight times slower.** Symptom: the qvco_alone bench on the first extraction took 7.4 to 8.3 CPU minutes a corner against 0.6 on the schematic; 40 ns of it at tt took 40.1 s of analysis against 4.3 s. Cause: Magic extracts every gate finger as a transistor of its own, 636 of them for the schematic's 53 (the two tails alone 320), and the time went into their model evaluations, not into the 900 wiring capacitors. Fix: layout/fingers.py merges the fingers that share model, length, finger width, gate, bulk and the pair of source and drain into one device with their summed width, junction areas and perimeters, nf their count (the schematic's own form); every capacitor and net is kept, and signoff's pex check matches the merged netlist against the schematic and Magic's capacitance. The same 40 ns took 5.2 s.

**LVS: the 0.35 um resistors were another device.** Symptom: Magic extracted every 0.35 um res_high_po as sky130_fd_pr__res_high_po_0p35, the schematic's generic res_high_po w=0.35 did not match, and the reset resistors' 0.5 um bodies raised Magic's "xhrpoly resistor width < 0.35um". Cause: Magic's rules name the kit's fixed-width resistor by its width, and take 0.08 um of each end of a body into its contacts. Fix: the schematic uses the kit's res_high_po_0p35 with each length set for the same resistance at tt (4 to 3.82, 4.5 to 4.26, 5 to 4.70, 40 to 35.49 um; equal within 0.03% at tt, ss and ff), and the reset resistors are 0.52 um long (0.55 kohm). LVS compares resistor lengths.

**The well diodes could not be drawn.** Symptom: the schematic's four diode_ps2dn well diodes have no device in Magic's extraction of an n-well. Fix: they left the schematic; the extraction gives each well's area and perimeter capacitance to the substrate (about 35 fF a well).

**The top band fell 0.6 GHz in the extraction.** Symptom: the tuning bench on the first extraction (tt) gave 3.33 to 3.81 GHz against 3.59 to 4.54 on the schematic, and tune_high (4.1 GHz) was lost. Cause: each tank node carried about 0.37 pF more in the top band: direct wiring (about 40 fF to ground, 30 fF to the other node of the tank, 23 fF to the pair's source), the varactor gate's own wiring (vgip about 110 fF in all, 65 fF of it beside its MIM), and the bank's switch nodes, whose tracks ran 120 um from the resistors past the switches to the MIMs with a's and b's side by side (i4a to i4b 22.6 fF across each open switch). Fix, first attempt: the bank drawn as columns, each bit's MIMs above its switch and its two resistors stood upright, tracks spaced; the 34 fF fixed MIMs removed (3.94 GHz at tt). Second attempt: the coupling MIMs beside their own tank (below). Third: the coil from 2.5 to 2.2 nH at the same Q of 11.0 (R1 4.50 ohm); on the final layout the sign-off run of 9143aa2 gave 4.249, 4.252 and 4.199 GHz at tt, ss_hot and ff_cold. The PMOS pairs 10 and 20% narrower were also tried on an earlier extraction (4.00 and 4.06 GHz at tt, against 3.94 as drawn) and dropped.

**Quadrature 10 degrees off on the first drawn layout.** Symptom: the quadrature bench on the extraction at tt left every sample 9.6 to 9.9 degrees from quadrature before its window (the schematic's ten were within 0.4 to 2.5). Cause: the coupling MIMs sat in the half of the well they drive, so each tank net crossed the axis to its coupling MIM on a track of its own, and the I and Q tanks saw different neighbours; the tank's sensitivity is about 16 degrees for 1% of one tank's capacitance. Fix, first attempt: each coupling MIM sits beside its own tank and its bottom plate's net (kip, kqp, kin, kqn) crosses instead, so every tank net lives in one half and its twin is its mirror image on the same track; the tails' drain bars change places from row to row (topi against topq 545.1 and 573.8 fF before, 556.8 and 561.5 after): eight or nine of ten samples within 0.3 to 2.6 degrees, one or two at 3.2 to 3.5. Second attempt: a tank's P and N devices as mirrored pairs side by side instead of the N-side MIMs stacked above the P side's (IN 367.7 against IP 342.9 fF before); the nominal run (no mismatch, quadrature bench on the tt header) still gave 1.1 to 2.3 degrees, one-signed between the I and Q spacings. Removing the coupling nets' wiring capacitances from the extraction brought that run to 0.09 degrees, and setting them equal to 0.08: the four coupling nodes each carry about 80 fF (most of it the MIM's bottom plate over the substrate), and a difference of 0.6 fF in the coupling between a drive's two nets, or 2 fF between the I and Q drives' capacitance to ground, moved the quadrature by 1 to 1.4 degrees. Third attempt: the four crossing tracks run over one span between VSS shields, in the order kip, kqp, kqn, kin, so that each drive's two stubs add to the same length, and the coupling MIMs and resistors are mirrored pairs (kip 82.0, kqp 81.0, kqn 80.8, kin 79.9 fF to ground; 2.57 and 2.61 fF within each drive): the nominal run at tt gave 0.16 degrees.

**The model bench at tt ran past 22 CPU minutes on the extraction.** Symptom: the model bench at tt on the extracted qvco took 23.05 CPU minutes (`signoff sim` at tt), against 17.1 on the schematic in the last CI run; the jitter estimate took 7.9 of them, the fine grid of twelve bands judged 4.4. Cause: every loaded-qvco deck costs about a fifth more a step with the extraction's 790 wiring capacitors, and the two kicked runs of the ISF held a 1.25 ps step for 98 ns each. Fix: the kicked runs at 2 ps steps (125 points a cycle); on the same sets the qvco's ISF came out within 0.3% and its jitter 0.1269 against 0.1270 ps, and the two runs took 98 s each against 289 and 295. The divider's share moved from 0.94 to 0.32 ps between the two runs: it reads the slopes of one edge of div2 and the c2c converter at the end of the run, and that edge moved by 0.25 ns with the step, so the divider figure of the jitter estimate depends on which edge it samples (left as it is; the estimate says so). Result: the model bench at tt took 23.1 CPU minutes in the .ci/run of 9143aa2 and 21.4 in that of 89d5ea9; the loop bench went past 22 at ff_cold in both (26.4 and 23.0), and the CI budget stays open (signoff/pending, ci_budget).

## 6. Wake release and the logic bench (review of the drawn QVCO, Q1, Q3 to Q5)

**Wake: the first FB edge lands 0.75 to 1.13 ns late (Q1).** Symptom: see section 4, "Wake: the first FB edge lands 0.7 to 1.1 ns late"; relock from standby 1.144, 1.544 and 0.816 µs (model bench). Cause: RSTB released on a REF edge in the REF/2 domain carries REF-to-RSTB, the random wait for the CLK edge that takes RSTB, and div16's CLK-to-OUT, which spreads 0.34 ns over the corners. Fix: posqua_ctrl's RSTB only arms the release, on a REF falling edge (a negedge register of the request, ANDed with the request so that RSTB low acts at once); a flop on cap16's ckd samples REF and hands the release to div16, and the RNM's div16 models it by n_wake, t_wake_ckd and t_wake_cko (n_restart dropped). A hazard met in the design: with EN rising on the arm's edge, as CAL falls, the detector sees the REF edge that the release takes and no FB edge until the next one, an 8 ns UP pulse; EN therefore rises one REF period after the arm (shown on a patched copy: the logic bench's wake_phases_tt printed the pump's first pulse at 8.4 ns). Result on scratch sets (the model bench's copies plus n_wake 16, t_wake_cko 0.64, 0.84, 0.51 ns and t_wake_ckd 0.25 ns above it; not measured): the logic bench's sixteen restart phases put FB's first edge within 249.4, 245.0 and 248.5 ps of REF at tt, ss_hot and ff_cold, and rnm.py's relock case gave 0.888 µs at tt and 0.840 µs at ff_cold (worst of eight wakes). The armed-on-a-rising-edge release, tried on a patched copy, gave 0.81 to 1.63 ns.

**RNM relock at ss_hot: the locked error sits at 5.68 ps.** Symptom: rnm.py's relock case on the ss_hot scratch set stopped at its second wake, "no relock within 20.4 us"; the first had settled in 0.392 µs. Cause: at ss_hot the set's pump offset q_offset (−5.01 fC a cycle, against the plan's 2 fC) holds the locked phase error at +5.68 ps in the RNM, before this change as after it (the cold start of the release before it ends there too), so the relock row's "under 5 ps for ten cycles" is met only while the transient passes through zero; the late release of before swept through zero from +1 ns, the aligned one may approach +5.68 ps from below and never dwell under 5 ps. Fix: the pump's offset itself (section 3: the cascoded steering switches and the detector's matched input buffers): the model bench's sets at ss_hot now carry q_offset −1.68 fC, and its relock case at ss_hot gave 0.944 µs with the first FB edge 231 ps ahead of REF (`signoff sim` model run of 4825bc9 at ss_hot).

**LOCKED set while the loop is open (Q3).** Symptom: a failed trim (Kvco 0) ends in CAL_FAIL with EN low and CAL high; a band within 4 MHz of 4 GHz at V_CAL_M counts every lock window good, and LOCKED rose. Cause: the lock windows ran in S_TRACK and S_FAIL whatever EN and CAL were. Fix: while EN is low or CAL high the windows restart (no window ends, no good window counts) and start at the first FB edge once the loop is closed. Cases failed_trim_near and failed_trim_wake (the band 2 MHz above 4 GHz, 100 µs watched, before and after a wake from CAL_FAIL); on a patched copy without the gate both reported "LOCKED never set with the loop open" as FAIL.

**Three checks of the logic bench could not fail (Q4).** Symptom: gate_walk walked GATE's phase while cap16 captured at a fixed delay after CLK; wake_from_fail ran with the oscillator dead and EN low, so no window ended; standby_steps found LOCKED clear in seven of its eight states whatever the logic did. Fix: gate_walk places the RNM's capture and taps by each cap16 mismatch sample (tests/cases/ckd_mismatch_tt.txt, from the wake bench; a scratch file of ten made-up samples stood in) and draws GATE's phase anew for each window; wake_from_fail wakes a CAL_FAIL whose loop is closed (code clamped at 31) with FB running, and steps REF by 2.5 ns inside the 5 µs mask (LOCKWIN set, no loss) and past it (a loss reported); standby_steps waits for LOCKED before its standby from tracking. Each failed on a patched copy: the capture timed from CLK's rising edge (worst count 4.00), no mask at the wake (a loss inside the mask), LOCKED kept in standby.

**The wake wait was shorter than the pump's wake (Q5).** Symptom: WAKE_DEFAULT 12 gave 192 ns against the pump's measured 200 ns at tt and 232 ns at ss_hot. Fix: WAKE_DEFAULT 16 (256 ns, 10% above ss_hot's 232 ns; each REF/2 cycle adds 16 ns to relock); the wake_phases cases assert, with each corner's set, the register's reset value times 16 ns at least t_wake and t_start, and PD-to-RSTB in simulation at least that wait (276 ns). With 12 on a patched copy the tt and ss_hot cases failed.

## 7. Wake release circuit (Q1)

**Release flop follows REF.** Symptom: in the first wake bench at tt, FB's first edge came 1.4 to 1.8 ns early and y pulsed every CLK cycle. Cause: the release flop sampled REF every ks edge, so REL fell again when REF fell, and div16's y stage, held only by RSTB, ran free while REL was low (its TSPC output rises for a moment at each CLK falling edge while gb is being evaluated); the pulses on RST let the weak presets go and a stage flipped. Fix: the sampling flop's master is the NOR of REF and its own output, so it holds once set, and div16 holds gb high with REL (not RSTB), so y is quiet while the release is armed.

**One crossing from ckd's time to CLK's slips a cycle.** Symptom: with REL handed from a ckd-clocked flop through one intermediate flop to div16's CLK falling edge, the wake bench gave n_wake 16 at tt and 17 at ss_hot (first FB edge 423 to 860 ps late at ss_hot). Cause: the sampling edge follows CLK by div16's CLK-to-FB, 500 ps at ff_cold and 890 ps at ss_hot, so the release reaches CLK's time with a spread near a whole cycle; a flop's setup and clock-to-output at ss_hot (about 120 and 130 ps) leave no single cycle that suits every corner. Fix: the release line: the release steps back one CLK cycle at a time through flops on taps of a copy of the delay (rl5 to rl1, then ckb), each step shorter than a cycle less a flop's delays at ss_cold, so each takes exactly one cycle at every corner; div16's preset counts the seven steps.

**Replica stages in the release line ate the clock pulse.** Symptom: the rl4 flop missed a cycle at ss_cold; the tap's high time was 83 ps. Cause: the line first copied the replica's stages, whose slow NMOS stack delays one edge more than the other; four in a row narrowed the pulse until the slave had no time (with 0.3 um gates both ways the pulse vanished at ss_hot after four stages). Fix: each tap is four minimum inverters, each edge through two NMOS and two PMOS, so the line keeps CLK's duty cycle within 30% at every corner.

**The release line's complement clocks were shorted onto the line.** Symptom: cap16's bench gave 2283 µW at tt (868 before the release), 1775 at ss_hot and 2895 at ff_cold, with the release line running all the time. Cause: each tap's complement inverter (for its flop) drove the node named rl1b..rl5b, which was already the tap's second inverter; with the tap's third and fourth inverters that made a three-inverter ring fighting the line at every tap, so the line burned crowbar current and its timing was the fight's, not the inverters'. Fix: no separate complement: each flop takes its complement clock from its tap's third inverter (rl1c..rl6c), whose load then matches the tap's own.

**With the short removed, the line died at ss_cold.** Symptom: wake bench debug run at ss_cold (two wakes, transistors, schematic): the taps' high time fell 211, 169, 154, 131, 77 ps from ckb to rl4 (rl4 swung to 1.04 V only) and rl5 never switched. Cause: minimum inverters with PMOS twice the NMOS rise more slowly than they fall at ss_cold, so each tap took 15 to 40 ps off the high time. Fix: the line's PMOS three times its NMOS (the first inverter, on ckb, unchanged so that ckd's path keeps its load): high time 226 to 228 ps a tap at tt and 190 to 179 ps at ss_cold, every tap switching.

**The release's first step took 0 or 1 cycle with REF's phase.** Symptom: wake bench at tt with the line repaired: launch after take 15 cycles at seven phases and 16 at one ("not one count"). Cause: q2 took q1 on rl5's rising edge only 206 ps after ks at tt (163 at ff_hot), while q1 settles 102 to 135 ps after ks (longer when REF comes close to ks) and q2 needs about 80 ps before its clock: the step fell in the flop's aperture. Fix: a sixth tap: q2 takes q1 on rl6, 383 ps after ks at tt and 494 at ss_cold, long after q1 settles; q3..q8 follow on rl5..rl1 and ckb, so the count of cycles stays 16.

**REL missed div16's CLK falling edge at ss_cold.** Symptom: make wake CORNER=ss_cold: n_wake 17, first FB edge 203 to 641 ps late. Cause: q8's new keeper loaded q8 and the run NAND loaded reln, so REL rose only 73 ps before the CLK falling edge that takes it (div16's x inverter had a minimum NMOS). Fix: q8 holds itself through REL instead of q8, REL's buffer twice as strong, div16's x NMOS 0.84 µm: REL 116 ps before that edge at ss_cold, n_wake 16 at all five corners.

**A regular step of the line slipped a cycle at ss_hot.** Symptom: make wake CORNER=ss_hot with the repaired line: n_wake 18, first FB edge up to 1232 ps late. Cause: each step has a cycle less a tap (about 255 ps at ss_hot), and the master closes when its tap's third inverter falls, some 40 ps before the tap rises; the masters' 0.64 µm pull-down stacks took longer than the rest (q4 took q3 a cycle late). Fix: the q2..q7 masters' NMOS 1.0 µm: q3 settles 233 ps before q4's edge at ss_hot, n_wake 16.

**wake_figures cost 1.1 to 1.7 CPU minutes a corner.** Symptom: the full wake run (18 ns start, wakes 16 ns apart, 10 ps step) took 1.24 to 1.67 CPU minutes (make wake, five corners). Cause: the run is long and the 2 GHz clock's edges hold the step; a coarser step alone saved less than expected (a 30 ps step at ff_cold took 1.07 CPU minutes and moved tt's errors by 20 ps; Gear integration at 20 ps took 1.18). Fix: wake_figures runs a shorter transient (6 ns start, armed 2 ns before REF rises, RSTB low 1.5 ns between wakes, 0.8 ns tail, 20 ps step, reltol 2e-3): 0.49, 0.46, 0.71, 0.44 and 0.39 CPU minutes at tt, ss_hot, ff_cold, ss_cold and ff_hot, with t_wake_cko within 3.9 to 6.5 ps, t_wake_ckd within 1.6 ps and wake_first_max_ps within 8.6 ps of the full run; make wake keeps the full run.

**ss_cold's centre not moved.** The sawtooth's centre (t_wake_cko − t_wake_ckd + T/2) is −78 ps at ss_cold, −24 at tt and +57 at ff_hot (make wake at each, ±31 ps from the eighth-cycle resolution of t_wake_ckd): ks's delay tracks div16's CLK-to-FB 135 ps worse from ff_hot to ss_cold, and a shift of ks moves every corner by about the same, so moving ss_cold by more than about 10 ps costs ff_hot the same. Open: better tracking of ks against CLK-to-FB (between the eight phases the error can reach 250 ps plus the centre, about 328 ps at ss_cold and 307 at ff_hot).

## 8. CI budget

**CI past 150 core-minutes, and a machine twice as slow (third attempt).** Symptom: the .ci/run of 89d5ea9 took 209.8 core-minutes and the same tree took 463.6 on a machine that ran every bench 2.0 to 2.3 times slower, where the cross-temperature run at 125 °C was stopped by its 30-minute limit; the budget is now 150 core-minutes, and the pump fault, judged again on a model row at ss_hot (bandwidth_low_ss_hot, review Q2), adds one model bench run at ss_hot (13.6 CPU minutes on a patched copy of 7576c71, which it failed with 2.134 MHz). Cause, by part (`signoff sim` at one corner each on this tree; the runs of the session's first hour on a machine with about three other simulations, the later ones with seven of its eight cores busy, which raised every CPU figure by about a fifth to a third): the loop bench at tt 21.2 CPU minutes (transistor run 8.6, pre-run 4.0, settling run 4.2, band search and staircase 2.5, pump detector 1.1), at ss_hot 27.4 and ff_cold 30.9 under the heavier load (transistor run 11.0 and 13.0, pre-run 6.2 and 7.7, settling run 4.9 and 4.7, band 3.0 and 3.2); the model bench at ss_hot 12.9 (fine grid of the bands judged 3.4, pump with its wake 3.3, every band at V_CAL_M 2.1, div16 1.6, C_VTUNE 1.5) and at tt 24.0 under load (jitter estimate 7.2, fine grid 5.6, pump 4.8); the cross-temperature run at 125 °C 16.2 (the picks over the pump's range 7.2); tuning at tt 6.5 and spur at tt 6.3 under load; quadrature at tt 9.5 for ten samples. Fix, this attempt: (1) the model and cross-temperature benches run div16_tb.sp's 2 GHz transient without its reset-phase sweep, which they never read (fifteen more transients); at tt n_restart, the taps and FB's rise came out the same to the printed digit, and div16's part fell from 1.58 (ss_hot, before) to 0.53 CPU minutes (tt, after, under load). (2) The model bench's start run is 30 ns long (3.5 times the slowest start, 8.6 ns at ss_hot): t_start the same. (3) Quadrature runs 95 ns a sample (settle limit 85 ns, 1.26 times the slowest exit of the thirty sign-off samples, 67.6 ns): cut from the 110 ns waveforms of the ten tt samples the errors moved by 0.07° at most (worst 2.353 to 2.282°), and the ten ss_hot samples run at 95 ns gave 0.307 to 2.276° (2.28 in the .ci/run of 9143aa2), out of the wrong mode after 15.9 to 19.6 ns, 7.1 CPU minutes in all. (4) The cross-temperature limit 65 minutes, 2.5 times the 25.9 minutes of wall time of its run at 125 °C under load (20.4 CPU minutes, was 16.2 on the quieter machine; its pump part fell from 3.22 to 1.90 with div16's shorter deck, its figures the same to the digit: 1.3219 and 1.4904 MHz, 60.24°). Tried and not kept: the pre-run and transistor run at 5 ps steps (the pre-run at tt took 228 s of analysis against 242 at 4 ps: each step costs more Newton iterations, so 6% for more dispersion); the settling run cut to 75 or 100 REF cycles (the architecture's 600 ns): its error at ss_hot still rises at the end of the 150 cycles (+4.07 ps at 75 cycles, +4.51 at 100, +4.84 at 150, an exponential fit over cycles 60 to 150 gives +4.94 ps with 35 cycles' time constant), so a shorter run would show a margin that the loop does not hold. Result: at tt and ss_hot the model bench printed every figure as before (ss_hot: 14.4 CPU minutes under load, was 12.9 quiet, div16's part 1.58 to 0.39, start 0.29 to 0.17, least bandwidth 3.0251 MHz, relock 1.544 µs; tt: bandwidth 3.640 to 4.410 MHz, margin 62.4°, cold start 57.696 µs, relock 1.144 µs, jitter estimate 0.3618 ps, 24.0 CPU minutes under load against 21.4 in the .ci/run of 89d5ea9). The loop bench at tt on a clean clone (`make loop CORNER=tt`, which drew and extracted the qvco first) took 31.2 CPU minutes with seven of eight cores busy (21.2 on the quieter machine), every row met as before (agreement 11.8%, power 34.235 mW), and the model bench at ff_cold 17.8 under load. The projected .ci/run on a quiet machine is still about 200 core-minutes with the added model run; the loop bench's two top-level transients (12.6 CPU minutes a corner at tt) and its settling run stay the largest part, and the budget stays open (signoff/pending, ci_budget). The .ci/run of ed7dbb2 on a clean clone, with the wake release, the cascoded pump and the pump fault's model run at ss_hot, took 198.8 core-minutes (48 minutes of wall time on 8 cores), the loop bench 26.6 to 30.9 CPU minutes a corner (at tt: transistor run 12.8, pre-run 7.5, settling run 4.0), the model bench 11.7 to 16.4 and the pump fault's run 9.5; the budget stays open after these three attempts.

**CI: the loop bench's pre-run folded into its transistor run, and its settling run at 600 ns (fourth attempt).** Symptom: in the .ci/run of ed7dbb2 the loop bench took 28.1, 26.6 and 30.9 CPU minutes at tt, ss_hot and ff_cold against 22 a bench-corner (architecture: loop ≤ 16 a corner). On this machine (`signoff sim` of 3237694 at tt, build/base_tt, with three to eight other simulations on its eight cores) it took 26.66: transistor run 12.33, pre-run 6.18, settling run 4.46, band search and staircase 2.00, pump 1.23, standby 0.25, C_VTUNE and filter 0.19. Cause: the pre-run simulated the whole top level for its first 118.5 ns only to count its oscillator at the band curve's lock voltage (and read REF's path delay and FB's rise), and the transistor run then simulated the same 118.5 ns again from the top level's own lock voltage; the settling run ran 150 REF cycles (1.2 µs), twice the architecture's 600 ns, kept in the third attempt because its error at ss_hot still rose at its end, which it no longer does. Fix: (1) one transient serves as both (benches/loop_bench.py, deck mode "aligned"): VTUNE and the filter's C1 node are held at the curve's lock voltage through 1 ohm while the top level starts; at 118.5 ns the run stops, counts 20 tank periods from 6 ns before (the pre-run's window), and moves the hold to the curve's VTUNE for 4 GHz less the top level's offset (a pwl table of the curve in 0.25 MHz steps, read in the deck); two REF cycles later it stops again, places REF 50 ps ahead of the FB edge two cycles after FB's last edge, raises EN on the REF falling edge before it and lets the hold go 1 ns before EN; the bench checks the VTUNE held against the curve's (within 0.05 mV) and reads FB's rise and REF's path from the same run. The transient is one REF cycle longer than the transistor run was (234.5 ns against 226.5), so the oscillator has 27.5 ns at the new preset before the first compared edge. (2) The settling run is 75 REF cycles (600 ns). A slip on the way: the first version let the hold go 1 ns after the move and placed REF from FB's first edge after the release, as the two-run form did; at tt its first error was 73.9 ps instead of 50 (build/new_tt), since that FB cycle ran 4.5 ns at the curve's voltage, 11.9 MHz below the top level's lock (13 ps), and the oscillator follows a 50 mV VTUNE step with a tail (0.7 MHz low 3 ns after it, 0.2 MHz low 15 ns after, the hold keeping VTUNE itself at the preset). Result, each corner once (`signoff sim signoff/posqua.toml loop --corner c -j 1`, build/final_tt, final_ss_hot, final_ff_cold, with seven to eight of the machine's eight cores busy throughout): tt 19.27 CPU minutes (transistor run 13.35, band 2.24, settling run 1.98, pump 1.22, standby 0.22, C_VTUNE 0.24; 19.7 minutes of wall time), ss_hot 17.69 (12.22, 2.04, 1.94, 1.07, 0.19, 0.21; 18.1 minutes), ff_cold 21.28 (15.05, 2.04, 2.24, 1.36, 0.37, 0.21; 21.5 minutes). Every row still met: locked 1 at each corner; power 33.721 mW at tt (33.685 before); duty 49.91, 53.45 and 47.98% (49.9, 53.5, 48.0 before); standby 3.9423, 3.3671 and 4.8128 mW (as before); but the agreement moved from 10.0, 9.1 and 7.5% to 16.5, 13.0 and 8.8%, all of it in the transistor run (the settling run's 2.6, 5.7 and 7.5%). At tt the transistor run's errors from 49.83 ps follow the two-run form's from 50.25 ps within 0.6 ps for the first four edges, then run ahead to −12.09 against −8.86 ps at the eleventh edge, while the RNM's are the same in both (−3.85 ps): the top level's start drift (review C11) read 8 ns later in the start accounts for about 0.6 ps of it, and the count under the hold about 0.9 ps (3.988115 GHz against the floating pre-run's 3.988156: 12 kHz from the held VTUNE, which carries no ripple, the rest from counting 20 periods, not every one in the window, and from ngspice's interpolation; 0.17 mV higher preset), and the pump's VTUNE runs about 0.5 mV above the two-run form's from the fifth cycle on; the rest is not split. So the agreement is now the more pessimistic figure, nothing is hidden, and it leaves 3.5 points to its limit at tt. The settling run's last error is −0.97, −0.95 and +2.28 ps at 75 cycles, against −0.39, −0.13 and +2.88 at 150 in the .ci/run of ed7dbb2: at tt and ss_hot the error decays toward zero from below (the 150-cycle runs of build/base_tt and of the ss_hot deck rerun to 150 cycles: −0.39 and −0.139 ps), so the shorter run shows the larger error there. At ff_cold it does not: the deck of build/final_ff_cold rerun to 150 cycles reads +2.28 ps at 75 cycles, +2.92 at 100, a peak of +2.93 near 120 and +2.88 at 150, so the 600 ns run shows 0.65 ps less static offset than the loop holds there; the lock verdict is the same (every one inside 5 ps), but the static offset of pump_charge_crossings is to be quoted from that rerun, and 100 cycles would read it within 0.01 ps for about 0.7 CPU minutes more a corner (not run at all three corners). Power at ff_cold, which the row does not judge, is 40.400 mW. The model bench is unchanged: at ff_cold it took 13.41 CPU minutes under the same load (fine grid of the bands judged 4.16, pump 3.25 with its detector 1.14, every band at V_CAL_M 2.13, C_VTUNE 1.76, loop model 0.90, div16 0.48, wake 0.46), above its 12. The time limits stay (loop 110 minutes, model 90). Under this load the loop bench is still above the architecture's 16 at each corner (17.69 to 21.28 CPU minutes), 7 to 10 below the .ci/run of ed7dbb2 and 7.4 below the run of 3237694 at tt on this machine; less the 27.4 CPU minutes that the three corners saved here (85.6 in that .ci/run, 58.2 in these), that .ci/run would have taken about 171 core-minutes, so the budget stays open (signoff/pending, ci_budget) until a .ci/run measures it, with the model bench and the loop bench's transistor run (12 to 15 CPU minutes a corner, the whole top level at 4 ps for 234.5 ns) the largest parts left. **The model bench made cheaper (fifth attempt, review Q11/Q13).** Symptom: the model bench took 15.6, 11.2 and 13.3 CPU minutes at tt, ss_hot and ff_cold and 9.7 for the pump fault's run in the .ci/run of 87b5261, against the architecture's 14 a corner and this attempt's aims of 12 at tt and 10 elsewhere. Main's head (aaf2fff; `signoff sim signoff/posqua.toml model --corner c -j 1` on a clean export of it with main's qvco, runs base_tt and base_ss; at ff_cold build/model_ff of 2bcc856, whose model bench, blocks and qvco are aaf2fff's), with three to seven other simulations on the machine's eight cores: tt 16.31 CPU minutes (jitter estimate 4.17, fine grid of the bands judged 3.49, pump 3.26 with its detector deck 1.20 and its wake deck 1.95, every band at V_CAL_M 1.96, C_VTUNE 1.39, loop model 0.88, div16 0.50, wake release 0.38), ss_hot 11.41 (3.02, 3.03, 1.81, 1.24, 0.83, 0.44, 0.35, RNM 0.56), ff_cold 13.41. Cause, looked for part by part: no deck is simulated twice but the tuning decks' bias operating point (0.7 s, four times, in tuning.py); every band counted at V_CAL_M goes to the parameter file (fm_B, which the RNM's search reads), every level of the fine grid into the trim and the slope at lock, every C_VTUNE band into the loop model, and every transient ends at its last read window; the wake deck ran 44 REF cycles, 1.5 times a 232 ns wake that the wake release has since shortened (192 ns at ss_hot, 64 ns at tt, 72 ns at ff_cold). Fix: the wake deck runs 36 REF cycles (288 ns, 1.5 times 192 ns, the rule that set 44). The first 36 cycles of a run are those of the 44-cycle run (the same sources up to the cut, and a transient does not look ahead), and in the 44-cycle runs of base_tt, base_ss and model_ff the last cycle more than 2 fC from q_offset is the 8th (−2.09 fC), 24th (+2.02) and 9th (−4.49) at tt, ss_hot and ff_cold, the cycles from there to the 36th within 0.92, 1.83 and 1.67 fC and the eight cut off within 0.94, 0.72 and 1.35 fC: t_wake is the same, and a wake longer than the window leaves t_wake out, and with it the cold start and relock, whose rows then fail. Tried and not kept: the detector and wake decks saving only the six vectors that pump.txt records (ngspice saved every node): a 40 ns cut of the ff_cold detector deck wrote the same pump.txt in 10.75 s of analysis against 15.43, but the whole deck, run back to back, took 75.0 and 81.0 s with the .save against 68.1 and 71.2 without (pump.txt the same byte for byte). Result, every printed figure the same (the command logs less their cpu_ lines compared line by line against main's head's), the runs with both changes (the .save, which leaves every recorded point as it was, and the 36 cycles): ss_hot build/final_ss 10.63 CPU minutes (pump 2.75, loop model 0.74; 10.8 minutes of wall time), tt build/after_tt 16.17 (pump 2.86, loop model 0.81, jitter estimate 4.40; 16.4 minutes), ff_cold build/final_ff 14.24 (pump 3.03, fine grid 4.70, every band at V_CAL_M 2.35, C_VTUNE 1.87, loop model 0.92; 14.5 minutes, with seven of eight cores busy); the wake deck took 94.5, 96.6 and 98.3 s of analysis against 103.0, 117.1 and 125.1. The pump fault's run (tests/faults/pump_bits_swapped.patch on a copy of this tree, ss_hot, 10.97 CPU minutes) still fails bandwidth_low_ss_hot, 2.2327 MHz; its pump is not matched within the 36 cycles (−3.33 fC at the last, growing), so it gives no cold start or relock (not run with 44). The saving, about 0.3 CPU minutes a corner in the wake deck, is smaller than what the load moves between runs of the same decks (C_VTUNE 1.02 to 1.24 at ss_hot in three runs, the whole bench 13.41 and 14.24 at ff_cold), and the aims are not reached. What is left is the tuning transients (every band at V_CAL_M and the fine grid, 5 to 7 CPU minutes a corner, tuning.py's decks), C_VTUNE and at tt the jitter estimate, where any cut moves figures (the counts' settling, the detector's settling cycles, the ISF's step) and needs its own uncertainty shown; nothing of that was tried here. The model bench's limit stays 90 minutes (2.5 times 16.4 is 41).

## 9. Benches after the wake release

**The jitter estimate stopped on div16's new port.** Symptom: the model bench at tt (`signoff sim` of 4825bc9) printed every figure up to relock and then stopped: "div16: no node given for port REL", with no rj_ps line, so jitter and jitter_stretch would have been unmeasured. Cause: the wake release added div16's REL port; benches/noise.py builds its div16 edge deck by port name and was not among the decks changed with it (the model and cross-temperature benches' div16 decks were). Fix: the noise deck drives REL from a source 0.5 ns after RSTB, as cap16 hands the release on; its div16 transient alone at tt then ran (4.6 s of analysis).

**The redrawn qvco's I tank carried 6 fF more wiring than its Q tank.** Symptom: after the tank risers were widened to 2.4 µm, Magic's extraction gave IP 390.7 fF of wiring against QP 384.7 fF, and IN 386.7 against QN 380.8 (make layout, sums of the capacitors on each node); at 16.4° of quadrature for 1% of one tank's capacitance that is about 7°. Cause: layout/qvco.py looked a riser's width up by the net it draws, so the Q tank's risers (QP, QN, not in the width table) fell back to 1.2 µm while the I tank's took 2.4 µm. Fix: a Q riser takes its I twin's width; IP = QP and IN = QN to the 0.1 fF in every extraction since. A mirror-image layout still needs its extraction's node sums compared after each change.

**The layout fault drew no cell once the wells had two tap rows.** Symptom: with well_tap_left_out applied, `make gds` stopped on a stub clash (XFLQ.D against XQ4S.B) instead of drawing a cell for LVS to reject. Cause: a PMOS drawn without taps was shorter than one with them, so the transistor row and everything above it moved. Fix: a well's extent no longer depends on its taps being drawn; the patched cell draws and LVS fails with the four wells on no schematic net (signoff run --only lvs in a copy).

**The NMOS cross pairs' strips carry 1.5 times the derated limit.** Symptom: layout/wiring.py's table gives 0.6 mA in each inner drain and source strip of XNIP, XNIN, XNQP and XNQN (five fingers of 4 µm) against 0.41 mA for met1 and met2 together at 125 °C (ratio 1.46), with every other DC element at 0.83 or less. Cause: 1.5 mA through three drain strips; the strips cannot be wider than the finger pitch allows. Fix, open: the schematic's pairs with ten fingers of 2 µm (same W), which halves a strip's current; the drawing takes it from the schematic with no placement change.

**Moving the bank MIMs beside the pairs first cost 76 MHz of the top band.** Symptom: with the bank and varactor MIMs moved into the transistor row, onto the tank's channel-2 track, the tuning bench at tt on the extraction gave 3.5451 to 4.0977 GHz (`signoff sim tuning`, build/tune_x_tt), below tune_high's 4.10 GHz and 76 MHz under the drawing before it, though the tank nodes' own wiring had grown by 3 fF only. Cause: the bank's switch nodes i4a to i0b were drawn in channel 2 (MIM and switch) and in channel 3 (the bias resistors' ends), joined by risers, which put 12 to 20 fF more on each (i4a 61.2 fF against 41.3); with a bit off, that capacitance is in series with the bit's MIM and adds to the tank (for bit 4 about 12 fF a node). Fix: the bias resistors turned so that their i ends come down into channel 2 beside the switch and their b4n to b0n ends go up (that net sits behind 38 kΩ), each resistor above its own MIM's bottom plate so that no stubs of the two nets meet; i4a 38.4 fF, and the same bench gave 3.5476 to 4.1782 GHz. A net in series with a bank MIM is tank capacitance and needs the same care as the tank's track.

**The varactors' gate nodes carried a 205 µm track.** Symptom: vgip and vgin carried 117.6 and 118.9 fF of wiring (make layout, the extraction's node sums), with the varactor's 1.2 pF MIM in series. Cause: each varactor's 5 kΩ gate resistor sat in the middle of the resistor row, so the gate node ran from the varactor to the middle of the cell. Fix: the gate resistor beside its varactor, both ends in channel 2: vgip 82.1 fF, and the tuning bench at tt 3.5831 to 4.2486 GHz (build/tune_y_tt).

**The transistor row's short devices hung 14 to 22 µm below the tank's track.** Symptom: the bank MIMs and the pairs reached the channel-2 track by metal-2 stubs of up to 22.5 µm (the pair drains' stubs are 10 µm wide), IP 366.8 fF and IN 375.7 fF. Cause: every row was bottom-aligned, and the row's tallest devices (the varactor MIMs, 28 µm) set the channel's height. Fix: the transistor row aligned at its devices' tops, so that every pin leaving upwards reaches its track by 1.2 µm; the pin leaving downwards (the pairs' sources on topi and the feet) take the longer stubs. IP 349.2 fF and IN 356.4 fF, and the tuning bench at tt 3.6074 to 4.2943 GHz (build/tune_z_tt).

**Top-aligning the transistor row lengthened the back-gate path.** Symptom: layout/wiring.py gave 26.0 and 22.5 Ω of back-gate wiring (18.3 and 15.9 before), which with the n-well's 59.8 Ω left less than the resistor's own 8.6 Ω of heads below the schematic's 91 Ω. Cause: the pairs' body pins left their lower tap rows downwards by 0.32 µm stubs, now 12 µm longer, to a channel-1 track and a riser up to the resistor's channel. Fix: each pair's body pin leaves its upper tap row upwards by a 0.8 µm stub and each coupling resistor's well end comes down by a 1.5 µm stub, both to the well's track low in channel 2: 14.2 and 14.4 Ω, and the wells 94.0 fF (were 97.5 and 100.4).

**Across temperature: a temperature slope on V_CAL (third attempt at the cross-temperature rows).** Symptom: the loop calibrated at one temperature does not hold lock at the other (review Q6; the two paragraphs above). From a calibration at 27 °C (`make xtemp-from-27`, new: the cross-temperature bench with XTEMP_FROM=27, the bands picked at 27 °C counted at 0.40 and 1.30 V on a 20 K grid toward each extreme with three bisections, the run side measured at the span's last locked temperature; tt, schematic bias, tree of 28dffb3, before the slope) every one of the 39 targets' lock points stays inside 0.40 to 1.30 V up to 82 °C warming (one target above 1.30 V at 84.5 °C) and down to −18 °C cooling (one below 0.40 V at −20.5 °C): 55 K and 45 K. Over that span the loop is locked but not within its rows: at 82 °C the bandwidth is 1.885 to 3.180 MHz and the margin at least 63.9°, at −18 °C 1.512 to 3.689 MHz and 61.0° (19.3 and 20.1 CPU minutes). Cause, from the same runs: at the 27 °C lock points (Kvco 209 to 269 MHz/V, median 239) the tank drifts −1.05 MHz/K (median, 27 to 82 °C) and −1.22 MHz/K (27 to −18 °C), and the lock points move 4.9 and 5.5 mV/K (median); V_CAL_A/M/B were flat (make bias: vcal_m −0.03 mV/K at tt, +0.14 at ss_hot, −0.12 at ff_cold process), so −D/Kvco ≈ 4.4 to 5.1 mV/K is what a slope would have to carry. Fix tried: spice/bias.sp gives the three levels a slope k from R_k (2 I_p − I0), PTAT less flat, set by R_k/R_s; the pump's range caps it (vcal_b ≤ 1.30 V at 125 °C and vcal_a ≥ 0.40 V at −40 °C at every corner leave about 3.2 mV/K), so k = 3.0 mV/K: make bias gives vcal_m 2.98 mV/K at tt (0.603 V at −40 °C, 1.095 V at 125 °C), 2.59 at ss_hot and 3.25 at ff_cold process, spacing and every output current as before, p_own 0.614 to 0.650 mW at tt. Result (signoff sim xtemp, tt, d0b2a2d's bias with 7f317fa's bench): run at −40 °C, trimmed at 125 °C, the band search no longer stops (band 0 reaches 4.0967 GHz at V_CAL_M = 1.095 V at 125 °C; flat, V_CAL_M 0.861 V left it below the highest target), but all 48 targets' lock points lie below 0.40 V, where Kvco is 70 to 84 MHz/V and k_pd 0.576: bw_xtemp_min 0.970 MHz, bw_xtemp_max 1.090 MHz, pm_xtemp_min 52.8° (15.0 CPU minutes). Run at 125 °C, trimmed at −40 °C: stopped at the trim: at −40 °C V_CAL_M is 0.603 V, where the varactor is flat, and band 15, the nearest at V_CAL_M to 3.90 GHz, covers only 3.9082 to 3.9564 GHz between V_CAL_A and V_CAL_B (11.5 CPU minutes), so the slope also moves the cold calibration where the bands no longer meet on the calibration levels. A trial with k = 2.00 mV/K (R_k of 43 units' length, V_CAL_M 0.698 V at −40 °C; not kept) stopped the same way at its −40 °C trim: band 15, nearest at V_CAL_M to 3.9111 GHz, covers 3.9168 to 3.9772 GHz (signoff sim xtemp --at temp=125, 12.4 CPU minutes), while the flat levels' trim at −40 °C (V_CAL_M 0.866 V) judged every target (the run at 125 °C of section 8's third CI attempt, bw_xtemp_min 1.3219 MHz); so on today's varactor k is bounded by the bands' meeting at the cold calibration as well as by the pump's range. Two slips of the bench's own on the way, mended in 7f317fa: with the 40 ns count start, band 2 at −40 °C on 0.60 V moved +0.0223% between the halves of its count and stopped the first run at 125 °C (counts now start 150 ns after the DC point, as the model bench's judged bands do); and the run side's grid put three points 28 mV apart at the range's low end (0.400, 0.428 and the level 0.455 V), where the counts' scatter made Kvco at 0.40 V read 52 to 391 MHz/V between bands and the first −40 °C run 0.741 to 4.030 MHz and 46.5° (now a level within 0.10 V of a range end is not a grid point and the midpoints split the widest gaps). Not fixed: today's drift moves the lock point by about 5 mV/K × 165 K = 0.8 V between extremes, nearly the pump's whole range, and no placement of V_CAL mends that; the slope stays for the mended core (≤ 100 ppm/K, about −0.4 MHz/K), for which k = −D/Kvco with D the drift at V_CAL_M over −40 to 125 °C and Kvco the slope at V_CAL_M, both from the mended core's drift and tuning benches: at −0.4 MHz/K and 240 MHz/V, k ≈ 1.7 mV/K, which R_k of about 33 R1 units' length gives (vcal_m from −40 to 125 °C in an operating-point deck of the bias block alone at tt, R_k's length changed in a scratch copy: 25 units 1.37 mV/K, 30 units 1.56, 40 units 1.91, 43 units 2.00, and make bias with the 100 units kept, 2.98; the slope grows less than in proportion, since about 0.3 MΩ of mirror outputs shunts the ladder's centre). Not kept: with k = 3.0 mV/K the model bench (signoff sim model, after d0b2a2d) stopped at ff_cold (band 7 does not reach 3.9545 GHz: 3.9644 to 4.0037 GHz at V_CAL_M 0.59 V; 11.9 CPU minutes) and at ss_hot gave bw_min 2.334 MHz against 3.0 (3.0251 flat; bw_max 4.250 MHz, pm_min 62.0°, V_CAL_M 1.04 V), so the slope on today's varactor breaks the locked bandwidth rows; bias.sp is back to flat levels (revert of d0b2a2d) until the mended core, whose k of about 1.7 mV/K is judged again by the model bench at ss_hot and ff_cold as well as by xtemp. The rows stay pending.

**qvco: a core that mends the drift loses quadrature at ff_cold (review Q6, not landed).** Symptom: every core below that brought the drift within 100 ppm/K at tt, ss and ff process left the ff_cold quadrature samples off 90° after the bench's 85 ns. Runs are drift bench runs (benches/qvco_drift.py, transistors, schematic, -40/27/125 C, band 16, VTUNE 0.85 V, run folder build/drift/NAME) unless named otherwise; ss means ss_hot's process, 1.71 V and high R/C at each temperature, ff ff_cold's. The committed core on the same bench gives 4.4955, 4.3717 and 4.2290 GHz (-266.5 MHz, -369 ppm/K on flat 100 uA, run base; the -340 ppm/K note above is of the schematic before the fixed MIMs went), the PMOS pairs from 198.9 to 267.1 fF. Tried: (1) IBIAS alone falling 125/100/75 uA on that core: -80.0 MHz (i125_75), so a tail current that falls with temperature works. (2) PMOS pairs 80 um, NMOS 30 um: -149.1 MHz on flat 100 uA (a), -68.1 with 120/100/80 uA (a_i120_80), -173.9 on flat 85 uA (a_i85): a lower current alone is worse. (3) The law built in the mirror: XBD's source through XRBD (res_high_po w=1 l=3, about 1 kohm), which lifts XBM's gate 0.1 V above the diode's Vgs, a lift that counts for less as the overdrive grows with temperature: the tail reference (an operating point of the qvco in power-down with its tank nodes at VDD, scratch deck) falls 567, 483, 408 uA at -40, 27, 125 C at tt on the bias block's own ivco (105.2, 100.8, 95.6 uA, which falls 9% by itself), against 496, 482, 465 uA before; l=4.5 gave no more at ss (-94.1 against -95.8 MHz, v2_ss). With PMOS 80 and NMOS 30: -87.8 ppm/K at tt, -134 at ss, -45 at ff (core2_*); at ss the tails are in triode at -40 C (0.20 V across them), which flattens the law. (4) NMOS 60 um, whose capacitance falls with temperature (93 to 81 fF) and offsets part of the PMOS rise, PMOS 72 um: -31.9, -98.2 and +35.6 ppm/K (f1_*), but the PMOS sources came 0.30 V forward of their wells at 125 C (the architecture's limit 0.3) with the larger swing. (5) XBM 24 um (tail reference 406 uA at 27 C, 17% less): -17.6, -76.9 and +27.5 ppm/K, wells at most 0.22 V forward at 125 C (v12_*). (6) Two crossed 22 fF MIMs a tank (XCF*) put back a third of the PMOS capacitance given up, band 16 at 4.527 GHz on the schematic against 4.372 (the extraction has 3.946): tuning (`signoff sim` of the schematic, sch3_tuning_*) 4.0741 to 5.2517 GHz, overlap 0.871 band at tt, 3.9623 to 5.2232 / 0.855 at ss_hot, 4.1351 to 5.1539 / 0.855 at ff_cold (the committed core's schematic at tt: 3.9401 to 5.0809, 0.877); quadrature (sch3_quad_*) worst of ten 2.155 deg at tt and 2.008 deg at ss_hot, but at ff_cold all ten samples 18 to 39 deg off at the window; sample 1 run on to 250 ns held I-to-Q at 119.0 deg. (7) The coupling resistors XKR* 91 to 150 ohm (l=16.9) for more lag: ff_cold samples 1 and 2 settled in 60.5 and 62.4 ns with 2.02 and 1.31 deg (sch4_quad_ff_cold, stopped after sample 3), sample 3 was 6.3 deg off at the window; at 200 and 250 ohm sample 3 settled with I-to-Q at 85.6 and 86.2 deg (single-sample decks of that run); PMOS 100 um without the fixed MIMs left it at 86.8 deg and took ss to -141 ppm/K (p100_ss); XBM 20 um left it at 85.5 deg and ss at -102 ppm/K (x20_ss). The last candidate (PMOS 72, NMOS 60, XRBD, XBM 24, XCF* 3.2 um, XKR* 150 ohm; bias block's ivco at each temperature) drifts -17.8 MHz (-23.7 ppm/K) at tt, -65.9 (-88.7) at ss and +13.1 (+17.3) at ff (cand_*), with its wells at most 0.13 V forward at 125 C and the qvco's supply current 5.33 mA at tt and 27 C against the committed core's 6.24 mA (-1.6 mW; head_tt is the committed core on the same bench: -229.3 MHz, -318 ppm/K at tt, -336 at ss, -275 at ff). On the same bench the candidate's Kvco at 0.85 V in band 16 is 328, 350 and 307 MHz/V at tt, ss and ff (0.80 and 0.90 V at 27 C; the committed core 326 at tt on the schematic), and at the bands that the calibration would pick for 3.90, 4.00 and 4.10 GHz (chosen from the schematic tuning runs scaled by the committed core's extracted-to-schematic ratio, 0.903) it drifts -21.3 and -22.0 ppm/K at tt (bands 24, 20; band 16 above), -83.1, -87.0 and -91.0 at ss (21, 17, 13) and +16.9, +17.9 at ff (26, 21); band 0 drifts -36.7, -122.5 and +16.3 ppm/K and band 31 -19.4, -77.5 and +17.0 (runs k_*, c_*), so at ss the least-loaded band is still past 100 ppm/K. Cause of the quadrature loss: with the PMOS pair less than half as wide and the NMOS pair three times wider, the PMOS carries a smaller part of the regeneration and its back gate couples the tanks less, so a sample's mismatch sits further from 90 deg; at ff_cold, the coldest and fastest, it is furthest. Fix: open; spice/qvco.sp is unchanged. The next attempt keeps the temperature law and the wide NMOS pair and measures the coupling m of the candidate (make modes) against the back-gate network's size (XKC*, XKR*) before it narrows the PMOS, or takes more of the law from the bias block (an ivco that falls about 0.2%/K would let the mirror stay a plain ratio).

**qvco: the drift mended in part, quadrature held (review Q6, second pass).** Symptom: the note above left the committed core at -318, -336 and -275 ppm/K (tt, ss, ff, band 16) and the one candidate that met 100 ppm/K at tt and ff off 90 deg at ff_cold. Runs of this pass are under build/q2/NAME (gen.py writes NAME/qvco.sp from the core of 3c754b4 with the sizes given): drift bench runs drift_CORNER (benches/qvco_drift.py --bias, transistors, schematic, band 16, VTUNE 0.85 V unless named), quadrature runs quad_CORNER (`signoff sim` of a copy of signoff/posqua.toml without the extraction, `quadrature --corner C --schematic`, ten samples, seeds 1 to 10, the bench's 85 ns limit and 8 ns window unchanged), single-sample screens one_ff_cold_K (the bench alone on the ff_cold header of seed K, as `signoff sim` writes it; build/q2/one.sh). All candidates keep the mirror's temperature law (XRBD, res_high_po w=1 l=3 in XBD's source) and the 91 ohm coupling resistors unless said. Candidates, PMOS/NMOS pair widths (um), XBM (um), crossed fixed MIMs a tank: t0 160/20, XBM 29: -176.3 ppm/K at tt, 6.25 mA; ff_cold sample 3 1.19 deg. t1 120/35, XBM 27: -112.3 at tt, band 16 at 4.530 GHz; sample 3 1.51 deg. t2 110/40, XBM 26: -95.9 at tt, -164.3 at ss; sample 3 1.81 deg. t3 120/35, XBM 27, 2 x 22 fF (w=3.2): -103.6 at tt, -167.0 at ss, -66.6 at ff, band 16 at 4.351 GHz, 5.92 mA at tt and 27 C; band 0 -136.1, -224.4 and -84.0; quadrature worst of ten 1.887 deg at tt (0.883 to 1.887, settled 16.2 to 18.9 ns), 1.952 at ss_hot (0.680 to 1.952, 12.4 to 14.8 ns), 2.143 at ff_cold (0.603 to 2.143, 23.0 to 27.8 ns); Kvco 292 MHz/V at tt; start (qvco_alone, `signoff sim` of a copy of signoff/qvco.toml on the schematic) 3.86, 5.38 and 2.79 ns; committed as adcffdf. t4 110/40, XBM 23: -167.2 at ss, 4.71 mA: less current does not help at ss. t5 110/40, XBM 26, XRBD l=4.5: -182.0 at ss with 5.89 mA: a longer XRBD raises XBM's current at 27 C. v1 120/35, XBM 22, XRBD l=5, and v2 XBM 19, l=7 (both with t3's MIMs): -98.0 and -107.9 at tt, v1 -175.3 at ss, at 6.50 and 6.92 mA: a stronger law costs current and does not reach ss. t6 100/45, XBM 25: -143.3 at ss, but ff_cold sample 6 2.9 deg off at the window; u2, the same with 130 ohm coupling resistors (l=14.5): samples 3 and 6 2.28 and 2.78 deg, sample 8 3.6 deg off; u3 100/38 with 130 ohm: 2.02, 2.23 and sample 8 3.0 deg off; so 100 um pairs fail ff_cold. t7 110/40, XBM 26, 2 x 25 fF (w=3.4): chosen, figures below. t9, t7 with 132 ohm coupling resistors (l=14.75, the 91 ohm scaled by the PMOS width for the same RC with the well): -94.4 at tt, -154.7 at ss, -57.4 at ff; ff_cold worst of ten 2.628 deg (sample 3): more lag made both worse. t10, t7 with 5.0 pF coupling MIMs (XKC* w=l=50, was 42.5): -89.3 at tt, -148.5 at ss, band 16 at 4.370 GHz; ff_cold worst of ten 2.450 deg (0.620 to 2.450, settled 22.8 to 27.9 ns): 0.07 deg back for 1.3 ppm/K more and 40% more coupling MIM area, not run at tt and ss_hot. Coupling (qvco_modes.py at ff_cold, schematic, wrong-mode start only): the core of 3c754b4 m 0.0475, lag 24.3 deg, well swing ratio 0.783, detuning sensitivity 19.3 deg per % (lag margin 2.17); t3 m 0.0887, lag 19.9 deg, ratio 0.835, 27.9 deg per % (lag margin 0.96 by this m, which the datasheet says takes in the quiet tank's load change); t7 m 0.0929, lag 18.8 deg, ratio 0.849, 34.5 deg per % (lag margin 0.87); all three left the wrong mode in 16.6, 22.3 and 23.7 ns. Cause: the PMOS pairs' capacitance rises with heat as their threshold falls; the tail law shrinks the swing as it does, and every um of PMOS given up takes back drift, but the back gates then carry less of the regeneration: the detuning sensitivity rises by about half from 160 to 120 um, and at 100 um the ff_cold samples leave 90 deg by more than 3 deg. At ss the tails sit near triode at -40 C and the law is weaker (t3: 5.88 to 4.61 mA against 6.90 to 5.02 at tt), and the NMOS pairs' fall with heat is smaller, so ss keeps about 60 ppm/K more than tt. Fix: t7 in spice/qvco.sp (PMOS pairs 110 um nf 11, NMOS pairs 40 um nf 8, XBM 26 um nf 9, XRBD added, XCFIA/XCFIB/XCFQA/XCFQB 3.4 x 3.4 um added): drift at band 16 -63.4 MHz (-88.0 ppm/K) at tt, -105.7 (-147.0) at ss, -37.1 (-51.4) at ff; at band 0 -93.0 (-115.7), -160.9 (-197.4) and -51.6 (-65.1), where the core of 3c754b4 gives -338.4 (-419.2), -395.5 (-469.0) and -265.3 (-342.3) (runs build/q2/head/drift_*band0); quadrature worst of ten 1.905 deg at tt (0.956 to 1.905, settled 17.0 to 19.8 ns), 2.002 at ss_hot (0.513 to 2.002, 12.9 to 15.2 ns), 2.520 at ff_cold (0.657 to 2.520, 23.5 to 28.8 ns); Kvco at 0.85 V 292.7 MHz/V at tt (0.80 and 0.90 V at 27 C; the core of 3c754b4 325.5, runs bk_tt_080/090); the qvco's current 5.72 mA at tt and 27 C (6.24 before, -0.9 mW), but 6.68 mA at -40 C (6.46 before) and 7.42 at ff and -40 C (7.35); the pairs' sources at most 0.13 V (tt), 0.15 (ss) and 0.13 V (ff) forward of their wells at 125 C; tuning bench on the schematic (build/q2/t7/tuning_*) 3.9481 to 5.0347 GHz with 0.874 band of least overlap at tt, 3.8421 to 5.0015 / 0.855 at ss_hot, 4.0043 to 4.9547 / 0.860 at ff_cold (the core of 3c754b4's schematic 3.9641 to 5.0287 / 0.860 at tt, 3.8407 to 4.9351 / 0.851 at ss_hot, build/sch_tuning_*; tune_low is missed on the schematic at tt and ff_cold by both, as before the drawing's wiring); start 3.85, 5.14 and 2.79 ns at tt, ss_hot and ff_cold (qvco_alone on the schematic; the core of 3c754b4 4.71, 7.84 and 3.23 ns on the same runs, build/q2/head/start_*). Open: the lag margin sin(phi)/(4m) of the modes bench reads 0.87 at ff_cold (architecture R10 asks 1; 2.17 before), with an m that, as datasheet section 5.1 says, also takes in the quiet tank's load change, while every wrong-mode start of the thirty quadrature samples left it within 28.8 ns; ss at -147 ppm/K and band 0 at ss at -197 are still past 100; the ff_cold quadrature margin to 3 deg is 0.48 deg against 0.66 on the last release's schematic; the drawing, the extraction and every bench that uses the qvco's curves (tuning, model, loop, cross-temperature) wait for a run on this core; a law that holds at ss (tails out of triode at -40 C, or the law taken from the bias block) is the next attempt.

**The folded coupling resistors put three of ten quadrature samples in the wrong mode.** Symptom: with the back-gate path folded into the coupling resistors (XKRIP and XKRQP 21.7 Ω drawn, XKRIN and XKRQN 21.4 Ω, so that resistor and computed path give the schematic's 91 Ω; dfb3fe8), the quadrature bench at tt on the extraction (`signoff sim quadrature --corner tt -j 1`, build/quad_m_tt) gave samples 1, 3 and 10 at 180° (started in the wrong mode and stayed there) and the other seven 0.352 to 2.27°; the tuning bench's top band at tt fell from 4.2592 to 4.1627 GHz. Cause: the extraction is capacitance only and the schematic has no element for the 69 Ω of wiring, contacts and n-well, so the benches simulated 21.7 Ω where the silicon has 91: the lag that selects Q lagging I was a quarter of its design value. Fix (for now): the resistors back at 9.85 µm, 91 Ω drawn; the same drawing then gave 0.453 to 2.587° at tt (build/quad_u_tt). The fold needs the path in the simulated netlist first (an RC extraction of the wells and the back-gate wiring, or a schematic element for it that LVS does not count); until then the silicon's coupling path is about 160 Ω, not 91.

## 10. The mended core's calibration levels and its drawing (review Q6 and Q8)

**V_CAL's temperature slope: the corners and the cross-temperature rows pull apart (third attempt at the cross-temperature rows).** Symptom: on the mended core (46349e0) and its compact drawing (the merge of the layout branch, c532e87), the bias block's levels given a temperature slope (the ladder's centre R_k (2 I_p − I0) above the replica, d0b2a2d's circuit) either met the three cross-temperature rows or the corner rows, never both. Runs (`signoff sim signoff/posqua.toml model|xtemp|loop --corner C -j 1`, extracted qvco, each in its own worktree of that tree with only spice/bias.sp changed; the levels from `make bias`):
- Replica resized to the mended core's pairs (5.5/0.35 and 2/0.15, 1/20 of each) with R_k 25 units (1.19 mV/K at tt; V_CAL_M 0.756 V at tt, 0.9015 at ss_hot, 0.649 at ff_cold, run r1): the model bench at ff_cold stopped (band 7 has 3.9834 to 4.0304 GHz between V_CAL_A and V_CAL_B, 155 MHz/V, against a target of 3.9828 GHz) and the loop bench at ff_cold locked at 0.634 V with Kvco 155.6 MHz/V, code 28, and agreed with the RNM within 24.0% against 20; tt and ss_hot met their rows (3.32 and 3.33 MHz least).
- The earlier replica (8/0.35 and 1/0.15) with R_k 25 units (1.36 mV/K at tt; V_CAL_M 0.751, 0.839 and 0.976 V at −40, 27 and 125 °C at tt, 0.978 at ss_hot, 0.7285 at ff_cold; run r2, 9dc31b0): the cross-temperature rows were met (at −40 °C trimmed at 125 °C 3.090 to 3.831 MHz and 63.9°, at 125 °C trimmed at −40 °C 3.381 to 4.549 MHz and 62.4°), but the model bench at ss_hot gave 2.604 MHz least (band 8 locked at 1.042 to 1.099 V for 4.016 to 4.026 GHz, Kvco down to 175 MHz/V, g_pd 0.82, where band 7 starts at 4.0316 GHz: the step from band 8 to band 7 is the bank's largest); ff_cold 3.078 MHz; tt 3.526 MHz; the loop bench at ff_cold locked with agreement 17.0% and a settling error of +4.41 ps at its end, at tt 13.3% and +0.02 ps.
- R_k 14 units and the PTAT mirror 15.4 µm for an offset of about −0.02 V (0.80 mV/K at tt; V_CAL_M 0.920 V at ss_hot, 0.745 at ff_cold; run rA): the model bench met every row (3.636 to 4.100 MHz at tt, 3.221 at ss_hot, 3.235 at ff_cold), but at −40 °C trimmed at 125 °C the least bandwidth was 1.971 MHz (3.407 MHz at 125 °C trimmed at −40 °C).
- Flat, the levels of the release before (run rB): the model bench gives 3.634 MHz least at ss_hot and 3.542 at ff_cold.
Cause: at ss_hot the varactor's steep part lies lower than at tt, while the slope that keeps the tt lock points about the middle over −40 to 125 °C must raise V_CAL_M at 125 °C; the tt rows ask k near −D/Kvco (about 1.3 mV/K with the mended core's −88 ppm/K), the ss_hot corner at most about 0.8. Fix, this release: the levels flat (ab66fa5), since the corner rows are binding and were met; the cross-temperature rows stay pending with this third attempt. Next: a slope that follows the process (the varactor's steep part, not the tank's common mode), or a core whose drift at ss (−147 ppm/K) is as small as at tt, so that a smaller k serves.

**The silicon's coupling path, simulated: wrong-mode samples.** Symptom: with the coupling resistors set to their drawn 91 Ω plus the computed back-gate path (69.3 and 70.0 Ω of wiring, contacts and n-well, layout/wiring.py), 160 Ω in all (XKR* l = 18.4 µm in a scratch copy of the schematic and of the merged extraction of c532e87, not committed), the quadrature bench (`signoff sim quadrature --corner C -j 1`) put sample 8 at tt and samples 5 and 8 at ff_cold 180° off (started in the wrong mode and stayed there); the other samples gave 0.52 to 2.73° at tt and 0.34 to 1.49° at ff_cold, and the three ss_hot samples run 0.77 to 1.30° (the run stopped there for the CI run). Cause: the lag that selects Q lagging I grows with the resistance, and past some value the wrong mode holds too; the benches see only the drawn 91 Ω, so the drawn cell's mode selection is not what the sign-off quadrature row judges. Fix: none in this release (review Q8 open, signoff/pending review_q6_q9): the path belongs in the simulated netlist (an RC extraction of the wells and the back-gate wiring, or an element that LVS does not count), and the drawn resistor then set so that the total is the value the quadrature bench is run at.

**The jitter estimate's divider part tripled in one run (not explained).** Symptom: the model bench at tt of 9dc31b0 (V_CAL with a slope of 1.36 mV/K, `signoff sim`, run r2) printed rj 0.946 ps, its divider part 0.932 ps, where the run of the same core and drawing with the replica resized (c532e87 with bias changes, run r1) printed 0.356 ps with the divider part at 0.324, and the .ci/run of ab66fa5 (V_CAL flat) 0.353 ps. Cause: not read; the divider's part comes from div16's edge deck, which the calibration levels do not reach directly, so the lock point or the bands judged at V_CAL_M are the likely path. Fix: none; the figure met its rows in every run (at most 1.5 ps, stretch 1.2), and the run that printed it is not the release's.

**The cross-temperature rows in the sign-off run, V_CAL flat.** Result of this section's third attempt, in the .ci/run of ab66fa5 (xtemp bench at tt, extracted qvco): at −40 °C trimmed at 125 °C 1.104 to 2.251 MHz and 55.7° (1 of 48 targets at the pump's 0.40 V, where Kvco is 90.7 MHz/V and k_pd 0.62); at 125 °C trimmed at −40 °C 1.858 to 3.862 MHz and 63.8° (2 of 39 at 1.30 V). The greatest-crossover and margin rows are met and left signoff/pending; the least-crossover row stays there with its three attempts. From a calibration at 27 °C (`make xtemp-from-27` on ab66fa5) every lock point stays inside 0.40 to 1.30 V over the whole range: 98 K warming (2.78 to 4.04 MHz at 125 °C) and 67 K cooling (3.24 to 3.68 MHz at −40 °C), against 55 K and 45 K on the release before.

## 11. The band check against one count of quantisation

**A band one count from the search's threshold failed the calibration.** Symptom: with the band nearest 4.000 GHz at V_CAL_M scaled to 4096.5 counts of the 256-REF-cycle window, posqua_ctrl ended in CAL_FAIL, cause 1 (no bracketing band), in 1 of 8 oscillator start phases at tt's parameter set and 4 of 8 at ss_hot's, none at ff_cold's (the logic bench's half_count cases, Verilator; at ss_hot the search read band 8 as 4096, cleared its bit and ended on band 7, and the check read bands 6, 7 and 8 as 4166, 4155 and 4097). Cause: a count carries one count of quantisation that depends on the oscillator's phase against the gate, so a band between 4096 and 4097 counts reads either value in any window; the search takes 4096 as below the target and the check took 4097 as above it, so all three counts of the check lay above and seen_below stayed low. Fix: in the check a count of the target or one above it (4096 or 4097) counts on both sides, so the band the search read above or below is seen on that side again; a band count further away still counts on its own side alone, and no bracketing band (the no_bracket case, VCO 15% high) still fails. After the fix the half_count cases calibrate into the nearest band and lock in 8 of 8 starts at each set, and the other 24 cases, the reset test included, pass as before (`python3 tb/logic.py`).

## 12. The pump's net charge over supply and temperature

**Relock never reached 5 ps at ss, 1.71 V, −40 °C and at ff, 1.89 V, 125 °C.** Symptom: the model bench at those two crossings (`signoff sim signoff/posqua.toml model --corner ss_hot --at temp=-40`, and `--corner ff_cold --at temp=125 --at vdd=1.89`, extracted qvco, bd9e125) measured the pump's net charge at zero phase error at the start band's lock point and trimmed code as −16.3 fC (0.929 V, code 19) and +21.0 fC (0.826 V, code 23): the RNM's relock at ss never came within 5 ps (no relock within 20.4 µs of the first wake), and at ff the RNM found no lock from power-up within 400 µs. The three corners had −2.3, −2.5 and +0.8 fC. Cause, from scratch detector decks (pump.detector_deck at zero error, ten REF cycles, bias block outputs as sources, the crossing's supply and temperature in the corner's model set, not kept): the net charge followed supply and temperature, not process. At the lock points of the three corners it was −15.1, −4.0, +2.1 and +16.9 fC at tt with 1.71 V −40 °C, 1.89 V −40 °C, 1.71 V 125 °C and 1.89 V 125 °C, −15.8 and +18.1 fC at ss and −13.0 and +20.0 fC at ff at the two ends. ss_hot (1.71 V, 125 °C) and ff_cold (1.89 V, −40 °C) lie on the diagonal where the two slopes cancel, so the N main on-edge that had centred the three corners (XPdm3 14.5 µm, section 3) did not centre the rest. 0 V probes on the main and dump cascodes put all of it in the main switches' charge: at ss, 1.71 V, −40 °C the P main switches passed 355.7 fC a cycle and the N ones 371.5 fC, 280.8 and 292.4 ps of their arrays' currents, at ff, 1.89 V, 125 °C 197.4 and 187.7 ps. The drivers turned each switch on three times faster than off, so both switches of a steering pair conducted together for 50 to 82 ps at each edge (tt, mid-swing), and in that time the array's current divides between them by their thresholds and node voltages, which supply and temperature move. Each driver changed alone, at the four supply and temperature crossings at tt: a stronger N main driver widened the spread from 32.0 fC (XPdm3 18 µm: 40.4, XNdm3 6 µm: 46.3), a stronger N dump driver narrowed it (XPdd3 12: 23.8, XNdd3 6: 25.8), and the P drivers moved the level with the spread within 30.8 to 33.8 fC. Fix, in three steps, each judged by the scratch decks at the twelve crossings of 1.71 and 1.89 V, −40 and 125 °C and tt, ss and ff, with the lock points and codes of the model bench (21 points): (1) XPdm3 7.5, XNdm3 2, XNdd3 6 and XPum4 12 µm held tt within −3.2 to +2.4 fC but left ss at +7.2 to +9.0 fC at 1.71 V, −40 °C and ff at −7.7 fC at 1.71 V, 125 °C (up to 6.7 ps at ss). (2) From one-at-a-time changes of the eight drivers about that set, XPdm3 7, XNdm3 2.5, XNum4 7, XPum4 16, XPud4 16, XPdd3 6, XNdd3 8 µm: −4.9 to +4.5 fC over the 21 points, with the pairs overlapping 22 to 33 ps at tt. (3) XPum4 and XPud4 drawn as two fingers moved it about −1.5 fC (−6.2 fC at ss_hot's lock point, 5.2 ps), and XNum4 7.25 µm centres it. Result: `make pump-crossings` (benches/pump_crossings.py, pump.lock_figures at each crossing, OUT 0.78 V with code 24 and 0.95 V with code 18, FB's edge from the div16 bench at the crossing; schematic) gives −6.27 to +6.75 fC and a settled phase error, −q_offset/(k_pd·Icp), of −4.19 to +3.29 ps, the worst at tt, 1.89 V, 125 °C at 0.95 V with code 18. The model bench (`signoff sim`, extracted qvco, each in its own clone of this tree; the .ci/run of 1d94c70 gave the same figures) then gives relock 0.944 µs at ss, 1.71 V, −40 °C (q_offset +2.98 fC at 0.929 V, code 19) and 0.888 µs at ff, 1.89 V, 125 °C (+3.94 fC at 0.826 V, code 23), and at tt, ss_hot and ff_cold −3.47, −4.15 and −3.95 fC (about +2.1, +3.4 and +1.8 ps) with relock 0.992, 1.216 and 0.816 µs (0.960, 1.048 and 0.800 µs before, with about +1.5, +2.1 and −0.4 ps settled); at ss, 1.89 V, 125 °C, where the make target's 0.95 V point gives −3.78 ps, the model bench locks at 0.856 V with code 19 and +0.65 fC, and relocks in 0.976 µs. The loop bench's settling runs end at +0.76, +1.54 and +4.01 ps at tt, ss_hot and ff_cold (+0.02, +0.35 and +1.04 before), inside the 5 ps that the lock row asks of their last ten errors, and the spur bench at ss_hot, whose REF and FB are 50 ps ramps through 50 Ω, moves FB by 5.16 ps for zero net charge (−5.57 fC at 0.850 V, code 18) and gives −72.6 dBc. Not met: the plan's 2 fC at every corner (signoff/pending, pump_charge_crossings).
