* -----------------------------------------------------------------------------
* div2.sp : CML master-slave divide-by-2, quadrature outputs
* -----------------------------------------------------------------------------
* Two CML latches in a loop. The master (I: OIP/OIN) tracks while INP is
* high, the slave (Q: OQP/OQN) while INN is high, so I leads Q by 90 degrees.
* The tank is MIM-coupled to the clock pairs, whose gates sit at VB, 0.4 V
* below VDD: a DC-coupled gate at the tank common mode (0.8 to 1.0 V) would
* leave the tail 0.1 V at the slow corners and let the tank set the current.
* IBIAS takes 100 uA into a diode. PD high grounds the mirror and the diode's
* gate, so no current flows anywhere in the cell, IBIAS included.
.subckt div2 VDD VSS INP INN OIP OIN OQP OQN IBIAS PD

* power-down control
XMpdbp  pdb     PD      VDD     VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15      ad=0.29  as=0.29  pd=2.58 ps=2.58 $ slow control, small
XMpdbn  pdb     PD      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15      ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow control, small
XMgn    IBIAS   pdb     bias    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15      ad=0.29  as=0.29  pd=2.58 ps=2.58 $ gate tie, carries no DC
XMgp    IBIAS   PD      bias    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15      ad=0.29  as=0.29  pd=2.58 ps=2.58 $ passes the top of the range
XMoff   bias    PD      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15      ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the mirror

* bias mirror, 25 uA a unit of 4/0.5
* The diode is closed through XMgn/XMgp, which carry no DC, so they cost no
* headroom; in power-down IBIAS is left on an off drain and takes no current.
XMdiode IBIAS   bias    VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  m=4  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 100 uA at Vgs 0.72 to 0.82 V
XMtailm tail_m  bias    VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  m=12 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 300 uA; 400 at 1.3k failed ff_hot
XMtails tail_s  bias    VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  m=12 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 300 uA
XMvb    vb      bias    VSS     VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  m=1  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 25 uA for VB
XCbias  bias    VSS             sky130_fd_pr__cap_mim_m3_1 w=6    l=6                                         $ 72 fF against tail kickback

* clock-gate bias, VB = VDD - 25 uA x 16k
XRvb    VDD     vb      VSS     sky130_fd_pr__res_high_po  w=0.35 l=15.1                                      $ 16k: tail keeps 0.2 V at ss
XCvb    vb      VSS             sky130_fd_pr__cap_mim_m3_1 w=10   l=10   m=2                                  $ 400 fF, AC ground for XRinp/n

* input coupling, top plate (c0) on the tank
XCinp   INP     clock_p         sky130_fd_pr__cap_mim_m3_1 w=8    l=8                                         $ 128 fF, 93% of the swing on the gates
XCinn   INN     clock_n         sky130_fd_pr__cap_mim_m3_1 w=8    l=8                                         $ 128 fF
XRinp   vb      clock_p VSS     sky130_fd_pr__res_high_po  w=0.35 l=40                                        $ 40k: 29 MHz corner, light on the tank
XRinn   vb      clock_n VSS     sky130_fd_pr__res_high_po  w=0.35 l=40                                        $ 40k

* master latch, I outputs
XMckm1  track_m clock_p tail_m  VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15      ad=0.87  as=0.87  pd=6.58 ps=6.58 $ W=2 saves 2 fF, costs 5% speed
XMckm2  hold_m  clock_n tail_m  VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15      ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as XMckm1
XMdm1   OIN     OQN     track_m VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16 $ W=2 left a quarter on the off side
XMdm2   OIP     OQP     track_m VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16 $ as XMdm1
XMxm1   OIN     OIP     hold_m  VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.2 $ 1.5x data pair: gain into the c2c load
XMxm2   OIP     OIN     hold_m  VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.2 $ as XMxm1
XRlip   VDD     OIP     VSS     sky130_fd_pr__res_high_po  w=0.69 l=3.0                                       $ 1.94k: 0.58 V, less fails ff_hot
XRlin   VDD     OIN     VSS     sky130_fd_pr__res_high_po  w=0.69 l=3.0                                       $ 1.94k

* slave latch, Q outputs
XMcks1  track_s clock_n tail_s  VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15      ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as XMckm1
XMcks2  hold_s  clock_p tail_s  VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15      ad=0.87  as=0.87  pd=6.58 ps=6.58 $ as XMckm1
XMds1   OQN     OIP     track_s VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16 $ as XMdm1
XMds2   OQP     OIN     track_s VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16 $ as XMdm1
XMxs1   OQN     OQP     hold_s  VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.2 $ as XMxm1
XMxs2   OQP     OQN     hold_s  VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.2 $ as XMxm1
XRlqp   VDD     OQP     VSS     sky130_fd_pr__res_high_po  w=0.69 l=3.0                                       $ 1.94k
XRlqn   VDD     OQN     VSS     sky130_fd_pr__res_high_po  w=0.69 l=3.0                                       $ 1.94k

* wire load estimate
Cw_inp     INP     VSS 3f
Cw_inn     INN     VSS 3f
Cw_clock_p clock_p VSS 2f
Cw_clock_n clock_n VSS 2f
Cw_oip     OIP     VSS 3f
Cw_oin     OIN     VSS 3f
Cw_oqp     OQP     VSS 3f
Cw_oqn     OQN     VSS 3f
Cw_track_m track_m VSS 1f
Cw_hold_m  hold_m  VSS 1f
Cw_track_s track_s VSS 1f
Cw_hold_s  hold_s  VSS 1f
Cw_tail_m  tail_m  VSS 1f
Cw_tail_s  tail_s  VSS 1f
Cw_bias    bias    VSS 3f
Cw_vb      vb      VSS 3f
Cw_pdb     pdb     VSS 1f
Cw_ibias   IBIAS   VSS 5f
Cw_pd      PD      VSS 2f
.ends div2
