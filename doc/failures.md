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
