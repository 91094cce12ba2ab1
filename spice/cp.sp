* -----------------------------------------------------------------------------
* cp.sp : 5-bit replica-matched charge pump with calibration mux
* -----------------------------------------------------------------------------
* Icp = code x I_u (I_u = 60 uA into IUNIT). Unit current sources at L = 2 um
* (13x minimum, for flicker and output resistance), gate-switched per bit, so
* the current density, and so the headroom, does not move with the code.
* Current steering: UP/DN pass each bit's current to OUT, UPB/DNB to a dump
* node; one switch segment a unit, so every segment runs at one density.
* The switch gates swing only to vcn (N) and vcp (P), so an on switch is also
* the array's cascode: it pins the array drain 0.3 V from its rail over most
* of the OUT range and enters triode only near the range ends.
* Matching without an amplifier: a one-unit replica (array unit and switch
* segment on each side, switches on) is diode-connected at its middle node,
* vbp, which biases the P array. Its PMOS runs at the drain voltage that the
* switch-cascode sets for the array, so the P array copies the N array.
.subckt cp VDD VSS UP UPB DN DNB C4 C3 C2 C1 C0 EN CAL CALSEL1 CALSEL0 IUNIT
+ vcal_a vcal_m vcal_b OUT

* unit bias: IUNIT diode, one array unit
XNdiode IUNIT IUNIT VSS   VSS sky130_fd_pr__nfet_01v8 w=40  l=2    nf=4 ad=11.6  as=11.6  pd=82.3  ps=82.3
*                                                        same unit as the N array, receives I_u

* replica: unit P, P switch, vbp, N switch, unit N
XPrep   spr     vbp   VDD   VDD sky130_fd_pr__pfet_01v8 w=200 l=2    nf=10 ad=58   as=58    pd=405.8 ps=405.8
*                                                        P array unit, its gate is the diode node vbp
XPreps  vbp     vcp   spr   VDD sky130_fd_pr__pfet_01v8 w=8   l=0.25 nf=1 ad=2.32  as=2.32  pd=16.6  ps=16.6
*                                                        one P switch segment
XNreps  vbp     vcn   snr   VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58
*                                                        one N switch segment
XNrep   snr     IUNIT VSS   VSS sky130_fd_pr__nfet_01v8 w=40  l=2    nf=4 ad=11.6  as=11.6  pd=82.3  ps=82.3
*                                                        N array unit

* switch on-levels: vcn = Vgs(switch) + I_u.Rn, vcp = VDD - Vsg(switch) - I_u.Rp
* Each stack runs several units in parallel: the switch drivers return their
* gate charge into these rails, about 200 uA on average into vcp.
XNpb    pdio    IUNIT VSS   VSS sky130_fd_pr__nfet_01v8 w=40  l=2    nf=4 ad=11.6  as=11.6  pd=82.3  ps=82.3
*                                                        one unit into a PMOS diode of its own
XPdio   pdio    pdio  VDD   VDD sky130_fd_pr__pfet_01v8 w=200 l=2    nf=10 ad=58   as=58    pd=405.8 ps=405.8
*                                                        not vbp: vbp needs vcn, so feeding vcn from vbp could latch off
XPbn    vcn     pdio  VDD   VDD sky130_fd_pr__pfet_01v8 w=200 l=2    nf=10 ad=58   as=58    pd=405.8 ps=405.8 m=4
*                                                        four units feed the vcn stack
XNcn    vcn     vcn   s1    VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  m=4
*                                                        four N switch segments, diode
XRn     s1      VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=4.4 m=4
*                                                        5k a unit: 0.3 V drain headroom for the N array
XRp     VDD     s2    VSS       sky130_fd_pr__res_high_po w=0.35 l=4.4 m=8
*                                                        5k a unit: 0.3 V drain headroom for the P array
XPcp    vcp     vcp   s2    VDD sky130_fd_pr__pfet_01v8 w=8   l=0.25 nf=1 ad=2.32  as=2.32  pd=16.6  ps=16.6  m=8
*                                                        eight P switch segments, diode
XNbp    vcp     IUNIT VSS   VSS sky130_fd_pr__nfet_01v8 w=40  l=2    nf=4 ad=11.6  as=11.6  pd=82.3  ps=82.3  m=8
*                                                        eight units drain the vcp stack
XCcn    VSS     vcn   VSS   VSS sky130_fd_pr__nfet_01v8 w=10  l=2    nf=1 ad=2.9   as=2.9   pd=20.6  ps=20.6  m=42
*                                                        7 pF MOS decoupling for 0.2 pF of switch gates; short channels answer within 20 ps
XCcp    VDD     vcp   VDD   VDD sky130_fd_pr__pfet_01v8 w=10  l=2    nf=1 ad=2.9   as=2.9   pd=20.6  ps=20.6  m=140
*                                                        24 pF MOS decoupling to VDD for 0.6 pF of switch gates

* code bit inverters
XPi0    cb0     C0    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi0    cb0     C0    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPi1    cb1     C1    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi1    cb1     C1    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPi2    cb2     C2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi2    cb2     C2    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPi3    cb3     C3    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi3    cb3     C3    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPi4    cb4     C4    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi4    cb4     C4    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* N array gate switches: IUNIT through a gate, else VSS
XNgn0   IUNIT   C0    gn0   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgn0   IUNIT   cb0   gn0   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNon0   gn0     cb0   VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgn1   IUNIT   C1    gn1   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgn1   IUNIT   cb1   gn1   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNon1   gn1     cb1   VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgn2   IUNIT   C2    gn2   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgn2   IUNIT   cb2   gn2   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNon2   gn2     cb2   VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgn3   IUNIT   C3    gn3   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgn3   IUNIT   cb3   gn3   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNon3   gn3     cb3   VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgn4   IUNIT   C4    gn4   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgn4   IUNIT   cb4   gn4   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNon4   gn4     cb4   VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P array gate switches: vbp through a gate, else VDD
XNgp0   vbp     C0    gp0   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgp0   vbp     cb0   gp0   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPof0   gp0     C0    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgp1   vbp     C1    gp1   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgp1   vbp     cb1   gp1   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPof1   gp1     C1    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgp2   vbp     C2    gp2   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgp2   vbp     cb2   gp2   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPof2   gp2     C2    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgp3   vbp     C3    gp3   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgp3   vbp     cb3   gp3   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPof3   gp3     C3    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgp4   vbp     C4    gp4   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPgp4   vbp     cb4   gp4   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPof4   gp4     C4    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N array: 1, 2, 4, 8, 16 units, each bit on its own drain node
XNa0    sn0     gn0   VSS   VSS sky130_fd_pr__nfet_01v8 w=40   l=2    nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32  m=1
XNa1    sn1     gn1   VSS   VSS sky130_fd_pr__nfet_01v8 w=40   l=2    nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32  m=2
XNa2    sn2     gn2   VSS   VSS sky130_fd_pr__nfet_01v8 w=40   l=2    nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32  m=4
XNa3    sn3     gn3   VSS   VSS sky130_fd_pr__nfet_01v8 w=40   l=2    nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32  m=8
XNa4    sn4     gn4   VSS   VSS sky130_fd_pr__nfet_01v8 w=40   l=2    nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32  m=16

* P array: 1, 2, 4, 8, 16 units, each bit on its own drain node
XPa0    sp0     gp0   VDD   VDD sky130_fd_pr__pfet_01v8 w=200  l=2    nf=10 ad=58     as=58     pd=405.8  ps=405.8  m=1
XPa1    sp1     gp1   VDD   VDD sky130_fd_pr__pfet_01v8 w=200  l=2    nf=10 ad=58     as=58     pd=405.8  ps=405.8  m=2
XPa2    sp2     gp2   VDD   VDD sky130_fd_pr__pfet_01v8 w=200  l=2    nf=10 ad=58     as=58     pd=405.8  ps=405.8  m=4
XPa3    sp3     gp3   VDD   VDD sky130_fd_pr__pfet_01v8 w=200  l=2    nf=10 ad=58     as=58     pd=405.8  ps=405.8  m=8
XPa4    sp4     gp4   VDD   VDD sky130_fd_pr__pfet_01v8 w=200  l=2    nf=10 ad=58     as=58     pd=405.8  ps=405.8  m=16

* steering switches, one segment a bit at one density, also the arrays' cascodes
XPup0   OUT     gum   sp0   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=1
XPup1   OUT     gum   sp1   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=2
XPup2   OUT     gum   sp2   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=4
XPup3   OUT     gum   sp3   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=8
XPup4   OUT     gum   sp4   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=16
XPkd0   dump    gud   sp0   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=1
XPkd1   dump    gud   sp1   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=2
XPkd2   dump    gud   sp2   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=4
XPkd3   dump    gud   sp3   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=8
XPkd4   dump    gud   sp4   VDD sky130_fd_pr__pfet_01v8 w=8      l=0.25 nf=1 ad=2.32   as=2.32   pd=16.6   ps=16.6   m=16
XNdn0   OUT     gdm   sn0   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=1
XNdn1   OUT     gdm   sn1   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2
XNdn2   OUT     gdm   sn2   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4
XNdn3   OUT     gdm   sn3   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=8
XNdn4   OUT     gdm   sn4   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=16
XNkd0   dump    gdd   sn0   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=1
XNkd1   dump    gdd   sn1   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2
XNkd2   dump    gdd   sn2   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4
XNkd3   dump    gdd   sn3   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=8
XNkd4   dump    gdd   sn4   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.25 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=16
XCdump  dump    VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
*                                                        1 pF holds the dump node between pulses

* enable: en = EN and not CAL
XPcal   calb    CAL   VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNcal   calb    CAL   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPen1   enb     EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPen2   enb     calb  VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen1   enb     EN    nen   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen2   nen     calb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPen    en      enb   VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNen    en      enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering gates: a NAND or NOR, an inverter, then the driver (three stages
* taper into 0.6 pF). UP main takes UP, UP dump UPB; DN main takes DNB,
* DN dump DN.
* UP main: um1 = NAND(UP, en)
XPum1   um1     UP    VDD   VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPum2   um1     en    VDD   VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNum1   um1     UP    num   VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNum2   num     en    VSS   VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* UP dump: ud1 = NOR(UPB, enb)
XPud1   pud     UPB   VDD   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPud2   ud1     enb   pud   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNud1   ud1     UPB   VSS   VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNud2   ud1     enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DN main: dm1 = NOR(DNB, enb)
XPdm1   pdm     DNB   VDD   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPdm2   dm1     enb   pdm   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNdm1   dm1     DNB   VSS   VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNdm2   dm1     enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DN dump: dd1 = NAND(DN, en), its pull-down weak: the N dump switch must
* let go only after the N main switch has taken the current
XPdd1   dd1     DN    VDD   VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPdd2   dd1     en    VDD   VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNdd1   dd1     DN    ndd   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdd2   ndd     en    VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* middle inverters
XPium   um2     um1   VDD   VDD sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNium   um2     um1   VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPiud   ud2     ud1   VDD   VDD sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNiud   ud2     ud1   VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPidm   dm2     dm1   VDD   VDD sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNidm   dm2     dm1   VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPidd   dd2     dd1   VDD   VDD sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNidd   dd2     dd1   VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drivers: each turns its switch on faster than off, so a steering
* pair makes before it breaks and the array drains do not float.
* P switch drivers: VDD (off) to vcp (on), 0.6 pF of switch gates in 50 ps
XPdu    gum     um2   VDD   VDD sky130_fd_pr__pfet_01v8 w=30  l=0.15 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
XNdu    gum     um2   vcp   VSS sky130_fd_pr__nfet_01v8 w=36  l=0.15 nf=2 ad=10.44 as=10.44 pd=73.16 ps=73.16
XPdud   gud     ud2   VDD   VDD sky130_fd_pr__pfet_01v8 w=30  l=0.15 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
XNdud   gud     ud2   vcp   VSS sky130_fd_pr__nfet_01v8 w=36  l=0.15 nf=2 ad=10.44 as=10.44 pd=73.16 ps=73.16

* N switch drivers: VSS (off) to vcn (on), 0.22 pF of switch gates in 50 ps;
* the pull-up's well sits on vcn, so no body effect slows it
XPdd    gdm     dm2   vcn   vcn sky130_fd_pr__pfet_01v8 w=60  l=0.15 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32
XNdd    gdm     dm2   VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPddd   gdd     dd2   vcn   vcn sky130_fd_pr__pfet_01v8 w=60  l=0.15 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32
XNddd   gdd     dd2   VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration select: 01 vcal_a, 10 vcal_b, 00 and 11 vcal_m
XPs0    cs0b    CALSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs0    cs0b    CALSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs1    cs1b    CALSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs1    cs1b    CALSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sab = NAND3(CAL, CALSEL0, cs1b)
XPsa1   sab     CAL     VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsa2   sab     CALSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsa3   sab     cs1b    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsa1   sab     CAL     na1 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsa2   na1     CALSEL0 na2 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsa3   na2     cs1b    VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sbb = NAND3(CAL, CALSEL1, cs0b)
XPsb1   sbb     CAL     VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsb2   sbb     CALSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsb3   sbb     cs0b    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsb1   sbb     CAL     nb1 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsb2   nb1     CALSEL1 nb2 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsb3   nb2     cs0b    VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* smb = NAND3(CAL, sab, sbb)
XPsm1   smb     CAL     VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsm2   smb     sab     VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsm3   smb     sbb     VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsm1   smb     CAL     nm1 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsm2   nm1     sab     nm2 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsm3   nm2     sbb     VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* true selects
XPsa    sa      sab     VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNsa    sa      sab     VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsb    sb      sbb     VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNsb    sb      sbb     VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsm    sm      smb     VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNsm    sm      smb     VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration transmission gates to OUT: low-threshold devices, since the
* regular ones nearly close on 0.75 to 1.05 V at 1.71 V and -40 C (16 kohm)
XNtga   OUT     sa      vcal_a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XPtga   OUT     sab     vcal_a VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
*                                                        under 1 kohm in series with R1 at every corner
XNtgm   OUT     sm      vcal_m VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XPtgm   OUT     smb     vcal_m VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XNtgb   OUT     sb      vcal_b VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XPtgb   OUT     sbb     vcal_b VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* wire load estimate
Cw_up      UP      VSS 2f
Cw_upb     UPB     VSS 2f
Cw_dn      DN      VSS 2f
Cw_dnb     DNB     VSS 2f
Cw_c4      C4      VSS 2f
Cw_c3      C3      VSS 2f
Cw_c2      C2      VSS 2f
Cw_c1      C1      VSS 2f
Cw_c0      C0      VSS 2f
Cw_en_in   EN      VSS 2f
Cw_cal     CAL     VSS 3f
Cw_calsel1 CALSEL1 VSS 2f
Cw_calsel0 CALSEL0 VSS 2f
Cw_iunit   IUNIT   VSS 20f
Cw_vcal_a  vcal_a  VSS 5f
Cw_vcal_m  vcal_m  VSS 5f
Cw_vcal_b  vcal_b  VSS 5f
Cw_out     OUT     VSS 20f
Cw_vbp     vbp     VSS 20f
Cw_spr     spr     VSS 2f
Cw_snr     snr     VSS 2f
Cw_vcn     vcn     VSS 5f
Cw_vcp     vcp     VSS 5f
Cw_s1      s1      VSS 1f
Cw_pdio    pdio    VSS 2f
Cw_s2      s2      VSS 1f
Cw_cb0     cb0     VSS 2f
Cw_cb1     cb1     VSS 2f
Cw_cb2     cb2     VSS 2f
Cw_cb3     cb3     VSS 2f
Cw_cb4     cb4     VSS 2f
Cw_gn0     gn0     VSS 3f
Cw_gn1     gn1     VSS 3f
Cw_gn2     gn2     VSS 5f
Cw_gn3     gn3     VSS 8f
Cw_gn4     gn4     VSS 15f
Cw_gp0     gp0     VSS 3f
Cw_gp1     gp1     VSS 5f
Cw_gp2     gp2     VSS 8f
Cw_gp3     gp3     VSS 15f
Cw_gp4     gp4     VSS 25f
Cw_sn0     sn0     VSS 2f
Cw_sn1     sn1     VSS 3f
Cw_sn2     sn2     VSS 5f
Cw_sn3     sn3     VSS 8f
Cw_sn4     sn4     VSS 15f
Cw_sp0     sp0     VSS 3f
Cw_sp1     sp1     VSS 5f
Cw_sp2     sp2     VSS 8f
Cw_sp3     sp3     VSS 15f
Cw_sp4     sp4     VSS 25f
Cw_dump    dump    VSS 10f
Cw_calb    calb    VSS 2f
Cw_enb     enb     VSS 3f
Cw_nen     nen     VSS 1f
Cw_en      en      VSS 3f
Cw_um1     um1     VSS 3f
Cw_num     num     VSS 1f
Cw_pud     pud     VSS 1f
Cw_ud1     ud1     VSS 3f
Cw_pdm     pdm     VSS 1f
Cw_dm1     dm1     VSS 3f
Cw_dd1     dd1     VSS 3f
Cw_ndd     ndd     VSS 1f
Cw_um2     um2     VSS 4f
Cw_ud2     ud2     VSS 4f
Cw_dm2     dm2     VSS 4f
Cw_dd2     dd2     VSS 4f
Cw_gum     gum     VSS 5f
Cw_gud     gud     VSS 5f
Cw_gdm     gdm     VSS 5f
Cw_gdd     gdd     VSS 5f
Cw_cs0b    cs0b    VSS 1f
Cw_cs1b    cs1b    VSS 1f
Cw_sab     sab     VSS 3f
Cw_sbb     sbb     VSS 3f
Cw_smb     smb     VSS 3f
Cw_na1     na1     VSS 1f
Cw_na2     na2     VSS 1f
Cw_nb1     nb1     VSS 1f
Cw_nb2     nb2     VSS 1f
Cw_nm1     nm1     VSS 1f
Cw_nm2     nm2     VSS 1f
Cw_sa      sa      VSS 3f
Cw_sb      sb      VSS 3f
Cw_sm      sm      VSS 3f
.ends cp
