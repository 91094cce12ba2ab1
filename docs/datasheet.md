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

BLOCK_TABLE

## 4. Loop

LOOP_SECTION

## 5. Measured figures

FIGURES_SECTION

## 6. Rules for the control logic

The control logic is the next part to be built. The rules below come from the reviews of the plan and bind its design.

- The frequency count runs in the FB domain, extended by div16's state to 2 GHz resolution. The gate is retimed into div16's 2 GHz clock and S3..S0 are captured with the FB count at both gate edges, allowing for the divider's ripple delay, so that a count resolves one 2 GHz cycle and not one FB cycle.
- LOCKWIN is captured in a set-dominant latch that holds until the REF/2 logic has synchronised and cleared it, so that a pulse shorter than one 62.5 MHz period is never missed.
- After wake, the count window restarts once FB runs and the pump is enabled; a window that overlaps standby or start-up is discarded, so the first window after wake cannot declare loss of lock.
- The pump trim is taken at the temperature of use. The bias keeps I_u·R of res_high_po flat over temperature (section 5), and the model checks bandwidth and margin at each temperature extreme with the code trimmed at the other.
- CAL_FAIL is sticky until a new start, loss of lock restarts calibration at most once, codes are clamped to 1..31, and a write of code 0 is refused.
