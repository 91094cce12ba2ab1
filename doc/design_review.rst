Posqua design review
====================

The plan was reviewed three times before and between the design steps: once before any circuit
existed (O, L and B findings), once after the first loop landed on transistors (R1 to R7), and
once on the revised plan (R8 to R12). A fourth reading of the plan and the specification worked
four cases through by hand (second review, cases 1 to 4), a held-out settling check ran the
whole transistor loop from a larger step (H1), and a review of the corners read the netlists,
benches, logic and a clean-clone CI run of the corners' release (C1 to C10), and one CPU trial of the loop bench added C11. The drawn QVCO was reviewed as it was drawn (D1 to D7), and its release by reading and a clean-clone CI run (Q1 to Q13); findings filed after the mended core's release are S1 to S3. Each table below gives the failing case
in brief, its severity, the fix taken or the reason for none, the test or run that covers it and
its status. A finding that is still open stands in signoff/pending until it is closed.

Severity is *high* where a row of the specification fails, *medium* where a budget or a figure's
meaning is lost, and *low* where only margin is lost.

1. First review of the plan
---------------------------

The first review read the plan and the kit's model files and recomputed the loop gain with the
whole third-order filter.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - O1
     - Phase margin booked twice; about 46 to 50 deg net at tt
     - high
     - Net margin budgeted; zero near f_c/6, shunt pole far out, third pole at 15 f_c or more
     - model bench, pm_min_deg over every band judged and corner
     - answered: least margin 58.1 deg (model bench)
   * - O2
     - C_VTUNE of 0.4 to 2.5 pF pulls the R3 pole to 8 to 12 MHz
     - high
     - Icp about 1 mA, R1 2.4 kohm, C1 109 pF; C_VTUNE counted with C3 behind the feed resistance
     - model bench measures C_VTUNE per band judged and corner
     - answered: C_VTUNE 1.5 to 1.9 pF measured per band
   * - O3
     - Calibration lands in the wrong band and trims the wrong slope
     - high
     - Counts at 2 GHz resolution, windows of 256 cycles or more, band nearest 4.000 GHz, trim
       around V_CAL_M
     - logic bench, target swept across a band step with random FB phase
     - answered: logic bench, band sweep case
   * - O4
     - Back-gate coupling too weak for 3 deg; div2 loads one tank only
     - high
     - nfet-gate varactors, coupling m measured, identical div2 twin on the Q tank
     - quadrature bench (every load of the top level, ten samples a corner)
     - answered: quadrature bench
   * - O5
     - Wake trips loss of lock; nothing measures a phase window
     - medium
     - LOCKWIN from the pfd; LOCKED cleared in standby; loss of lock masked on wake
     - pfd bench (LOCKWIN at 2 ns, not at 0.2 ns); logic bench, wake with loss of lock enabled
     - answered: pfd bench and logic bench
   * - L1
     - V_CAL levels move with the bias spread and leave the pump's range
     - medium
     - V_CAL_M from a tank common-mode replica, V_CAL_A and V_CAL_B symmetric about it, followers
     - bias bench levels per corner; model bench codes per band and corner
     - answered: bias bench at every corner and crossing
   * - L2
     - FB cannot be counted in the 62.5 MHz domain
     - high
     - FB-domain counter, Gray-coded crossing, asynchronous reset assertion, FB clock in the SDC
     - logic bench (3.96 and 4.04 GHz, 1000 locked windows with the edge swept); reset test
     - answered: logic bench and reset test
   * - L3
     - The phase error at wake is nanoseconds
     - high
     - RSTB retimed into div16's clock, known first-edge latency, pump enabled on a REF falling
       edge, the pump's clipping in the model
     - div16 bench latency; model bench relock at every corner
     - answered: relock 0.91 to 1.41 us (model bench)
   * - L4
     - The QVCO can start in the wrong quadrature mode
     - high
     - Designed coupling lag from a series res_high_po; wells kept below 0.3 V forward bias
     - quadrature bench, every sample started in the wrong mode; qvco bench junction bias
     - answered: every quadrature sample leaves the wrong mode
   * - L5
     - Calibration failure and loss of lock loop forever
     - medium
     - Sticky CAL_FAIL, one retry, code clamp, code-0 writes refused, standby aborts calibration
     - logic bench cases
     - answered: logic bench cases
   * - B1
     - Margin misses 55 deg; the pump current it needs is outside the DAC
     - high
     - As O2, I_u 60 uA, the pump budgeted at 3.6 mW
     - model bench
     - answered with O1; upper bandwidth met
   * - B2
     - Code range and count resolution cannot hold 3 to 5 MHz
     - high
     - K_TARGET placed so the codes stay within about 9 to 29; counts at 2 GHz resolution
     - model bench codes per band and corner; logic bench at codes 1 and 31
     - codes 17 to 24; upper bandwidth met
   * - B3
     - The secant between V_CAL_A and V_CAL_B is not the slope at lock
     - high
     - Trim centred on V_CAL_M; loop.py uses the slope at the lock VTUNE and prints the ratio
     - model bench at the three corners
     - open: the bandwidth rows are met at every corner (3.80 to 4.87 MHz, sign-off run), but
       the slope at lock departs from the secant by 0.97 to 1.26 against the budget's 3.5%
       (finding F7)
   * - B4
     - Quadrature fails under the kit's varactor mismatch
     - high
     - nfet-gate varactors, the div2 twin
     - quadrature bench; detuning run (make modes)
     - answered: quadrature bench
   * - B5
     - The transistor loop cannot settle within the CI time
     - medium
     - Start in lock with a 50 ps REF lead; project the run time from one REF cycle
     - loop bench prints its projection and the form that ran
     - answered: loop bench projection

2. Review of the first loop on transistors
------------------------------------------

The second review read the netlists, the benches and the sign-off run's waveforms, and reran the
block benches at tt and at the process crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Quadrature error of sigma about 6 deg under mismatch at tt
     - high
     - Stronger back-gate coupling, one matched bias for both tails, varactor bias where AM to
       PM is least, larger buffers, matched devices written with their total W and nf
     - quadrature bench, ten samples a corner; detuning run
     - row met; 1.5 deg target missed (2.36 deg worst)
   * - R2
     - The pump's net charge at zero phase error breaks lock at ss_hot and ff_cold
     - high
     - An amplifier holds the dump node at OUT; a replica loop equalises UP and DN at OUT; the N
       chains delay-matched to the P chains (F3)
     - pfd bench (OUT held) at every corner and crossing; pump bench (on the filter); loop bench
       lock at every corner
     - lock met at every corner (sign-off run); the 2 fC aim missed: +3.6 to +13.6 fC with OUT
       held, -2.5 to -6.7 fC on the filter (pump_charge_crossings in signoff/pending)
   * - R3
     - The model is not fitted
     - high
     - One parameter set a corner, measured by the model bench and read by loop.py and the RNM
     - model_agreement at every corner
     - met: 8.1, 12.7 and 9.6% against the ten transistor cycles of the loop bench's two-run form
       (sign-off run)
   * - R4
     - Standby costs 4.4 mW and nothing measures the held filter
     - medium
     - A PD input on the pump that opens its arrays with OUT high-impedance
     - standby_mw (loop bench); droop over 100 us at 125 C (pump bench figures)
     - answered; hot-corner leakage open (signoff/pending)
   * - R5
     - VTUNE steps by about 50 mV at each pump pulse
     - medium
     - C2, R3 and C3 sized by the spur bench as well as the margin
     - spur bench at ss_hot
     - answered: spur bench, -59.2 dBc at ss_hot (sign-off run)
   * - R6
     - "Every band" had no definition
     - medium
     - The bands judged are those the calibration picks for targets across 3.90 to 4.10 GHz, at
       the VTUNE where each locks
     - model bench band table at every corner
     - answered: bands judged 9 to 19 over the corners
   * - R7
     - CI's CPU past its budget
     - medium
     - A budget in core-minutes a bench, printed by .ci/run
     - .ci/run's last lines
     - printed; 229.8 core-minutes in the .ci/run of f4c13ed, within 240

3. Review of the revised plan
-----------------------------

The third review read the revised plan, the specification and the netlists, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R8
     - The bank's MIM mismatch was never in the quadrature budget; m= shares one draw
     - high
     - Each bank bit and fixed capacitor one MIM of its total area
     - quadrature bench; detuning run
     - answered: no m= on matched devices
   * - R9
     - The margin omits the varactor feed resistors' pole
     - high
     - The feed resistance and its pole in loop.py and the RNM; resistors lowered to put the pole
       at 15 f_c or more
     - model bench pm_min_deg with the pole
     - answered: feed pole 161 to 314 MHz
   * - R10
     - Stronger coupling can make the wrong mode stable
     - high
     - Coupling lag with sin(phi) of 4m or more at the corner with the least R*C
     - quadrature bench prints each sample's time to 90 +- 3 deg and fails above 100 ns
     - answered: sin(phi)/4m of 2.4 to 5
   * - R11
     - The pump's bias cannot settle in the relock time if standby turns it off
     - high
     - The pump's bias and amplifier nodes kept on their capacitors; arrays opened at their
       sources; wake time measured and fed to the model
     - pump wake figure at every corner; model bench relock
     - answered: wake 152 to 208 ns, relock met
   * - R12
     - The CI budget did not hold what the benches must simulate
     - medium
     - The loop bench measures only what its comparison presets; tuning steps every code in one
       transient
     - .ci/run core-minutes per configuration
     - answered: 229.8 core-minutes in the .ci/run of f4c13ed (KLU, the model bench's tuning
       counted where it is read, the faults judged at one corner each; doc/failures.md)

4. Second review of the plan
----------------------------

Four cases were worked through the plan and the specification by reading; nothing was simulated
in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - A trim done once lets f_c drift from 4 MHz to 6.8 or 2.3 MHz as the junction warms or
       cools
     - high
     - A complementary-temperature branch in the bias keeps I_u x R of res_high_po flat
     - bias bench (I_u x R at -40, 27, 125 C); model bench bandwidth and margin at each
       temperature extreme with the code trimmed at the other
     - open: I_u x R holds, but the tank drifts about nine bands over the range, so no trimmed
       band keeps its lock point inside 0.40 to 1.30 V at the other extreme; judged at the
       range's end, f_c 1.72 to 3.06 MHz, margin 62.8 deg (bandwidth_cross_temperature_low in
       signoff/pending; finding F6)
   * - 2
     - The loss-of-lock mask ends before the first count window after wake
     - medium
     - The count window restarts once FB runs and the pump is enabled; windows overlapping
       standby or start-up are dropped
     - logic bench, wake run past two windows with no loss of lock
     - answered: logic bench
   * - 3
     - LOCKWIN is a pulse that the 62.5 MHz logic can miss
     - high
     - LOCKWIN caught in a set-dominant latch until synchronised and cleared
     - logic bench, slow slips of both signs with a real clock delay
     - answered: logic bench
   * - 4
     - Div16's state adds no resolution to a count gated in the FB domain
     - high
     - The gate retimed into div16's 2 GHz clock, S3..S0 captured at both gate edges
     - logic bench, the trim over several start phases
     - closed: cap16 wired into posqua_top, posqua_ctrl and the RNM (C1); logic bench gate_walk
       worst 0 counts, trim_phases

5. Findings of the loop bench in this release
---------------------------------------------

Found by running the loop bench at tt, ss_hot and ff_cold (transistors, schematic), and by probing
the settling run at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F1
     - The qvco's tail reference settled with about 180 ns under 84 pF of tail gates, so the
       oscillator drifted 20 MHz after a start
     - high
     - Reference at 500 uA, tails six times it, well feeds at 5 kohm
     - loop bench pre-run, while the bench had one: within about 1 MHz 100 ns after the start
     - answered
   * - F2
     - The whole loop on transistors takes about 40 CPU minutes a corner
     - medium
     - The specification's two-run form: ten transistor cycles started in lock, and a settling
       run with the oscillator and dividers behavioural
     - loop bench at three corners
     - answered
   * - F3
     - The pump's charge into the filter departed from Icp x error by up to 25 fC a cycle; the
       settling run held some 20 ps off
     - high
     - Found with OUT held against OUT on the filter: the N switches ran 22 ps ahead of the P
       switches, bouncing OUT while array drains were switched; an always-on transmission gate
       in front of each N chain matches them. The settling run lasts 150 cycles; the model's net
       charge is taken on the filter
     - loop bench settling run at three corners; rows lock_typical and lock
     - answered: locked at all three in the sign-off run
   * - F4
     - With the filter on OUT the pump delivers about 0.65 to 0.78 of Icp x error: the array
       drains are carried back to the dump node with OUT's bump on them, so the transistor loop
       follows a step more slowly than the RNM
     - high
     - Not made yet: cascoded arrays (small switched nodes), or the pump's charge on the filter
       measured for the model
     - loop bench transistor run against the RNM; row model_agreement
     - open: model_agreement is met with it (8.1, 12.7 and 9.6%, sign-off run); listed under
       pump_charge_crossings in signoff/pending
   * - F5
     - The replica node x sits 42 mV below OUT: the replica amplifier is a transconductance into
       the 80 ohm diode at vbp, so its output current offset is input offset
     - medium
     - Not made yet: the replica loop driving vbp through a gain stage of its own
     - probe of the settling run at tt; pfd bench at the crossings
     - open (pump_charge_crossings in signoff/pending)
   * - F6
     - The tank drifts about nine bands (some 1.2 MHz/K) from -40 to 125 C, more than the pump's
       0.40 to 1.30 V can follow at about 290 MHz/V: a loop calibrated at one extreme loses lock
       before it reaches the other, and near the range's ends Kvco falls to 104 to 212 MHz/V,
       so f_c falls to 1.72 to 3.06 MHz before the loss of lock recalibrates
     - high
     - Not made yet: a VTUNE window that re-runs the band search and trim before the range's
       end, or a lock point placed by temperature; the loss of lock with one retry recalibrates
       meanwhile. Worked by hand from the measured figures: with I_u x R flat, f_c follows Kvco,
       so with the nominal f_c of 3.8 to 4.9 MHz it stays at 3 MHz or more only where Kvco is
       at least about 0.79 of its value at the trim; the tank moves about 200 MHz over the
       range, which at about 290 MHz/V is some 0.7 V of the 0.9 V range, and Kvco falls to
       104 to 212 MHz/V at its ends. A trim done once therefore needs a smaller drift of the
       tank or a Kvco flat over more of the range, with the lock point placed by temperature
       (the width of the region with Kvco above 0.79 of its peak was not measured)
     - model bench cross-temperature part at tt (targets at the range's end, printed)
     - open (bandwidth_cross_temperature_low in signoff/pending)
   * - F7
     - The slope at lock is 0.97 to 1.26 times the secant the trim measures (model bench, sign-off
       run), against the budget's 3.5%. Two causes were seen at tt: the counts early in a tuning
       transient read low (the finer grid's first level 0.7 to 4.6 MHz low after the 40 ns
       start, against a rerun started 400 ns in), which bends the spline; and the curve itself
       steepens from about 230 MHz/V at 0.65 to 0.72 V to 285 to 316 at 0.85 to 1.0 V (dense
       sweep of bands 12 and 15). On the sign-off run's parameter sets the logic bench's cold
       start at ss_hot lands f_c 4.59 MHz (+15%), past the review's 4 MHz +-12% (O3)
     - medium
     - In part: the model bench counts the bands judged in a transient of their own, started
       150 ns before its first count, which brought the slope at lock to 0.98 to 1.20 times the
       secant over the three corners (sign-off run); a trim interval that matches the slope is
       not made. With the new sets the logic bench's coldstart_ss_hot passes and coldstart_tt
       ends its search one band off (signoff/pending, logic_cases_measured)
     - model bench (slope/secant column); logic bench on the parameter sets of make logic-cases
     - open (logic_cases_measured in signoff/pending)

6. The held-out settling check
------------------------------

The review's held-out check ran a phase step of the opposite sign and four times the loop bench's
size on the whole transistor loop at tt: the error overshot to +18.9 ps and decayed with about
290 ns, so that relock rests on a small first-edge error at wake.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - H1
     - The tail after a wake scales with the first edge's error; from 0.6 ns it reaches 5 ps only
       near 1.1 us. posqua_ctrl releases RSTB on a REF rising edge, and div16's restart latency
       is 16.4 to 17.2 cycles of 2 GHz (8.2 to 8.6 ns, model bench), so the first FB edge lands
       0.2 to 0.6 ns after the next REF edge plus up to one 2 GHz cycle of the oscillator's
       phase: the RNM's relock case gave first-edge errors of 0.70 to 1.14 ns over its eight
       restart phases at ss_hot (trial of the model bench at ss_hot on this release's cells),
       against the 0.3 ns aim
     - medium
     - Not made yet: a div16 preset state one count ahead, or a release time that takes the
       measured latency off, would centre the first edge within the 2 GHz cycle (about 0.25 ns
       either side); the relock row is met meanwhile
     - model bench: relock_us and relock_first_ps_max (the RNM's worst first-edge error at
       wake), every corner
     - open: relock met (relock row); first-edge error above the 0.3 ns aim

7. Review of the corners
------------------------

The review of the corners read the netlists of the qvco, cp and lpf, the benches, posqua_ctrl and
its bench, the sign-off configuration and the waveforms of a clean-clone CI run, and made
held-out runs on that run's own headers and netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - The logic bench's cold start at tt on the model bench's sets ends on band 14 (+12.3 MHz)
       where band 15 (-10.1 MHz) is nearest: a band window closed 1 ps inside a change of
       div16's taps and read 0000, a state that never existed
     - high
     - The count gate runs through cap16 in posqua_top, posqua_ctrl and the RNM: cap16 retimes
       it into div16's clock (GATE2) and holds the state that stood at the edge that moved it;
       posqua_ctrl copies its FB counts on GATE2's edges. The RNM's div16 moves its taps over
       the window that the model bench measures (t_tap_delay, t_taps from the div16 bench:
       397 and 106 ps at tt, 545 and 140 ps at ss_hot, 293 and 93 ps at ff_cold)
     - logic bench, gate_walk (the gate edge walked in 40 steps through the taps' window):
       worst 0 counts at every corner's set, against 8 counts with the former REF/2 sampling;
       coldstart_tt
     - closed: coldstart_tt ends on band 15
   * - C2
     - The pump delivers 0.59 to 0.81 of Icp times the phase error into the filter (pump
       bench's detector deck, filter free on OUT); loop.py and the RNM took 1.0, so every
       crossover was 10 to 30% high
     - high
     - The model bench measures the detector at the lock point and trimmed code of the band the
       cold start locks in: after ten cycles at zero error FB is held at +-10, +-20, +-50 and
       +-100 ps. loop.py and the noise budget take k_pd x Icp (k_pd over +-10 ps), the RNM the
       curve. The pump's unit current rose to 75 uA (IUNIT diode at 4/5 of a unit) and
       K_TARGET to 14100 to centre the crossover near 4 MHz
     - model bench, bandwidth_low, bandwidth_high and phase_margin at every corner;
       tests/test_pump.py, tests/test_loop_model.py (the pump fault, once judged by
       bandwidth_low_ss_hot, is now judged by the pump bench's pump_binary_weights)
     - answered: crossover 4.00 to 4.50, 3.76 to 4.43 and 3.67 to 4.05 MHz, least margin 61.4 deg (model bench, sign-off run of 80cba7a); the pump's lost charge
       itself (F4) is not mended
   * - C3
     - model_agreement judged the ten transistor cycles only (8.1, 12.7 and 9.6%); over the
       150-cycle settling run the RNM differed by 18 to 20% and settled to +4 ps where the
       transistors settled to -3.5 ps at tt
     - high
     - agree_pct is the worse of the two runs. The sign: the settling run's behavioural FB rose
       in 71 ps where the transistor FB rises in 45 to 65 ps over the corners, and the pfd's
       zero moves with FB's edge (about 9 fC from 45 to 71 ps); the model's q_offset came from
       40 ps ramps at code 16. The pump decks and the settling run now drive FB with the edge
       of the corner's transistor FB (the loop bench's transistor run; the div16 bench in the model
       bench) and measure at the lock point and trimmed code
     - loop bench, model_agreement, lock and lock_typical at every corner
     - answered: agree_pct 13.5, 12.3 and 12.8% at tt, ss_hot and ff_cold on the worse run; the settling run holds +1.52, +4.17 and +1.29 ps (loop bench, sign-off run of 80cba7a); see C11 for the start drift under the transistor run
   * - C4
     - The model bench at tt ran 49 CPU minutes in CI (its cross-temperature part about 28),
       so CI took 66 minutes of wall time for 194 core-minutes
     - high
     - The cross-temperature part is a bench of its own, xtemp, run at tt once for each
       temperature extreme (each run measures the trim at the other extreme itself); every
       bench prints cpu_minutes and .ci/run prints each bench-corner's CPU and the longest; the
       qvco start run is 60 ns long (was 200); one div16 run serves the model bench. Second
       attempt: the loaded-qvco, pump and settling decks take the bias block's outputs as
       ideal sources at the values its operating point gives at the corner (counts within
       1.8 kHz, cycle charges within 0.004 fC, settling errors within 0.18 ps); the pump fault
       is judged by the pump bench's binary-weights row instead of a model run at ss_hot
     - the CPU table that .ci/run prints
     - closed: 150.2 core-minutes, longest bench-corner 17.1 CPU minutes (model at tt), about 27 minutes of wall time on 8 cores (.ci/run of 80cba7a); 247.7 and 26.0 in the .ci/run of 02d9cb4
   * - C5
     - Cold start, 8 us in TRACK, oscillator 15% high, then START: CAL_FAIL with EN low, but
       lol_armed stays 1 and LOL and EVENTS are set although the loop never closed
     - medium
     - START clears lol_armed and the loss-of-lock mask timer
     - logic bench, restart_after_fail (two misses on the former RTL)
     - closed
   * - C6
     - An oscillator that never starts (CAL_FAIL, EN low, CAL high), then standby and wake:
       the wake raises EN, VTUNE runs to 1.75 V and loss of lock follows
     - medium
     - Standby stores EN and CAL as it found them and the wake restores them; the loss-of-lock
       mask is armed only when EN comes back high
     - logic bench, wake_from_fail (VTUNE 1.750 V on the former RTL, 0.726 V now)
     - closed
   * - C7
     - Three checks of the logic bench could not fail: standby_steps never left a locked loop,
       the registers case never set MANUAL_CODE, lol_retry's status was set by the first loss
     - low
     - The relock case checks from LOCKED that EN falls and LOCKED clears before PD rises; the
       registers case writes code 0 with MANUAL_CODE set and watches the pump code every
       cycle; lol_retry reads EVENTS before and after the second loss
     - logic bench, relock, registers, lol_retry
     - closed
   * - C8
     - qvco bench, band 16, VTUNE 0.85 V, ideal 100 uA, tt: 4.0631, 3.9581 and 3.8375 GHz at
       -40, 27 and 125 C, -340 ppm/K
     - medium
     - Split by element (drift bench, make drift): the PMOS pairs make 96% of the drift,
       through their threshold's temperature term (-8.1 MHz with it at zero, -221.6 MHz with
       the junction terms at zero); the pair's headroom falls from 0.650 to 0.583 V and its
       large-signal capacitance rises from 197 to 266 fF. The mending, in a later attempt,
       holds the pair's headroom over temperature or cuts its share of the tank by about 2.4
       times
     - make drift (tt); the cross-temperature rows
     - measured; open (bandwidth_cross_temperature_low in signoff/pending)
   * - C9
     - The cp bench's standby case held UP and DN high under PD (53 nA at ss_hot, 716 nA at
       ff_hot), a state standby never has
     - low
     - The case holds PD high and EN, UP and DN low: 0.02 nA at most over 0.40 to 1.30 V at
       ss_hot, 2.95 nA at 1.30 V at fs_hot. The 4.3 nA that VTUNE loses in standby at ss_hot
       is the varactors' junctions, which the pump bench's leak deck gives the model
     - make cp CORNER=ss_hot
     - closed: the pending row pump_standby_leak is removed
   * - C10
     - Supply pushing about -190 MHz/V against Kvco's 290 (qvco bench, ideal bias)
     - medium
     - Measured on the bias block (pushing bench, make pushing): -199.7 (tt), -302.0 (ss_hot)
       and -165.5 MHz/V (ff_cold); the spur row allows a supply tone of 6.6 mV at 125 MHz and
       0.53 mV at 10 MHz at ss_hot, and 93 nV/sqrt(Hz) of white supply noise adds as much
       jitter as the estimate at tt (datasheet, section 5.1); a regulated oscillator supply is
       later work
     - make pushing CORNER=tt, ss_hot, ff_cold (recorded, not in CI)
     - measured
   * - C11
     - A loop bench without its pre-run (.ci/run of 13f8d7b, a CPU trial): the transistor run
       started at the band curve's lock voltage with REF at 32 periods of the top level's
       oscillator (8.028 ns at ss_hot). At ss_hot, at 0.903 V, the transistors closed the
       50 ps step about a quarter faster than the RNM from the same voltage (-6.6 against
       +3.9 ps after ten cycles, agreement 21.1%), though the band's curve gives Kvco 310 to
       326 MHz/V from 0.81 to 1.03 V; with the pre-run (VTUNE at the top level's own lock
       voltage, 0.946 V, REF at 125 MHz) the agreement is 12.3%
     - medium
     - The pre-run stays, as the architecture presets VTUNE at the top level's lock value
       with REF at 125 MHz. Read from that trial's transistor waveforms (tank cycles counted
       each 8 ns, less Kvco times VTUNE's move): the top level's oscillator still rose by
       0.8 MHz from 112 to 208 ns, so FB gained up to 1.6 ps a REF cycle on a REF period set
       at 112 ns, about the gap to the RNM. The same start drift runs under the pre-run's
       arrangement (loop bench at ss_hot on this tree: 0.78 MHz from 112 to 208 ns, starting
       0.18 MHz below 4 GHz, which offsets about 3.6 ps of it over ten cycles), so its 12.3%
       holds partly by that offset; a longer settle before the release, or a drift the RNM
       is given, is not done yet
     - loop bench at ss_hot with the trial's arrangement (doc/failures.md, CI past its CPU
       budget)
     - open (signoff/pending, review_c11)


8. Review of the drawn QVCO
---------------------------

The qvco was drawn (layout/qvco.py), checked in both DRC decks and by LVS, and its extraction
(Magic's, with each device's fingers merged by layout/fingers.py) replaced the schematic in
every bench that lists the qvco. The findings below came from reading the extraction's
capacitances and from the tuning and quadrature benches on it at tt, one bench at one corner,
while the layout was changed; the sign-off figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D1
     - The extraction's 636 fingers took eight times the schematic's CPU (qvco_alone 7.4 to
       8.3 CPU minutes a corner against 0.6); every bench that lists the qvco would have
       broken CI's budget
     - medium
     - layout/fingers.py merges parallel fingers into the schematic's one device each
       (nf their count, junctions summed); all wiring capacitance kept; signoff's pex check
       matches the merged netlist against the schematic and Magic's capacitance
     - make layout; signoff run signoff/qvco.toml (pex); tests/test_layout.py
     - closed
   * - D2
     - The top band fell from 4.54 to 3.81 GHz at tt on the first extraction: about 0.37 pF
       more on each tank node in band 0 (tank wiring, the varactor gate's wiring, and the
       bank's a and b tracks side by side across each open switch)
     - high
     - Bank drawn as columns under their MIMs, tracks spaced, the fixed 34 fF MIMs removed,
       coil 2.2 nH at Q 11.0 (doc/failures.md, section 5)
     - tuning bench at every corner (tune_high, tune_low, band_overlap)
     - closed: 4.249, 4.252 and 4.199 GHz at tt, ss_hot and ff_cold (sign-off run of
       9143aa2)
   * - D3
     - Quadrature 9.6 to 9.9 degrees off at tt on the first drawn layout; after the tanks
       were made mirror images, 1.1 to 2.3 degrees nominal, set by 0.6 to 2 fF of
       difference between the I and Q drives' coupling nets
     - high
     - Coupling MIMs beside their own tank, their bottom-plate nets crossing the axis over
       one span between VSS shields in the order kip, kqp, kqn, kin; P and N devices as
       mirrored pairs; the tails' drain bars alternating (nominal 0.16 degrees at tt)
     - quadrature bench, ten mismatch samples at each corner
     - closed: worst of ten 2.35, 2.28 and 2.13 degrees (sign-off run of 9143aa2)
   * - D4
     - The schematic's diode_ps2dn well diodes and generic 0.35 um res_high_po had no
       counterpart in Magic's extraction; the 0.5 um reset resistors broke Magic's
       xhrpoly rule
     - medium
     - Well diodes removed (the extraction's n-well capacitance stands in); 0.35 um
       resistors as the kit's res_high_po_0p35 at equal resistance; reset resistors 0.52 um
     - signoff run signoff/qvco.toml (lvs, drc)
     - closed
   * - D5
     - The floorplan is not all that the plan asks: the coupling networks sit in the MIM
       row, not beside their wells; no guard ring is drawn; each bank bit is one MIM of its
       total area, not an array of unit MIMs; IP and IN differ by 5.7 fF (348.4 and
       342.7 fF in all), the I and Q tank nets by under 0.01 fF
     - low
     - Left as drawn: the quadrature and tuning rows are judged on this extraction; a
       guard ring and unit arrays are later work
     - read from the layout and its extraction
     - open
   * - D6
     - With the extracted qvco, Kvco at the lock point fell (242.6 MHz/V at ss_hot) and the
       least bandwidth at ss_hot to 3.03 MHz (3.76 on the schematic); relock at ss_hot took
       1.544 us against 1.5, and the cross-temperature bench's run at -40 C stopped with
       band 0 short of the highest target (4.0769 against 4.0778 GHz)
     - high
     - Relock: the phase-aligned wake and the flattened pump (section 9, Q1 and Q10); the
       cross-temperature bench's run at -40 C: none yet (a top band with margin at -40 C, the
       core's drift, review Q6)
     - model bench at ss_hot; cross-temperature bench
     - relock closed (0.944 us at ss_hot, .ci/run of ed7dbb2); the cross-temperature rows open
       (signoff/pending)
   * - D7
     - CI's CPU with the extraction: 225.9 core-minutes against 200 in the .ci/run of 9143aa2,
       four bench-corners over 22 (loop at ff_cold 26.4, tt 24.7, ss_hot 22.1; model at tt
       23.1); 209.8 and one (loop at ff_cold, 23.0) in the run of 89d5ea9
     - medium
     - Two attempts recorded (fingers merged; the ISF's kicked runs at 2 ps); the loop bench's
       transistor run and the fine grid of the bands judged are next
     - .ci/run
     - open (signoff/pending, ci_budget)


9. Review of the drawn QVCO's release
-------------------------------------

The drawn QVCO's release (8e4f9b8) was reviewed by reading the qvco schematic and its layout
script, the merged extraction, posqua_ctrl with its wake path and logic bench, signoff/, .ci/run
and the pending list, and the waveforms of a clean-clone .ci/run of that release (Q1 to Q13).
Q1 to Q5 and Q10 to Q13 were taken in the release of ed7dbb2; Q6 to Q9 (the core's drift and
its drawing) in the next one, whose statuses are given here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - Q1
     - The first FB edge after a wake landed 0.87, 1.13 and 0.75 ns after REF at tt, ss_hot and
       ff_cold (REF to RSTB, the wait for the CLK edge that takes RSTB, div16's CLK-to-OUT), and
       relock from 100 us of standby took 1.144, 1.544 and 0.816 us against 1.5
     - high
     - The release decided in div16's clock: posqua_ctrl arms RSTB on a REF falling edge; cap16
       samples REF on ks (ckd through a copy of div16's FB driver) and walks the release back
       to CLK along a line of six taps and seven flops, one CLK cycle a step; div16 takes REL on
       CLK's falling edge from preset 7, so the first FB edge is the 16th CLK edge after the one
       that sampled REF (doc/failures.md, sections 6 and 7)
     - make wake at tt, ss_hot, ff_cold, ss_cold and ff_hot (eight REF phases, transistors,
       schematic); the logic bench's wake_phases cases (sixteen restart phases, each corner's
       set); the relock row in the model bench at every corner
     - closed: worst first-edge error 242, 232, 221, 297 and 276 ps (make wake, full run),
       n_wake 16 at all five; relock 0.912, 0.944 and 0.864 us at tt, ss_hot and ff_cold (model bench, .ci/run of ed7dbb2); between the simulated phases the error may reach
       about 328 ps at ss_cold (an estimate, open in signoff/pending, wake_between_phases)
   * - Q2
     - No circuit fault moved a row of the model: the pump fault was judged by
       pump_binary_weights on the pump bench, the bank fault by the tuning bench
     - high
     - The own row bandwidth_low_ss_hot (model.bw_min_mhz at least 3.0 MHz at ss_hot), and
       pump_bits_swapped fails on it; pump_binary_weights stays a row of its own
     - fault pump_bits_swapped in `signoff run signoff/posqua.toml`
     - closed: caught by bandwidth_low_ss_hot at 2.233 MHz against 3 (.ci/run of ed7dbb2)
   * - Q3
     - After a failed trim (Kvco 0, FAIL with EN low and CAL high) on a band within 4 MHz of
       4 GHz at V_CAL_M, LOCKED rose 90 us later with CAL_FAIL set, and the same after a wake
       from CAL_FAIL: a host waiting on LOCKED would use a free-running LO
     - medium-high
     - Lock windows count only while EN is high and CAL low; they restart at the first FB edge
       once the loop is closed
     - logic cases failed_trim_near and failed_trim_wake; on a patched copy without the gate
       both failed ("LOCKED never set with the loop open")
     - closed
   * - Q4
     - Three logic checks could not fail: gate_walk walked GATE's phase while cap16 captured at
       a fixed delay after CLK; wake_from_fail ran with the oscillator dead, so the loss-of-lock
       mask was never tested; standby_steps found LOCKED clear in seven of eight states whatever
       the logic did
     - medium
     - gate_walk places the RNM's capture and taps by ten cap16 mismatch samples on transistors
       (tests/cases/ckd_mismatch_tt.txt, make ckd-mismatch at tt) and draws GATE's phase anew
       each window; wake_from_fail wakes a closed loop with FB running and steps REF inside and
       past the 5 us mask; standby_steps enters standby from LOCKED
     - logic cases gate_walk, wake_from_fail, standby_steps; each failed once on a patched copy
       (capture timed from CLK's rising edge: worst count 4.00; no mask at the wake: a loss
       inside the mask; LOCKED kept in standby); no such patch is committed
     - closed
   * - Q5
     - The wake wait (WAKE_DEFAULT 12, 192 ns) was shorter than the pump's measured wake (200 ns
       at tt, 232 ns at ss_hot)
     - low-medium
     - WAKE_DEFAULT 16 (256 ns); the pump's cascoded switches also shortened its wake (72, 192
       and 80 ns at tt, ss_hot and ff_cold, pump bench on the model sets' lock points)
     - the wake_phases cases assert, with each corner's set, the wait at least t_wake and
       t_start; with 12 on a patched copy the tt and ss_hot cases failed
     - closed
   * - Q6
     - The tank drifts -340 ppm/K, 96% of it in the PMOS pairs; a loop calibrated at 27 C loses
       lock over about 80 K of warming or cooling
     - high
     - The core mended in part: a temperature law in the IBIAS mirror (XRBD, the tails 6.68,
       5.72 and 4.85 mA at -40, 27 and 125 C at tt), PMOS pairs 160 to 110 um, NMOS pairs 20 to
       40 um, crossed 25 fF MIMs (datasheet section 5.1); V_CAL_A/M/B given a temperature slope
       of 1.36 mV/K at tt by the bias block (R_k, spice/bias.sp)
     - drift bench with the bias block's current (make drift; split by element, datasheet 5.1);
       cross-temperature bench; make xtemp-from-27; quadrature and power on the new extraction
     - open in part: drift -88 ppm/K at tt, -147 at ss, -51 at ff (band 16; was -318, -336,
       -275); quadrature 2.587, 2.448 and 2.589 deg worst, locked power 32.955 mW at tt
       (.ci/run of ab66fa5); calibrated at 27 C every lock point stays inside 0.40 to 1.30 V
       from -40 to 125 C (make xtemp-from-27); the cross-temperature rows' greatest crossover
       and margin are met, the least (1.10 MHz at -40 C trimmed at 125 C) is pending with its
       third attempt: a V_CAL slope that met it cost the ss_hot bandwidth row, so V_CAL stays
       flat (doc/failures.md, section 10)
   * - Q7
     - DC current through single cuts and 0.32 um metal-2 stubs (the pair feet 3 mA through one
       via2)
     - high
     - DC pins leave by 1.0 to 1.3 um bars with via1 on every strip and stubs as wide as the bars
       with via2 arrays; tracks VDD and VSS 4 um, topi, topq and the feet 3 um
     - current-density table from the drawn widths at 125 C (make wiring, doc/qvco_wiring.md,
       datasheet 5.6.1)
     - closed: every element at 0.91 or less of the kit's limit carried to 125 C (the NMOS
       pairs' inner strips 0.91, the rest 0.8 or less); the foot path's wiring 5.43 ohm
   * - Q8
     - Wiring and n-well resistance that the capacitance-only extraction cannot show (about
       0.3 kohm of n-well and 75 ohm of wiring on the back-gate drive; 19 to 30 ohm to the tank's
       MIMs)
     - high
     - Each back-gated well tapped in two rows and two columns; each coupling resistor above its
       own well; the bank and varactor MIMs on the tank's track; the back-gate path and the tank
       wiring computed (make wiring). The fold into the coupling resistor was tried (21.7 ohm
       drawn, 91 in all) and taken back: the benches see only the drawn resistor, and three of
       ten samples at tt stayed in the wrong mode
     - quadrature bench with the coupling resistors at their drawn 91 ohm plus the computed
       path (160 ohm in all) in the merged extraction, at tt, ss_hot and ff_cold
     - open (signoff/pending, review_q6_q9): tank wiring 3.0 to 8.8 ohm to the MIMs and pair
       drains, back-gate path 69.3 and 70.0 ohm; with the drawn 91 ohm plus that path
       (160 ohm) in a scratch netlist, one of ten samples at tt and two of ten at ff_cold stayed
       in the wrong mode (doc/failures.md, section 10); the path is not yet in the simulated
       netlist
   * - Q9
     - The Q half's ports are not the mirror of the I half's; VDD and VSS pinned at the I end
       only
     - medium
     - IP and IN at the coil-side edge (x = -296.81 um), QP and QN their mirror image; VDD, VSS,
       VTUNE, B4 to B0 and PD on the axis
     - tests/test_layout.py reads the mirror and the coil-side edge from the GDS's labels
     - closed
   * - Q10
     - The bandwidth after trim spread 3.03 (ss_hot) to 4.41 MHz (tt), a ratio of 1.46: the
       trim's own shares fill +-12% before the pump's gain g_pd (0.73 to 0.82 at lock), which
       the trim cannot see; the static offset held the settling run at +4.84 ps at ss_hot
     - medium
     - The pump flattened (cascodes on every steering switch, F4) and the detector's input
       buffers matched on REF and FB (F5): g_pd 0.94 to 1.05 at the bands judged; K_TARGET 11000 centres
       the trim; the model bench measures g_pd at each band judged and judges each point at it
     - model bench at tt, ss_hot and ff_cold (bandwidth_low, bandwidth_high, phase_margin);
       loop bench's settling run
     - closed for the bandwidth: 3.466 to 4.457 MHz over tt, ss_hot and ff_cold, least margin 60.5 deg (.ci/run of ed7dbb2); its spread split by cause in the datasheet (model/bw_split.py). Static offset: the settling run ends at +0.76, +1.54 and +4.01 ps at tt, ss_hot and ff_cold (.ci/run of 1d94c70, the pump of review S2), so the 2 ps aim is missed at ff_cold (open in signoff/pending, pump_charge_crossings)
   * - Q11
     - CI's budget did not close: 209.8 to 226 core-minutes against 200, the loop bench 23 to 26
       CPU minutes a corner
     - medium
     - Three attempts (doc/failures.md, sections 5 and 8); the pump fault judged at ss_hot
       rather than tt
     - .ci/run's printed budget
     - open (signoff/pending, ci_budget): 189.5 core-minutes against 150 (186.8 for
       signoff/posqua.toml) and the loop bench 18.9 to 22.6 CPU minutes a corner in the .ci/run
       of ab66fa5 (26.6 to 30.9 in that of ed7dbb2), with both cross-temperature runs now
       complete
   * - Q12
     - The datasheet's relock figures disagreed with the pending list's; the lock-transient and
       phase-noise plots were titled "schematic" though made on the extracted qvco; the power
       split by block was stale
     - low
     - Each figure from the run it names; plot titles say the qvco is extracted; the power split
       by block at tt from the block benches
     - read at this release
     - closed
   * - Q13
     - CI failed on a machine twice as slow: 463.6 core-minutes, the cross-temperature run at
       125 C stopped by its 30-minute limit
     - high
     - Every bench's time limit at least 2.5 times its measured wall time (xtemp 65 minutes);
       the budget of 150 core-minutes itself stays open with Q11
     - .ci/run on a clean clone
     - limits closed (the .ci/run of ed7dbb2 ended green in 48 minutes on 8 cores); the budget open with Q11

10. Findings filed after the mended core's release
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - A band at 4096.5 counts read 4096 searching, 4097 checking: CAL_FAIL, cause 1
     - high
     - A check count of 4096 or 4097 counts on both sides
     - logic bench, half_count cases
     - closed: 24 of 24 starts lock, .ci/run of 9b1643c
   * - S2
     - Relock never under 5 ps at ss -40 C and ff 1.89 V 125 C: -16.3, +21.0 fC
     - high
     - Steering drivers resized: pairs overlap 24-33 ps, not 50-82
     - relock_ss_cold, relock_ff_hot; make pump-crossings
     - closed: 0.944, 0.888 us, .ci/run of 1d94c70
   * - S3
     - Relock figures omit the tank's start drift: the RNM restarts at its settled frequency
     - medium
     - The relock rows say so
     - none (documents only)
     - wording closed; the drift open under C11
