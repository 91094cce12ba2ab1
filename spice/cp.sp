* -----------------------------------------------------------------------------
* cp.sp : 5-bit charge pump, dump amplifier and replica loop
* -----------------------------------------------------------------------------
* Icp = code x I_u, I_u = 75 uA from 60 uA into IUNIT (its diode 4/5 of a unit). Each bit is a slice of its own:
* source switch, unit array at L = 2 um (13x minimum, for flicker and output
* resistance) and a steering pair to OUT or to the dump node, every device at
* one current density. The source switches take the code and PD, so the array
* gates stay on vbn and vbp whatever the code and through standby.
* The steering switches swing rail to rail and drain into OUT or the dump
* node each through a cascode of its own (gates vcq, vcr), so neither the
* array drains nor the switch nodes follow OUT's bump: without them every
* switched node followed OUT through the on switch and took part of each
* pulse's charge back to the dump node at switch-off, and the pump delivered
* 0.60 to 0.84 of Icp x error into the filter, falling with the error. The
* dump amplifier holds the dump node at OUT. vbp comes from an eight-unit
* PMOS diode, low enough in impedance that the arrays' drain steps do not
* move it; the replica loop trims that diode's current so that a one-unit
* slice, switches and cascodes on, carries equal P and N currents at the
* voltage of OUT.
* PD high opens every source switch and every main steering switch, so OUT
* is high impedance; the dump switches keep the array drains on the dump
* node, at OUT. The bias, the diodes, the replica loop and the dump
* amplifier stay on, so vbn and vbp need not be rebuilt at wake.
.subckt cp VDD VSS UP UPB DN DNB C4 C3 C2 C1 C0 EN PD CAL CALSEL1 CALSEL0 IUNIT
+ vcal_a vcal_m vcal_b OUT

* control: pdb = not PD, en = EN and not CAL and not PD
XPpd    pdb     PD      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNpd    pdb     PD      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
XPcal   calb    CAL     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNcal   calb    CAL     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
XPen1   enb     EN      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPen2   enb     calb    VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPen3   enb     pdb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNen1   enb     EN      nen1    VSS  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58    ps=3.58
XNen2   nen1    calb    nen2    VSS  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58    ps=3.58
XNen3   nen2    pdb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58    ps=3.58
XPen    en      enb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNen    en      enb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* source switch gates: bit k on while Ck is high and PD low
XPg0a   gp0     C0      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg0b   gp0     pdb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg0a   gp0     C0      ng0     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg0b   ng0     pdb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPh0    gn0     gp0     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
XNh0    gn0     gp0     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg1a   gp1     C1      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg1b   gp1     pdb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg1a   gp1     C1      ng1     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg1b   ng1     pdb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPh1    gn1     gp1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
XNh1    gn1     gp1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg2a   gp2     C2      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg2b   gp2     pdb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg2a   gp2     C2      ng2     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg2b   ng2     pdb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPh2    gn2     gp2     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
XNh2    gn2     gp2     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg3a   gp3     C3      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg3b   gp3     pdb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg3a   gp3     C3      ng3     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg3b   ng3     pdb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPh3    gn3     gp3     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
XNh3    gn3     gp3     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg4a   gp4     C4      VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPg4b   gp4     pdb     VDD     VDD  sky130_fd_pr__pfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg4a   gp4     C4      ng4     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XNg4b   ng4     pdb     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPh4    gn4     gp4     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.5    l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
*                                                        XPh weak: the N arrays start as late as the P
*                                                        arrays, whose sources charge some 30 pF; at w=2
*                                                        the N side led and pulled dump 0.3 V down
XNh4    gn4     gp4     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* unit bias: IUNIT diode behind an always-on source switch of one unit
XNdio   IUNIT   IUNIT   nsd     VSS  sky130_fd_pr__nfet_01v8     w=32     l=2    nf=4   ad=9.28   as=9.28   pd=66.32   ps=66.32
*                                                        4/5 of an N array unit: it receives 60 uA, so a
*                                                        unit carries I_u = 75 uA
XNdsw   nsd     VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=3.2    l=0.15 nf=1   ad=0.93   as=0.93   pd=6.98    ps=6.98
*                                                        4/5 of a unit's source switch, the drop that the arrays see

* replica slice: one unit each side, both steering switches and cascodes on, node x
XPrs    prs     VSS     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58
*                                                        source switch of one unit
XPru    prd     vbp     prs     VDD  sky130_fd_pr__pfet_01v8     w=200    l=2    nf=10  ad=58     as=58     pd=405.8   ps=405.8
*                                                        P array unit on vbp
XPrw    rpc     VSS     prd     VDD  sky130_fd_pr__pfet_01v8     w=3      l=0.15 nf=1   ad=0.87   as=0.87   pd=6.58    ps=6.58
*                                                        P steering switch, gate as when on
XPrc    x       vcq     rpc     VDD  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1   ad=1.74   as=1.74   pd=12.58   ps=12.58
*                                                        P output cascode of one unit
XNrc    x       vcr     rnc     VSS  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1   ad=0.87   as=0.87   pd=6.58    ps=6.58
*                                                        N output cascode of one unit
XNrw    rnc     VDD     nrd     VSS  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58    ps=3.58
*                                                        N steering switch, gate as when on
XNru    nrd     IUNIT   nrs     VSS  sky130_fd_pr__nfet_01v8     w=40     l=2    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32
*                                                        N array unit on vbn
XNrs    nrs     VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
*                                                        source switch of one unit

* P bias: an eight-unit PMOS diode fed by eight N units holds vbp at 1/gm
* (about 80 ohm); the replica amplifier trims it by a few uA. A steering or
* power-down step that reaches the 110 pF of array gates so settles in about
* 10 ns. Four units left 5 fC a cycle at sf_cold, the amplifier alone 9 fC.
XPds    pds     VSS     VDD     VDD  sky130_fd_pr__pfet_01v8     w=128    l=0.15 nf=8   ad=18.56  as=18.56  pd=130.32  ps=130.32
*                                                        eight units of source switch, always on
XPdg    vbp     vbp     pds     VDD  sky130_fd_pr__pfet_01v8     w=1600   l=2    nf=80  ad=232    as=232    pd=1623.2  ps=1623.2
*                                                        eight P units, diode: the arrays mirror it
XNdf    vbp     IUNIT   nds     VSS  sky130_fd_pr__nfet_01v8     w=320    l=2    nf=32  ad=46.4   as=46.4   pd=329.28  ps=329.28
*                                                        eight N units feed the diode with 8 I_u
XNds    nds     VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=32     l=0.15 nf=8   ad=4.64   as=4.64   pd=34.32   ps=34.32
*                                                        eight units of source switch, always on

* amplifier bias: tails and folding sources from vbn and vbt, cascode gates
* vcn and vcp from long diodes at 3 uA
XNbp    vbt     IUNIT   VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
*                                                        6 uA, 1/10 of a unit
XPbd    vbt     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=20     l=2    nf=1   ad=5.8    as=5.8    pd=40.58   ps=40.58
*                                                        PMOS diode, 6 uA
XPcn    vcn     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=10     l=2    nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58
*                                                        3 uA
XNcn    vcn     vcn     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=4    nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
*                                                        vcn = Vgs + 0.25 V: N cascodes keep 0.25 V under them
XNcp    vcp     IUNIT   VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=2    nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
*                                                        3 uA
XPcp    vcp     vcp     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=1      l=4    nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
*                                                        vcp = VDD - Vsg - 0.3 V

* dump amplifier, a unity follower: N and P pairs cover OUT from 0.4 to 1.3 V;
* three times the replica amplifier's currents, for the gain that holds dump
* within a millivolt of OUT while the edges load it
* d: input pairs, N into the P folds, P into the N folds
XNd1    dp1     OUT     dtn     VSS  sky130_fd_pr__nfet_01v8_lvt w=30     l=1    nf=3   ad=8.7    as=8.7    pd=61.74   ps=61.74
XNd2    dp2     dump    dtn     VSS  sky130_fd_pr__nfet_01v8_lvt w=30     l=1    nf=3   ad=8.7    as=8.7    pd=61.74   ps=61.74
XNdt    dtn     IUNIT   VSS     VSS  sky130_fd_pr__nfet_01v8     w=12     l=2    nf=3   ad=3.48   as=3.48   pd=25.74   ps=25.74
*                                                        18 uA
XPd1    dn1     OUT     dtp     VDD  sky130_fd_pr__pfet_01v8_lvt w=60     l=1    nf=6   ad=17.4   as=17.4   pd=123.48  ps=123.48
XPd2    dn2     dump    dtp     VDD  sky130_fd_pr__pfet_01v8_lvt w=60     l=1    nf=6   ad=17.4   as=17.4   pd=123.48  ps=123.48
XPdt    dtp     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=60     l=2    nf=3   ad=17.4   as=17.4   pd=121.74  ps=121.74
*                                                        18 uA
* d: folded cascode, wide-swing mirror at the bottom
XPd5    dp1     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=90     l=2    nf=3   ad=26.1   as=26.1   pd=181.74  ps=181.74
*                                                        27 uA, above the N pair's 18 uA
XPd6    dp2     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=90     l=2    nf=3   ad=26.1   as=26.1   pd=181.74  ps=181.74
XPd7    do      vcp     dp1     VDD  sky130_fd_pr__pfet_01v8_lvt w=30     l=0.5  nf=3   ad=8.7    as=8.7    pd=61.74   ps=61.74
XPd8    dump    vcp     dp2     VDD  sky130_fd_pr__pfet_01v8_lvt w=30     l=0.5  nf=3   ad=8.7    as=8.7    pd=61.74   ps=61.74
XNd7    do      vcn     dn1     VSS  sky130_fd_pr__nfet_01v8     w=12     l=0.5  nf=3   ad=3.48   as=3.48   pd=25.74   ps=25.74
XNd8    dump    vcn     dn2     VSS  sky130_fd_pr__nfet_01v8     w=12     l=0.5  nf=3   ad=3.48   as=3.48   pd=25.74   ps=25.74
XNd5    dn1     do      VSS     VSS  sky130_fd_pr__nfet_01v8     w=12     l=2    nf=3   ad=3.48   as=3.48   pd=25.74   ps=25.74
XNd6    dn2     do      VSS     VSS  sky130_fd_pr__nfet_01v8     w=12     l=2    nf=3   ad=3.48   as=3.48   pd=25.74   ps=25.74
XCd     dump    VSS                  sky130_fd_pr__cap_mim_m3_1  w=50 l=50
*                                                        5 pF holds the dump node through a steering edge

* replica amplifier: sources current into vbp while x sits above OUT
* r: input pairs, N into the P folds, P into the N folds
XNr1    rp1     x       rtn     VSS  sky130_fd_pr__nfet_01v8_lvt w=10     l=1    nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58
XNr2    rp2     OUT     rtn     VSS  sky130_fd_pr__nfet_01v8_lvt w=10     l=1    nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58
XNrt    rtn     IUNIT   VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
*                                                        6 uA
XPr1    rn1     x       rtp     VDD  sky130_fd_pr__pfet_01v8_lvt w=20     l=1    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16
XPr2    rn2     OUT     rtp     VDD  sky130_fd_pr__pfet_01v8_lvt w=20     l=1    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16
XPrt    rtp     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=20     l=2    nf=1   ad=5.8    as=5.8    pd=40.58   ps=40.58
*                                                        6 uA
* r: folded cascode, wide-swing mirror at the bottom
XPr5    rp1     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=30     l=2    nf=1   ad=8.7    as=8.7    pd=60.58   ps=60.58
*                                                        9 uA, above the N pair's 6 uA
XPr6    rp2     vbt     VDD     VDD  sky130_fd_pr__pfet_01v8     w=30     l=2    nf=1   ad=8.7    as=8.7    pd=60.58   ps=60.58
XPr7    ro      vcp     rp1     VDD  sky130_fd_pr__pfet_01v8_lvt w=10     l=0.5  nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58
XPr8    vbp     vcp     rp2     VDD  sky130_fd_pr__pfet_01v8_lvt w=10     l=0.5  nf=1   ad=2.9    as=2.9    pd=20.58   ps=20.58
XNr7    ro      vcn     rn1     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.5  nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNr8    vbp     vcn     rn2     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.5  nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNr5    rn1     ro      VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNr6    rn2     ro      VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XCx     x       VSS                  sky130_fd_pr__cap_mim_m3_1  w=63 l=63
*                                                        8 pF: x is the loop's dominant pole, near 20 kHz

* N slices: 1, 2, 4, 8, 16 units, source switch, array, steering pair, each
* switch into its output through a cascode at twice its width
XNsw0   ns0     gn0     VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNa0    nd0     IUNIT   ns0     VSS  sky130_fd_pr__nfet_01v8     w=40     l=2    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32
XNm0    cnm0    gdm     nd0     VSS  sky130_fd_pr__nfet_01v8      w=1.5    l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58   ps=3.58
XNcm0   OUT     vcr     cnm0    VSS  sky130_fd_pr__nfet_01v8      w=3      l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XNx0    cnx0    gdd     nd0     VSS  sky130_fd_pr__nfet_01v8      w=1.5    l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58   ps=3.58
XNcx0   dump    vcr     cnx0    VSS  sky130_fd_pr__nfet_01v8      w=3      l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XNsw1   ns1     gn1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=8      l=0.15 nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
XNa1    nd1     IUNIT   ns1     VSS  sky130_fd_pr__nfet_01v8     w=80     l=2    nf=8   ad=23.2   as=23.2   pd=164.64  ps=164.64
XNm1    cnm1    gdm     nd1     VSS  sky130_fd_pr__nfet_01v8      w=3      l=0.15 nf=2  ad=0.87  as=0.87  pd=7.16   ps=7.16
XNcm1   OUT     vcr     cnm1    VSS  sky130_fd_pr__nfet_01v8      w=6      l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16  ps=13.16
XNx1    cnx1    gdd     nd1     VSS  sky130_fd_pr__nfet_01v8      w=3      l=0.15 nf=2  ad=0.87  as=0.87  pd=7.16   ps=7.16
XNcx1   dump    vcr     cnx1    VSS  sky130_fd_pr__nfet_01v8      w=6      l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16  ps=13.16
XNsw2   ns2     gn2     VSS     VSS  sky130_fd_pr__nfet_01v8     w=16     l=0.15 nf=4   ad=4.64   as=4.64   pd=34.32   ps=34.32
XNa2    nd2     IUNIT   ns2     VSS  sky130_fd_pr__nfet_01v8     w=160    l=2    nf=16  ad=46.4   as=46.4   pd=329.28  ps=329.28
XNm2    cnm2    gdm     nd2     VSS  sky130_fd_pr__nfet_01v8      w=6      l=0.15 nf=4  ad=1.74  as=1.74  pd=14.32  ps=14.32
XNcm2   OUT     vcr     cnm2    VSS  sky130_fd_pr__nfet_01v8      w=12     l=0.15 nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32
XNx2    cnx2    gdd     nd2     VSS  sky130_fd_pr__nfet_01v8      w=6      l=0.15 nf=4  ad=1.74  as=1.74  pd=14.32  ps=14.32
XNcx2   dump    vcr     cnx2    VSS  sky130_fd_pr__nfet_01v8      w=12     l=0.15 nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32
XNsw3   ns3     gn3     VSS     VSS  sky130_fd_pr__nfet_01v8     w=32     l=0.15 nf=8   ad=9.28   as=9.28   pd=68.64   ps=68.64
XNa3    nd3     IUNIT   ns3     VSS  sky130_fd_pr__nfet_01v8     w=320    l=2    nf=32  ad=92.8   as=92.8   pd=658.56  ps=658.56
XNm3    cnm3    gdm     nd3     VSS  sky130_fd_pr__nfet_01v8      w=12     l=0.15 nf=8  ad=3.48  as=3.48  pd=28.64  ps=28.64
XNcm3   OUT     vcr     cnm3    VSS  sky130_fd_pr__nfet_01v8      w=24     l=0.15 nf=8  ad=6.96  as=6.96  pd=52.64  ps=52.64
XNx3    cnx3    gdd     nd3     VSS  sky130_fd_pr__nfet_01v8      w=12     l=0.15 nf=8  ad=3.48  as=3.48  pd=28.64  ps=28.64
XNcx3   dump    vcr     cnx3    VSS  sky130_fd_pr__nfet_01v8      w=24     l=0.15 nf=8  ad=6.96  as=6.96  pd=52.64  ps=52.64
XNsw4   ns4     gn4     VSS     VSS  sky130_fd_pr__nfet_01v8     w=64     l=0.15 nf=16  ad=18.56  as=18.56  pd=137.28  ps=137.28
XNa4    nd4     IUNIT   ns4     VSS  sky130_fd_pr__nfet_01v8     w=640    l=2    nf=64  ad=185.6  as=185.6  pd=1317.12 ps=1317.12
XNm4    cnm4    gdm     nd4     VSS  sky130_fd_pr__nfet_01v8      w=24     l=0.15 nf=16 ad=6.96  as=6.96  pd=57.28  ps=57.28
XNcm4   OUT     vcr     cnm4    VSS  sky130_fd_pr__nfet_01v8      w=48     l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
XNx4    cnx4    gdd     nd4     VSS  sky130_fd_pr__nfet_01v8      w=24     l=0.15 nf=16 ad=6.96  as=6.96  pd=57.28  ps=57.28
XNcx4   dump    vcr     cnx4    VSS  sky130_fd_pr__nfet_01v8      w=48     l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28

* wake charge cancellers. When a slice's source switch closes, its array
* goes from cut off to saturation and its channel takes about 2/3 Cox W L
* Vov from vbp (vbn): 120 mV on each bus at tt, which dragged the dump node
* 0.5 V off OUT for 150 ns. A MOS capacitor on the same bus, its source and
* drain stepped the other way by the same bit, gives that charge back: its
* channel, at the array's overdrive, vanishes as the array's forms, in every
* corner alike. kp falls after gn rises, kn rises after kp falls, so each
* follows its array's source by about the same delay. No static current.
XPkp0   kp0     gn0     VDD     VDD  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNkp0   kp0     gn0     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPkn0   kn0     kp0     VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNkn0   kn0     kp0     VSS     VSS  sky130_fd_pr__nfet_01v8     w=1      l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XPc0    kp0     vbp     kp0     VDD  sky130_fd_pr__pfet_01v8     w=120    l=2    nf=6   ad=34.8   as=34.8   pd=243.48  ps=243.48
*                                                        0.6 of the slice's P array: 0.7 undershot vbp 24 mV
XNc0    kn0     IUNIT   kn0     VSS  sky130_fd_pr__nfet_01v8     w=24     l=2    nf=6   ad=6.96   as=6.96   pd=51.48   ps=51.48
*                                                        0.6 of the slice's N array: 0.7 overshot vbn 11 mV
XPkp1   kp1     gn1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=8      l=0.15 nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
XNkp1   kp1     gn1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=2   ad=1.16   as=1.16   pd=9.16    ps=9.16
XPkn1   kn1     kp1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=2   ad=1.16   as=1.16   pd=9.16    ps=9.16
XNkn1   kn1     kp1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=2   ad=0.58   as=0.58   pd=5.16    ps=5.16
XPc1    kp1     vbp     kp1     VDD  sky130_fd_pr__pfet_01v8     w=240    l=2    nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96
*                                                        0.6 of the slice's P array: 0.7 undershot vbp 24 mV
XNc1    kn1     IUNIT   kn1     VSS  sky130_fd_pr__nfet_01v8     w=48     l=2    nf=12  ad=13.92  as=13.92  pd=102.96  ps=102.96
*                                                        0.6 of the slice's N array: 0.7 overshot vbn 11 mV
XPkp2   kp2     gn2     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=4   ad=4.64   as=4.64   pd=34.32   ps=34.32
XNkp2   kp2     gn2     VSS     VSS  sky130_fd_pr__nfet_01v8     w=8      l=0.15 nf=4   ad=2.32   as=2.32   pd=18.32   ps=18.32
XPkn2   kn2     kp2     VDD     VDD  sky130_fd_pr__pfet_01v8     w=8      l=0.15 nf=4   ad=2.32   as=2.32   pd=18.32   ps=18.32
XNkn2   kn2     kp2     VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=4   ad=1.16   as=1.16   pd=10.32   ps=10.32
XPc2    kp2     vbp     kp2     VDD  sky130_fd_pr__pfet_01v8     w=480    l=2    nf=24  ad=139.2  as=139.2  pd=973.92  ps=973.92
*                                                        0.6 of the slice's P array: 0.7 undershot vbp 24 mV
XNc2    kn2     IUNIT   kn2     VSS  sky130_fd_pr__nfet_01v8     w=96     l=2    nf=24  ad=27.84  as=27.84  pd=205.92  ps=205.92
*                                                        0.6 of the slice's N array: 0.7 overshot vbn 11 mV
XPkp3   kp3     gn3     VDD     VDD  sky130_fd_pr__pfet_01v8     w=32     l=0.15 nf=8   ad=9.28   as=9.28   pd=68.64   ps=68.64
XNkp3   kp3     gn3     VSS     VSS  sky130_fd_pr__nfet_01v8     w=16     l=0.15 nf=8   ad=4.64   as=4.64   pd=36.64   ps=36.64
XPkn3   kn3     kp3     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=8   ad=4.64   as=4.64   pd=36.64   ps=36.64
XNkn3   kn3     kp3     VSS     VSS  sky130_fd_pr__nfet_01v8     w=8      l=0.15 nf=8   ad=2.32   as=2.32   pd=20.64   ps=20.64
XPc3    kp3     vbp     kp3     VDD  sky130_fd_pr__pfet_01v8     w=960    l=2    nf=48  ad=278.4  as=278.4  pd=1947.8  ps=1947.8
*                                                        0.6 of the slice's P array: 0.7 undershot vbp 24 mV
XNc3    kn3     IUNIT   kn3     VSS  sky130_fd_pr__nfet_01v8     w=192    l=2    nf=48  ad=55.68  as=55.68  pd=411.84  ps=411.84
*                                                        0.6 of the slice's N array: 0.7 overshot vbn 11 mV
XPkp4   kp4     gn4     VDD     VDD  sky130_fd_pr__pfet_01v8     w=64     l=0.15 nf=16  ad=18.56  as=18.56  pd=137.28  ps=137.28
XNkp4   kp4     gn4     VSS     VSS  sky130_fd_pr__nfet_01v8     w=32     l=0.15 nf=16  ad=9.28   as=9.28   pd=73.28   ps=73.28
XPkn4   kn4     kp4     VDD     VDD  sky130_fd_pr__pfet_01v8     w=32     l=0.15 nf=16  ad=9.28   as=9.28   pd=73.28   ps=73.28
XNkn4   kn4     kp4     VSS     VSS  sky130_fd_pr__nfet_01v8     w=16     l=0.15 nf=16  ad=4.64   as=4.64   pd=41.28   ps=41.28
XPc4    kp4     vbp     kp4     VDD  sky130_fd_pr__pfet_01v8     w=1920   l=2    nf=96  ad=556.8  as=556.8  pd=3895.7  ps=3895.7
*                                                        0.6 of the slice's P array: 0.7 undershot vbp 24 mV
XNc4    kn4     IUNIT   kn4     VSS  sky130_fd_pr__nfet_01v8     w=384    l=2    nf=96  ad=111.4  as=111.4  pd=823.68  ps=823.68
*                                                        0.6 of the slice's N array: 0.7 overshot vbn 11 mV

* P slices: 1, 2, 4, 8, 16 units, source switch, array, steering pair, each
* switch into its output through a cascode at twice its width
XPsw0   ps0     gp0     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58
XPa0    pd0     vbp     ps0     VDD  sky130_fd_pr__pfet_01v8     w=200    l=2    nf=10  ad=58     as=58     pd=405.8   ps=405.8
XPm0    cpm0    gum     pd0     VDD  sky130_fd_pr__pfet_01v8      w=3      l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XPcm0   OUT     vcq     cpm0    VDD  sky130_fd_pr__pfet_01v8      w=6      l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
XPx0    cpx0    gud     pd0     VDD  sky130_fd_pr__pfet_01v8      w=3      l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
XPcx0   dump    vcq     cpx0    VDD  sky130_fd_pr__pfet_01v8      w=6      l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
XPsw1   ps1     gp1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=32     l=0.15 nf=2   ad=9.28   as=9.28   pd=65.16   ps=65.16
XPa1    pd1     vbp     ps1     VDD  sky130_fd_pr__pfet_01v8     w=400    l=2    nf=20  ad=116    as=116    pd=811.6   ps=811.6
XPm1    cpm1    gum     pd1     VDD  sky130_fd_pr__pfet_01v8      w=6      l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16  ps=13.16
XPcm1   OUT     vcq     cpm1    VDD  sky130_fd_pr__pfet_01v8      w=12     l=0.15 nf=2  ad=3.48  as=3.48  pd=25.16  ps=25.16
XPx1    cpx1    gud     pd1     VDD  sky130_fd_pr__pfet_01v8      w=6      l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16  ps=13.16
XPcx1   dump    vcq     cpx1    VDD  sky130_fd_pr__pfet_01v8      w=12     l=0.15 nf=2  ad=3.48  as=3.48  pd=25.16  ps=25.16
XPsw2   ps2     gp2     VDD     VDD  sky130_fd_pr__pfet_01v8     w=64     l=0.15 nf=4   ad=18.56  as=18.56  pd=130.32  ps=130.32
XPa2    pd2     vbp     ps2     VDD  sky130_fd_pr__pfet_01v8     w=800    l=2    nf=40  ad=232    as=232    pd=1623.2  ps=1623.2
XPm2    cpm2    gum     pd2     VDD  sky130_fd_pr__pfet_01v8      w=12     l=0.15 nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32
XPcm2   OUT     vcq     cpm2    VDD  sky130_fd_pr__pfet_01v8      w=24     l=0.15 nf=4  ad=6.96  as=6.96  pd=50.32  ps=50.32
XPx2    cpx2    gud     pd2     VDD  sky130_fd_pr__pfet_01v8      w=12     l=0.15 nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32
XPcx2   dump    vcq     cpx2    VDD  sky130_fd_pr__pfet_01v8      w=24     l=0.15 nf=4  ad=6.96  as=6.96  pd=50.32  ps=50.32
XPsw3   ps3     gp3     VDD     VDD  sky130_fd_pr__pfet_01v8     w=128    l=0.15 nf=8   ad=37.12  as=37.12  pd=260.64  ps=260.64
XPa3    pd3     vbp     ps3     VDD  sky130_fd_pr__pfet_01v8     w=1600   l=2    nf=80  ad=464    as=464    pd=3246.4  ps=3246.4
XPm3    cpm3    gum     pd3     VDD  sky130_fd_pr__pfet_01v8      w=24     l=0.15 nf=8  ad=6.96  as=6.96  pd=52.64  ps=52.64
XPcm3   OUT     vcq     cpm3    VDD  sky130_fd_pr__pfet_01v8      w=48     l=0.15 nf=8  ad=13.92 as=13.92 pd=100.64 ps=100.64
XPx3    cpx3    gud     pd3     VDD  sky130_fd_pr__pfet_01v8      w=24     l=0.15 nf=8  ad=6.96  as=6.96  pd=52.64  ps=52.64
XPcx3   dump    vcq     cpx3    VDD  sky130_fd_pr__pfet_01v8      w=48     l=0.15 nf=8  ad=13.92 as=13.92 pd=100.64 ps=100.64
XPsw4   ps4     gp4     VDD     VDD  sky130_fd_pr__pfet_01v8     w=256    l=0.15 nf=16  ad=74.24  as=74.24  pd=521.28  ps=521.28
XPa4    pd4     vbp     ps4     VDD  sky130_fd_pr__pfet_01v8     w=3200   l=2    nf=160 ad=928    as=928    pd=6492.8  ps=6492.8
XPm4    cpm4    gum     pd4     VDD  sky130_fd_pr__pfet_01v8      w=48     l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
XPcm4   OUT     vcq     cpm4    VDD  sky130_fd_pr__pfet_01v8      w=96     l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28
XPx4    cpx4    gud     pd4     VDD  sky130_fd_pr__pfet_01v8      w=48     l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
XPcx4   dump    vcq     cpx4    VDD  sky130_fd_pr__pfet_01v8      w=96     l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28

* cascode gates. A slice copy at 3/4 of a unit's current holds its array
* just in triode (about 70 mV); its cascode copy runs at about six times
* the slices' current density, so the slices' switch nodes sit 0.13 V (P)
* and 0.06 V (N) lower and their arrays keep 0.30 V at tt. The cascodes
* then leave OUT from about 0.5 to 1.2 V at tt; towards the range's ends
* they fall into triode and the pump behaves as it did without them.
XPqs    qps     VSS     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=1   ad=4.64   as=4.64   pd=32.58   ps=32.58
*                                                        source switch of one unit
XPqa    qpa     vbp     qps     VDD  sky130_fd_pr__pfet_01v8     w=200    l=2    nf=10  ad=58     as=58     pd=405.8   ps=405.8
*                                                        P array unit, in triode at 3/4 of its current
XPqw    qpw     VSS     qpa     VDD  sky130_fd_pr__pfet_01v8     w=3      l=0.15 nf=1   ad=0.87   as=0.87   pd=6.58    ps=6.58
*                                                        P steering switch of one unit, on
XPqc    vcq     vcq     qpw     VDD  sky130_fd_pr__pfet_01v8     w=0.7    l=0.15 nf=1   ad=0.203  as=0.203  pd=1.98    ps=1.98
*                                                        cascode copy, diode: 0.7 um for the current a slice carries in 4.5 um
XNqf    vcq     IUNIT   qns     VSS  sky130_fd_pr__nfet_01v8     w=30     l=2    nf=3   ad=8.7    as=8.7    pd=61.74   ps=61.74
*                                                        3/4 of an N unit
XNqs    qns     VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=3      l=0.15 nf=1   ad=0.87   as=0.87   pd=6.58    ps=6.58
XPqd    VDD     vcq     VDD     VDD  sky130_fd_pr__pfet_01v8     w=240    l=4    nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96
*                                                        8 pF: holds vcq through the slices' edges
XNrs2   rns     VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=4      l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
*                                                        source switch of one unit
XNra    rna     IUNIT   rns     VSS  sky130_fd_pr__nfet_01v8     w=40     l=2    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32
*                                                        N array unit, in triode at 3/4 of its current
XNrw2   rnw     VDD     rna     VSS  sky130_fd_pr__nfet_01v8     w=1.5    l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58    ps=3.58
*                                                        N steering switch of one unit, on
XNrc2   vcr     vcr     rnw     VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
*                                                        cascode copy, diode at the kit's least width
XPrf    vcr     vbp     rps     VDD  sky130_fd_pr__pfet_01v8     w=150    l=2    nf=15  ad=43.5   as=43.5   pd=303.6   ps=303.6
*                                                        3/4 of a P unit
XPrs2   rps     VSS     VDD     VDD  sky130_fd_pr__pfet_01v8     w=12     l=0.15 nf=1   ad=3.48   as=3.48   pd=24.58   ps=24.58
XNrd    VSS     vcr     VSS     VSS  sky130_fd_pr__nfet_01v8     w=240    l=4    nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96
*                                                        8 pF: holds vcr through the slices' edges

* steering gates. Each pfd output drives one NAND of one size, and each
* pair's main and dump gates come through identical chains from UP and UPB
* (DN and DNB), so the chains' delays drop out of the pulse widths. A pair
* makes before it breaks, so its array drain never floats, but only by 20 to
* 35 ps at mid-swing (tt): while both switches of a pair conduct, the
* array's current divides between them by their thresholds and node
* voltages, which move with supply and temperature. With on-edges three
* times faster than off-edges the overlaps were 50 to 80 ps, and the net
* charge at zero error ran from -15 fC at 1.71 V, -40 C to +17 fC at
* 1.89 V, 125 C with any process (make pump-crossings, doc/failures.md).
* The driver sizes below hold it within -6.3 to +6.8 fC, a settled phase
* error under 4.2 ps, over tt, ss and ff at both supplies and temperature
* extremes, at lock points from 0.78 to 0.95 V.
* P main: NAND(UP, en), inverter, driver
XPum1   um1     UP      VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPum2   um1     en      VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNum1   um1     UP      num1    VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNum2   num1    en      VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPum3   um2     um1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNum3   um2     um1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPum4   gum     um2     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=2   ad=4.64   as=4.64   pd=33.16   ps=33.16
*                                                        P main off-edge, as strong as its on-edge: at 8 the
*                                                        P main switches let go 81 ps after the dump ones came
*                                                        on (tt, mid-swing), at 16 31 ps
XNum4   gum     um2     VSS     VSS  sky130_fd_pr__nfet_01v8     w=7.25   l=0.15 nf=1   ad=2.1025 as=2.1025 pd=15.08   ps=15.08
*                                                        P main on-edge: each 0.5 um moves the net charge
*                                                        about +3 to +4 fC at every crossing; 7.25 centres it
* P dump: the same from UPB, the enable input tied high; UPB holds it on
* while EN is low, so the array drains stay on the dump node in standby
XPud1   ud1     UPB     VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPud2   ud1     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNud1   ud1     UPB     nud1    VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNud2   nud1    VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPud3   ud2     ud1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=4      l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
XNud3   ud2     ud1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPud4   gud     ud2     VDD     VDD  sky130_fd_pr__pfet_01v8     w=16     l=0.15 nf=2   ad=4.64   as=4.64   pd=33.16   ps=33.16
*                                                        P dump off-edge, as strong as its on-edge
XNud4   gud     ud2     VSS     VSS  sky130_fd_pr__nfet_01v8     w=8      l=0.15 nf=1   ad=2.32   as=2.32   pd=16.58   ps=16.58
* delay match: the P chains have one stage more than the N chains, so the
* N switches turned on and off about 22 ps before the P switches. With the
* filter on OUT (C2 0.49 pF) the N-first edges bounced OUT by some 20 mV
* while array drains were switched: with pfd, pump and filter driven at zero
* phase error (code 19, OUT 0.82 V) that left +9 fC a cycle at tt, against
* -3 fC with OUT held, and +14 fC at ss_hot. An always-on transmission gate
* in front of each N chain takes up that stage.
XNtgd   dnd     VDD     DN      VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
*                                                        0.42/0.84 um, about one inverter's delay into a NAND input: the loop
*                                                        bench's settling run settles within 5 ps at tt, ss_hot and ff_cold;
*                                                        at 0.6 um it held 4.8 to 5.4 ps off (doc/failures.md)
XPtgd   dnd     VSS     DN      VDD  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1   ad=0.2436 as=0.2436 pd=2.26    ps=2.26
XNtgdb  dnbd    VDD     DNB     VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
*                                                        the same in front of the N dump chain
XPtgdb  dnbd    VSS     DNB     VDD  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15 nf=1   ad=0.2436 as=0.2436 pd=2.26    ps=2.26
* N main: NAND(DN, en), driver
XPdm1   dm1     dnd     VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPdm2   dm1     en      VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNdm1   dm1     dnd     ndm1    VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNdm2   ndm1    en      VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPdm3   gdm     dm1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=7      l=0.15 nf=1   ad=2.03   as=2.03   pd=14.58   ps=14.58
*                                                        N main on-edge: at 14.5 it raced the P switches on,
*                                                        and the net charge moved 32 fC from 1.71 V, -40 C to
*                                                        1.89 V, 125 C (tt); with the sizes here 4 to 5 fC
XNdm3   gdm     dm1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2.5    l=0.15 nf=1   ad=0.725  as=0.725  pd=5.58    ps=5.58
*                                                        N main off-edge, near the on-edge's strength
* N dump: the same from DNB
XPdd1   dd1     dnbd    VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPdd2   dd1     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNdd1   dd1     dnbd    ndd1    VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XNdd2   ndd1    VDD     VSS     VSS  sky130_fd_pr__nfet_01v8     w=2      l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XPdd3   gdd     dd1     VDD     VDD  sky130_fd_pr__pfet_01v8     w=6      l=0.15 nf=1   ad=1.74   as=1.74   pd=12.58   ps=12.58
*                                                        N dump on-edge
XNdd3   gdd     dd1     VSS     VSS  sky130_fd_pr__nfet_01v8     w=8      l=0.15 nf=1   ad=2.32   as=2.32   pd=16.58   ps=16.58
*                                                        N dump off-edge: at 3 the N dump switches let go 50 ps
*                                                        after the main ones came on (tt, mid-swing), at 8 24 ps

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
Cw_pd_in   PD      VSS 3f
Cw_cal     CAL     VSS 3f
Cw_calsel1 CALSEL1 VSS 2f
Cw_calsel0 CALSEL0 VSS 2f
Cw_iunit   IUNIT   VSS 30f
Cw_vcal_a  vcal_a  VSS 5f
Cw_vcal_m  vcal_m  VSS 5f
Cw_vcal_b  vcal_b  VSS 5f
Cw_out     OUT     VSS 30f
Cw_dump    dump    VSS 20f
Cw_vbp     vbp     VSS 30f
Cw_x       x       VSS 5f
Cw_vbt     vbt     VSS 5f
Cw_gum     gum     VSS 15f
Cw_gud     gud     VSS 15f
Cw_gdm     gdm     VSS 10f
Cw_gdd     gdd     VSS 10f
Cw_pd0     pd0     VSS 3f
Cw_pd1     pd1     VSS 5f
Cw_pd2     pd2     VSS 8f
Cw_pd3     pd3     VSS 15f
Cw_pd4     pd4     VSS 25f
Cw_nd0     nd0     VSS 2f
Cw_nd1     nd1     VSS 3f
Cw_nd2     nd2     VSS 5f
Cw_nd3     nd3     VSS 8f
Cw_nd4     nd4     VSS 15f
Cw_en      en      VSS 3f
Cw_enb     enb     VSS 3f
Cw_pdb     pdb     VSS 5f
Cw_um1     um1     VSS 2f
Cw_ud1     ud1     VSS 2f
Cw_dm1     dm1     VSS 3f
Cw_dd1     dd1     VSS 3f
Cw_dnd     dnd     VSS 2f
Cw_dnbd    dnbd    VSS 2f
Cw_um2     um2     VSS 3f
Cw_ud2     ud2     VSS 3f
Cw_cpm0     cpm0     VSS 2f
Cw_cpm1     cpm1     VSS 3f
Cw_cpm2     cpm2     VSS 4f
Cw_cpm3     cpm3     VSS 6f
Cw_cpm4     cpm4     VSS 10f
Cw_cpx0     cpx0     VSS 2f
Cw_cpx1     cpx1     VSS 3f
Cw_cpx2     cpx2     VSS 4f
Cw_cpx3     cpx3     VSS 6f
Cw_cpx4     cpx4     VSS 10f
Cw_cnm0     cnm0     VSS 2f
Cw_cnm1     cnm1     VSS 3f
Cw_cnm2     cnm2     VSS 4f
Cw_cnm3     cnm3     VSS 6f
Cw_cnm4     cnm4     VSS 10f
Cw_cnx0     cnx0     VSS 2f
Cw_cnx1     cnx1     VSS 3f
Cw_cnx2     cnx2     VSS 4f
Cw_cnx3     cnx3     VSS 6f
Cw_cnx4     cnx4     VSS 10f
Cw_rpc     rpc     VSS 2f
Cw_rnc     rnc     VSS 2f
Cw_vcq     vcq     VSS 20f
Cw_vcr     vcr     VSS 20f
.ends cp
