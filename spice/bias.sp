* -----------------------------------------------------------------------------
* bias.sp : reference currents and calibration levels
* -----------------------------------------------------------------------------
* A weak-inversion beta multiplier gives I_p = n V_T ln(8) / R_s (PTAT); a
* V_GS/R loop run at I_p gives I_c = V_GS / R_c (CTAT). I_p + 2 I_c keeps
* I x R of a res_high_po within 2% from -40 to 125 C. From it a master
* I0 = 10 uA feeds cascoded PMOS outputs: ivco 10 I0, icml 20 I0, icp 6 I0,
* ibuf 5 I0. vcal_m is the QVCO tank's DC common mode from a 1/20 replica of
* its core; vcal_a and vcal_b sit (4/3) I0 R_h below and above it. Each
* level drives out through a flipped follower: NMOS input for vcal_a and
* vcal_m (sources hard, sinks its standing current), PMOS input for vcal_b
* (sinks hard, sources its standing current). PD_N low stops every current.
.subckt bias VDD VSS PD_N ivco icml icp ibuf vcal_a vcal_m vcal_b

* power-down control
XMinvp  pdb    PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58 $ static inverter
XMinvn  pdb    PD_N  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMoffp  vp     PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ PTAT mirror off
XMoffc  vpc    PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ CTAT mirror off
XMoffm  vpm    PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ output mirrors off
XMoffk  vpcas  PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ cascodes off
XMoffn  vn     pdb   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ core NMOS off
XMoffy  vy     pdb   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ CTAT loop off
XMoffs  vns    pdb   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ sinks off
XMoffr  vnr    pdb   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMoffq  prep   PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ replica tail off
XMoffa  ya     PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58 $ follower shunts off
XMoffb  ym     PD_N  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* start-up
* su rises through a 0.3 uA pull-up while the core is dead and drives the
* injector, which pulls vp down and vn up; once vn is up, Msense holds su low.
XMsup   su     pdb   VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=20          ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ weak, under 0.5 uA
XMsense su     vn    VSS    VSS    sky130_fd_pr__nfet_01v8     w=20    l=1    nf=4   ad=5.8    as=5.8    pd=42.32  ps=42.32 $ copy of Mn1, sinks 5 uA
XMinj   vp     su    vn     VSS    sky130_fd_pr__nfet_01v8     w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58 $ off by -vn once running
XMsuoff su     pdb   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* PTAT core, beta multiplier in weak inversion, K = 8
XMn1    vn     vn    VSS    VSS    sky130_fd_pr__nfet_01v8     w=20    l=1    nf=4   ad=5.8    as=5.8    pd=42.32  ps=42.32 $ 20/1, weak inversion at 5 uA
XMn2    nc2    vn    ns     VSS    sky130_fd_pr__nfet_01v8     w=160   l=1    nf=32  ad=46.4   as=46.4   pd=338.56 ps=338.56 $ K = 8
XMn2c   vp     vy    nc2    VSS    sky130_fd_pr__nfet_01v8     w=20    l=1    nf=4   ad=5.8    as=5.8    pd=42.32  ps=42.32 $ cascode on vy: V_DS of Mn2 off VDD
XMp1    vn     vp    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8     l=4           ad=2.32   as=2.32   pd=16.58  ps=16.58 $ LVT for headroom at 1.71 V
XMp2    vp     vp    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8     l=4           ad=2.32   as=2.32   pd=16.58  ps=16.58
XRs1    ns     rs1    VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75   $ R_s: four units of the R1 kind
XRs2    rs1    rs2    VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRs3    rs2    rs3    VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRs4    rs3    VSS    VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75

* CTAT loop, I_c = V_GS(Mc1 at I_p) / R_c
XMpc1   vy     vp    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8     l=4           ad=2.32   as=2.32   pd=16.58  ps=16.58 $ I_p into Mc1
XMc1    vy     vx    VSS    VSS    sky130_fd_pr__nfet_01v8     w=20    l=1    nf=4   ad=5.8    as=5.8    pd=42.32  ps=42.32 $ weak inversion, V_GS falls 0.57 mV/K
XMc2    vpc    vy    vx     VSS    sky130_fd_pr__nfet_01v8     w=5     l=1           ad=1.45   as=1.45   pd=10.58  ps=10.58 $ follower closing the loop
XMpc2   vpc    vpc   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8     l=4           ad=2.32   as=2.32   pd=16.58  ps=16.58
XRc1    vx     rc1    VSS    sky130_fd_pr__res_high_po   w=0.35  l=16.5   $ R_c about 68k, sets the CTAT share
XRc2    rc1    rc2    VSS    sky130_fd_pr__res_high_po   w=0.35  l=16.5
XRc3    rc2    rc3    VSS    sky130_fd_pr__res_high_po   w=0.35  l=16.5
XRc4    rc3    VSS    VSS    sky130_fd_pr__res_high_po   w=0.35  l=15
XCy     vy     VSS           sky130_fd_pr__cap_mim_m3_1  w=5     l=5   $ 50 fF, dominant pole of the loop

* sum, (I_p + 2 I_c) / 2
XMps    vns    vp    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4     l=4           ad=1.16   as=1.16   pd=8.58   ps=8.58 $ I_p / 2
XMpcs   vns    vpc   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8     l=4           ad=2.32   as=2.32   pd=16.58  ps=16.58 $ I_c
XMns    vns    vns   VSS    VSS    sky130_fd_pr__nfet_01v8     w=35.5  l=2    nf=9   ad=10.3   as=10.3   pd=76.22  ps=76.22 $ 11 uA diode, low V_dsat

* master I0 = 10 uA, low-voltage cascode PMOS diode
XMnm    ncm    vns   VSS    VSS    sky130_fd_pr__nfet_01v8     w=32    l=2    nf=8   ad=9.28   as=9.28   pd=68.64  ps=68.64 $ 32/35.5 of the sum
XMnmc   vpm    vy    ncm    VSS    sky130_fd_pr__nfet_01v8     w=10    l=1    nf=2   ad=2.9    as=2.9    pd=21.16  ps=21.16 $ cascode: I0 off VDD
XMpm    npm    vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=30    l=2    nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48 $ 30/2 for 10 uA, area for matching
XMpmc   vpm    vpcas npm    VDD    sky130_fd_pr__pfet_01v8_lvt w=15    l=1    nf=3   ad=4.35   as=4.35   pd=31.74  ps=31.74
XMnb    ncb    vns   VSS    VSS    sky130_fd_pr__nfet_01v8     w=16    l=2    nf=4   ad=4.64   as=4.64   pd=34.32  ps=34.32 $ 5 uA
XMnbc   vpcas  vy    ncb    VSS    sky130_fd_pr__nfet_01v8     w=5     l=1           ad=1.45   as=1.45   pd=10.58  ps=10.58
XMpb    vpcas  vpcas VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1.5   l=2           ad=0.435  as=0.435  pd=3.58   ps=3.58 $ 1/10 of unit W/L: 0.2 V across Mpm

* outputs, cascoded
XMovco  nvco   vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=300   l=2    nf=60  ad=87     as=87     pd=634.8  ps=634.8 $ 100 uA
XMovcoc ivco   vpcas nvco   VDD    sky130_fd_pr__pfet_01v8_lvt w=150   l=1    nf=30  ad=43.5   as=43.5   pd=317.4  ps=317.4
XMocml  ncml   vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=600   l=2    nf=120 ad=174    as=174    pd=1269.6 ps=1269.6 $ 200 uA
XMocmlc icml   vpcas ncml   VDD    sky130_fd_pr__pfet_01v8_lvt w=300   l=1    nf=60  ad=87     as=87     pd=634.8  ps=634.8
XMocp   ncp    vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=180   l=2    nf=36  ad=52.2   as=52.2   pd=380.88 ps=380.88 $ 60 uA, I_u
XMocpc  icp    vpcas ncp    VDD    sky130_fd_pr__pfet_01v8_lvt w=90    l=1    nf=18  ad=26.1   as=26.1   pd=190.44 ps=190.44
XMobuf  nbuf   vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=150   l=2    nf=30  ad=43.5   as=43.5   pd=317.4  ps=317.4 $ 50 uA, reserved
XMobufc ibuf   vpcas nbuf   VDD    sky130_fd_pr__pfet_01v8_lvt w=75    l=1    nf=15  ad=21.75  as=21.75  pd=158.7  ps=158.7

* tank replica
* A 1/20 copy of one side of the QVCO's I core: half its top tail (30x a
* 53.3/3 diode at ivco), its LVT PMOS (160/0.35) and LVT NMOS (20/0.15) pair
* devices, diode-connected, so the replica balances the two diodes as the
* core does at DC. Resize with every change there.
XMsx    xrep   vnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2   ad=2.32   as=2.32   pd=17.16  ps=17.16 $ takes back the I_d of Mdm
XMrps   prep   vns   VSS    VSS    sky130_fd_pr__nfet_01v8     w=16    l=2    nf=4   ad=4.64   as=4.64   pd=34.32  ps=34.32 $ I0/2 = ivco/20
XMrpb   prep   prep  VDD    VDD    sky130_fd_pr__pfet_01v8     w=2.67  l=3           ad=0.774  as=0.774  pd=5.92   ps=5.92 $ 1/20 of XPD
XMrt    trep   prep  VDD    VDD    sky130_fd_pr__pfet_01v8     w=40    l=3    nf=4   ad=11.6   as=11.6   pd=82.32  ps=82.32 $ 1/40 of XTI, one side
XMrpp   xrep   xrep  trep   VDD    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35        ad=2.32   as=2.32   pd=16.58  ps=16.58 $ 1/20 of XPIP
XMrep   xrep   xrep  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58 $ 1/20 of XNIP

* calibration ladder
* The ladder sits at the output levels: lb, la = xrep +- (4/3) I0 R_h.
* A diode (Md*) at I_d = I0/3 shifts each level by one V_GS to its
* follower's gate; the follower's input device (Mi*, 3x Md* at 3x the
* current) takes the same V_GS back, so vcal_x = level. lb is fed 4/3 I0
* + I_d for Mdb; la sinks 4/3 I0 + I_d, the I_d that Mda brings.
XMpr    nfr    vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=30    l=2    nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48 $ I0 for the ladder sinks
XMprc   vnr    vpcas nfr    VDD    sky130_fd_pr__pfet_01v8_lvt w=15    l=1    nf=3   ad=4.35   as=4.35   pd=31.74  ps=31.74
XMnr    vnr    vnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=24    l=2    nf=6   ad=6.96   as=6.96   pd=51.48  ps=51.48 $ 1.67 uA a finger, V_dsat near 0.12 V
XMpl    nfl    vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=50    l=2    nf=10  ad=14.5   as=14.5   pd=105.8  ps=105.8 $ 4/3 I0 + I_d into lb
XMplc   lb     vpcas nfl    VDD    sky130_fd_pr__pfet_01v8_lvt w=25    l=1    nf=5   ad=7.25   as=7.25   pd=52.9   ps=52.9
XRb11   lb     b1_1   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75   $ R_h: two strings of six R1 units
XRb12   b1_1   b1_2   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb13   b1_2   b1_3   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb14   b1_3   b1_4   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb15   b1_4   b1_5   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb16   b1_5   xrep   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb21   lb     b2_1   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb22   b2_1   b2_2   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb23   b2_2   b2_3   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb24   b2_3   b2_4   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb25   b2_4   b2_5   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRb26   b2_5   xrep   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa11   xrep   a1_1   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75   $ 3 units, averaged over 12
XRa12   a1_1   a1_2   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa13   a1_2   a1_3   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa14   a1_3   a1_4   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa15   a1_4   a1_5   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa16   a1_5   la     VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa21   xrep   a2_1   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa22   a2_1   a2_2   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa23   a2_2   a2_3   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa24   a2_3   a2_4   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa25   a2_4   a2_5   VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XRa26   a2_5   la     VSS    sky130_fd_pr__res_high_po   w=0.35  l=2.75
XMsl    la     vnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=40    l=2    nf=10  ad=11.6   as=11.6   pd=86.16  ps=86.16 $ 10 fingers of Mnr: 4/3 I0 + I_d

* level shift diodes, I_d each
* A PMOS diode under vcal_b's level; NMOS diodes over vcal_m's and vcal_a's,
* whose PMOS-input gates would fall below 0.1 V at ss_cold.
XMdb    gb     gb    lb     lb     sky130_fd_pr__pfet_01v8_lvt w=50    l=2    nf=10  ad=14.5   as=14.5   pd=105.8  ps=105.8 $ 50/2 at 3.3 uA, weak inversion
XMsdb   gb     vnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2   ad=2.32   as=2.32   pd=17.16  ps=17.16 $ I_d
XMdm    gm     gm    xrep   VSS    sky130_fd_pr__nfet_01v8_lvt w=50    l=2    nf=10  ad=14.5   as=14.5   pd=105.8  ps=105.8 $ LVT NMOS: gm stays under 1.45 V at ss_cold
XMda    ga     ga    la     VSS    sky130_fd_pr__nfet_01v8_lvt w=50    l=2    nf=10  ad=14.5   as=14.5   pd=105.8  ps=105.8
XMsdm   gm     vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=10    l=2    nf=2   ad=2.9    as=2.9    pd=21.16  ps=21.16 $ I_d
XMsda   cga    vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=10    l=2    nf=2   ad=2.9    as=2.9    pd=21.16  ps=21.16
XMsdac  ga     vpcas cga    VDD    sky130_fd_pr__pfet_01v8_lvt w=5     l=1           ad=1.45   as=1.45   pd=10.58  ps=10.58
XCgb    gb     VSS           sky130_fd_pr__cap_mim_m3_1  w=30    l=30   $ 1.8 pF holds the gate against Cgs of Mib
XCgm    gm     VSS           sky130_fd_pr__cap_mim_m3_1  w=30    l=30
XCga    ga     VSS           sky130_fd_pr__cap_mim_m3_1  w=30    l=30

* follower A: NMOS input, sinks 45 uA, sources hard
XMia    ya     ga    vcal_a VSS    sky130_fd_pr__nfet_01v8_lvt w=150   l=2    nf=30  ad=43.5   as=43.5   pd=317.4  ps=317.4 $ 3x Mda at 3x the current
XMya    cya    vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=30    l=2    nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48 $ I0
XMyac   ya     vpcas cya    VDD    sky130_fd_pr__pfet_01v8_lvt w=15    l=1    nf=3   ad=4.35   as=4.35   pd=31.74  ps=31.74
XMsha   vcal_a ya    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=30    l=1    nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48 $ shunt, 45 uA; V_SG keeps ya near ga
XMsra   vcal_a vns   VSS    VSS    sky130_fd_pr__nfet_01v8     w=176   l=2    nf=44  ad=51.04  as=51.04  pd=377.52 ps=377.52 $ 55 uA sink, for the step down from M
XCya    ya     vcal_a        sky130_fd_pr__cap_mim_m3_1  w=22    l=22   $ 1 pF Miller, splits the poles at ya and vcal_a

* follower M: NMOS input, sinks 40 uA, sources hard from cold start
XMim    ym     gm    vcal_m VSS    sky130_fd_pr__nfet_01v8_lvt w=150   l=2    nf=30  ad=43.5   as=43.5   pd=317.4  ps=317.4 $ 3x Mdm at 3x the current
XMym    ym     vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=30    l=2    nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48
XMshm   vcal_m ym    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=8   ad=11.6   as=11.6   pd=84.64  ps=84.64 $ shunt, 40 uA; weak inversion keeps ym up at ss_cold
XMsrm   vcal_m vns   VSS    VSS    sky130_fd_pr__nfet_01v8     w=160   l=2    nf=40  ad=46.4   as=46.4   pd=343.2  ps=343.2 $ 50 uA sink
XCym    ym     vcal_m        sky130_fd_pr__cap_mim_m3_1  w=22    l=22

* follower B: PMOS input, sources 70 uA for the step up from A, sinks hard
XMib    yb     gb    vcal_b vcal_b sky130_fd_pr__pfet_01v8_lvt w=150   l=2    nf=30  ad=43.5   as=43.5   pd=317.4  ps=317.4 $ 3x Mdb at 3x the current
XMyb    yb     vnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=24    l=2    nf=6   ad=6.96   as=6.96   pd=51.48  ps=51.48 $ I0
XMshb   vcal_b yb    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=80    l=0.5  nf=16  ad=23.2   as=23.2   pd=169.28 ps=169.28
XMsrb   vcal_b vpm   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=240   l=2    nf=48  ad=69.6   as=69.6   pd=507.84 ps=507.84 $ 80 uA standing
XCyb    yb     vcal_b        sky130_fd_pr__cap_mim_m3_1  w=22    l=22

* wire load estimate
Cw_pdn    PD_N    VSS 2f
Cw_pdb    pdb     VSS 2f
Cw_su     su      VSS 1f
Cw_vn     vn      VSS 3f
Cw_vp     vp      VSS 5f
Cw_ns     ns      VSS 2f
Cw_nc2    nc2     VSS 2f
Cw_ncm    ncm     VSS 2f
Cw_ncb    ncb     VSS 2f
Cw_rs1    rs1     VSS 1f
Cw_rs2    rs2     VSS 1f
Cw_rs3    rs3     VSS 1f
Cw_vy     vy      VSS 2f
Cw_vx     vx      VSS 2f
Cw_vpc    vpc     VSS 3f
Cw_rc1    rc1     VSS 1f
Cw_rc2    rc2     VSS 1f
Cw_rc3    rc3     VSS 1f
Cw_vns    vns     VSS 10f
Cw_vpm    vpm     VSS 20f
Cw_npm    npm     VSS 2f
Cw_vpcas  vpcas   VSS 20f
Cw_nvco   nvco    VSS 3f
Cw_ncml   ncml    VSS 4f
Cw_ncp    ncp     VSS 2f
Cw_nbuf   nbuf    VSS 2f
Cw_prep   prep    VSS 2f
Cw_trep   trep    VSS 2f
Cw_nfr    nfr     VSS 1f
Cw_vnr    vnr     VSS 10f
Cw_xrep   xrep    VSS 2f
Cw_gm     gm      VSS 3f
Cw_nfl    nfl     VSS 1f
Cw_lb     lb      VSS 3f
Cw_la     la      VSS 3f
Cw_gb     gb      VSS 2f
Cw_ga     ga      VSS 2f
Cw_b1_1   b1_1    VSS 1f
Cw_b1_2   b1_2    VSS 1f
Cw_b1_3   b1_3    VSS 1f
Cw_b1_4   b1_4    VSS 1f
Cw_b1_5   b1_5    VSS 1f
Cw_b2_1   b2_1    VSS 1f
Cw_b2_2   b2_2    VSS 1f
Cw_b2_3   b2_3    VSS 1f
Cw_b2_4   b2_4    VSS 1f
Cw_b2_5   b2_5    VSS 1f
Cw_a1_1   a1_1    VSS 1f
Cw_a1_2   a1_2    VSS 1f
Cw_a1_3   a1_3    VSS 1f
Cw_a1_4   a1_4    VSS 1f
Cw_a1_5   a1_5    VSS 1f
Cw_a2_1   a2_1    VSS 1f
Cw_a2_2   a2_2    VSS 1f
Cw_a2_3   a2_3    VSS 1f
Cw_a2_4   a2_4    VSS 1f
Cw_a2_5   a2_5    VSS 1f
Cw_ya     ya      VSS 2f
Cw_ym     ym      VSS 2f
Cw_yb     yb      VSS 2f
Cw_ivco   ivco    VSS 5f
Cw_icml   icml    VSS 5f
Cw_icp    icp     VSS 5f
Cw_ibuf   ibuf    VSS 5f
Cw_vca    vcal_a  VSS 5f
Cw_vcm    vcal_m  VSS 5f
Cw_vcb    vcal_b  VSS 5f
Cw_cga    cga     VSS 1f
Cw_cya    cya     VSS 1f
.ends bias
