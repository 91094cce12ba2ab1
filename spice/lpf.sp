* -----------------------------------------------------------------------------
* lpf.sp : third-order passive loop filter
* -----------------------------------------------------------------------------
* Zero near f_c/7. C2, R3 and C3 were left where the margin wants them:
* the spur bench gives -60 dBc at ss_hot with them (C_VTUNE 1.9 pF measured
* there), and every larger C2 or C3 tried in the loop model cost margin.
* The model's worst margin is 59.4 deg with C_VTUNE up to 1.9 pF behind
* 1.1 kohm of feed, R and C at x0.74 to x1.35; 56.1 deg at 2.5 pF.
* res_high_po 1.41 um wide: 230 ohm/um plus 277 ohm of heads;
* cap_mim_m3_1 30 x 30 um: 1.82 pF.
.subckt lpf VSS CPOUT VTUNE

* series zero
XR1  CPOUT n1    VSS sky130_fd_pr__res_high_po w=1.41 l=9.21         $ R1 2.40k: Icp*R1*Kvco sets f_c
XC1  n1    VSS       sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=60       $ C1 109p: zero at 0.60 MHz

* shunt pole, with the pump's output capacitance
XC2  CPOUT VSS       sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5        $ C2 0.49p: pole far past f_c

* third pole, C_VTUNE adds to C3
XR3  CPOUT VTUNE VSS sky130_fd_pr__res_high_po w=1.41 l=0.97         $ R3 0.50k: pole >= 15 f_c at 3 pF
XC3  VTUNE VSS       sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5        $ C3 0.49p

* wire load estimate
Cw_cpout CPOUT VSS 20f
Cw_n1    n1    VSS 40f
Cw_vtune VTUNE VSS 20f
.ends lpf
