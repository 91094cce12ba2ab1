* -----------------------------------------------------------------------------
* qvco.sp : current-reuse back-gate-coupled LC quadrature VCO
* -----------------------------------------------------------------------------
.subckt qvco VDD VSS IP IN QP QN VTUNE B4 B3 B2 B1 B0 IBIAS PD

* power-down inverter
XPDP   pdb    PD     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ drives the two feet and the 4 pF MIM
XPDN   pdb    PD     VSS    VSS    sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* bias input and mirror
* The mirror and the shared tail gate stay biased through power-down, and
* power-down opens the pair feet instead. The tails sit near the edge of
* triode, so their gates carry about 84 pF and take charge from pbias
* whenever the pair sources move: the reference's gm must settle that node
* within tens of ns, or the tank frequency drifts for hundreds of ns after a
* start.
* The mirror also gives the tails a current that falls with temperature
* (review Q6): XRBD lifts XBM's gate about 0.1 V above the diode's own Vgs,
* a step that counts for less as the diode's overdrive grows with heat, so
* the qvco's current falls from 6.68 mA at -40 C to 4.85 mA at 125 C at tt
* (5.72 at 27 C, 6.24 before). The swing then shrinks as the PMOS pairs'
* threshold falls, and their capacitance rises less (doc/failures.md, the
* drift).
XBD    IBIAS  IBIAS  ibs    VSS    sky130_fd_pr__nfet_01v8     w=16    l=1    nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32  $ 100 uA diode, Vgs near 0.7 V above the 0.1 V of XRBD
XRBD   ibs    VSS    VSS    sky130_fd_pr__res_high_po w=1 l=3          $ about 1k: the temperature law; longer took more current at 27 C and no less drift at ss
XBM    pbias  IBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=26    l=1    nf=9  ad=7.54   as=7.54   pd=57.8   ps=57.8   $ 26, was 80: with XRBD's lift about 440 uA into the tail reference at 27 C, 8% under the old
XPD    pbias  pbias  VDD    VDD    sky130_fd_pr__pfet_01v8     w=266.5 l=3    nf=25 ad=77.3   as=77.3   pd=550    ps=550    $ one reference for both tails; about 500 uA settles pbias in 35 ns (180 ns at 100 uA)
XCB    pbias  VDD    sky130_fd_pr__cap_mim_m3_1 w=14 l=14              $ 0.4 pF keeps tank ripple off the shared tail gate
XCK    pdb    pbias  sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5          $ 4 pF: returns the 0.1 V that the tails' drain step takes off pbias at release

* top tails
* Each tail is one device of its total width, so the kit draws its mismatch
* for the real area; the two are interdigitated when drawn. A 1% tail
* mismatch moves the quadrature by about 3 deg (amplitude to phase), so the
* tails are long standard-Vt devices at a high overdrive, about 0.1% apart;
* at ss_hot they sit at the edge of saturation.
XTI    topi   pbias  VDD    VDD    sky130_fd_pr__pfet_01v8     w=1600  l=3    nf=160 ad=464   as=464   pd=3250   ps=3250   $ x6 of the reference: 2.7 mA at 27 C, I tank
XTQ    topq   pbias  VDD    VDD    sky130_fd_pr__pfet_01v8     w=1600  l=3    nf=160 ad=464   as=464   pd=3250   ps=3250   $ x6 of the reference: 2.7 mA at 27 C, Q tank
XCTI   topi   VSS    sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35        $ 1.6 pF, AC ground at the pair sources
XCTQ   topq   VSS    sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35

* I core
XPIP   IP     IN     topi   wip    sky130_fd_pr__pfet_01v8_lvt w=110   l=0.35 nf=11 ad=31.9   as=31.9   pd=227    ps=227     $ 110, was 160: their C rises with heat as their Vt falls, so less of it; 100 lost quadrature at ff_cold; LVT, L the kit's least
XPIN   IN     IP     topi   win    sky130_fd_pr__pfet_01v8_lvt w=110   l=0.35 nf=11 ad=31.9   as=31.9   pd=227    ps=227
XNIP   IP     IN     footi  VSS    sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15 nf=8  ad=11.6   as=11.6   pd=85.22  ps=85.22   $ 40, was 20: the gain the PMOS gave up; its C falls with heat; LVT holds the tank CM near 0.65 V
XNIN   IN     IP     footi  VSS    sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15 nf=8  ad=11.6   as=11.6   pd=85.22  ps=85.22
XCFIA  IP     IN     sky130_fd_pr__cap_mim_m3_1 w=3.4  l=3.4           $ 25 fF: puts back the PMOS C given up, band 16 where it was (schematic); flat in heat
XCFIB  IN     IP     sky130_fd_pr__cap_mim_m3_1 w=3.4  l=3.4           $ its twin the other way round, so each node has one bottom plate

* Q core
XPQP   QP     QN     topq   wqp    sky130_fd_pr__pfet_01v8_lvt w=110   l=0.35 nf=11 ad=31.9   as=31.9   pd=227    ps=227
XPQN   QN     QP     topq   wqn    sky130_fd_pr__pfet_01v8_lvt w=110   l=0.35 nf=11 ad=31.9   as=31.9   pd=227    ps=227
XNQP   QP     QN     footq  VSS    sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15 nf=8  ad=11.6   as=11.6   pd=85.22  ps=85.22
XNQN   QN     QP     footq  VSS    sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15 nf=8  ad=11.6   as=11.6   pd=85.22  ps=85.22
XCFQA  QP     QN     sky130_fd_pr__cap_mim_m3_1 w=3.4  l=3.4
XCFQB  QN     QP     sky130_fd_pr__cap_mim_m3_1 w=3.4  l=3.4

* pair feet
* Power-down opens the tanks here, not at the tail gate, so that the tails
* are at full current within a few ns of release.
XFTI   footi  pdb    VSS    VSS    sky130_fd_pr__nfet_01v8     w=120   l=0.15 nf=24 ad=34.8   as=34.8   pd=253.9  ps=253.9  $ about 4 ohm: 11 mV at 2.7 mA
XFTQ   footq  pdb    VSS    VSS    sky130_fd_pr__nfet_01v8     w=120   l=0.15 nf=24 ad=34.8   as=34.8   pd=253.9  ps=253.9

* back-gate coupling
* The series resistor lags the well drive, which gives the Q-lags-I mode the
* larger loop gain; without it both quadrature modes can persist. Its value
* also sets the load that the coupling path puts on the driving tank, so its
* mismatch detunes that tank: it is wide and long, with heads under 10%.
XKCIP  QP     kip    sky130_fd_pr__cap_mim_m3_1 w=42.5 l=42.5          $ 3.6 pF, several times the well's capacitance
XKRIP  kip    wip    VSS    sky130_fd_pr__res_high_po w=40 l=9.85     $ 91 ohm, 8.6 of it heads: the lag that selects Q lagging I
XKCIN  QN     kin    sky130_fd_pr__cap_mim_m3_1 w=42.5 l=42.5
XKRIN  kin    win    VSS    sky130_fd_pr__res_high_po w=40 l=9.85
XKCQP  IN     kqp    sky130_fd_pr__cap_mim_m3_1 w=42.5 l=42.5
XKRQP  kqp    wqp    VSS    sky130_fd_pr__res_high_po w=40 l=9.85
XKCQN  IP     kqn    sky130_fd_pr__cap_mim_m3_1 w=42.5 l=42.5
XKRQN  kqn    wqn    VSS    sky130_fd_pr__res_high_po w=40 l=9.85

* well bias
* The wells sit about 0.2 V above the pair sources, so the well swing leaves
* every source and drain junction below 0.3 V of forward bias at 125 C.
XWPI   wui    PD     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ opens the divider in power-down, 10 mV drop
XWPQ   wuq    PD     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XWBIU  wui    wbi    VSS    sky130_fd_pr__res_high_po_0p35 l=3.82       $ divider puts the wells above the pair sources; 2.5k halves settle it in 20 ns
XWBID  wbi    topi   VSS    sky130_fd_pr__res_high_po_0p35 l=3.82
XWBQU  wuq    wbq    VSS    sky130_fd_pr__res_high_po_0p35 l=3.82
XWBQD  wbq    topq   VSS    sky130_fd_pr__res_high_po_0p35 l=3.82
XWRIP  wip    wbi    VSS    sky130_fd_pr__res_high_po_0p35 l=4.70       $ 5k to the divider: the well's DC settles in 20 ns with 3.6 pF
XWRIN  win    wbi    VSS    sky130_fd_pr__res_high_po_0p35 l=4.70
XWRQP  wqp    wbq    VSS    sky130_fd_pr__res_high_po_0p35 l=4.70
XWRQN  wqn    wbq    VSS    sky130_fd_pr__res_high_po_0p35 l=4.70

* well reset after release
* Release drops the tank common mode by about 1 V, and the coupling and
* varactor MIMs drag the wells and wbi with it. Through the divider and the
* 5k feeds they take about 50 ns to return, and the amplitude with them. For
* 25 ns after release a delayed copy of PD ties the wells to the divider and
* switches in a stiffer one of about the same ratio.
XRDL   PD     pdd    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49      $ 38k
XCDL   pdd    VSS    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4          $ 1 pF: 38 ns, 25 ns to the inverter's threshold
XSHP   shn    pdd    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XSHN   shn    pdd    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XFUI   wfi    shn    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 0.5k on, open outside the reset
XFRIU  wfi    wbi    VSS    sky130_fd_pr__res_high_po w=1 l=0.52       $ 0.55k halves, a ninth of the divider's
XFRID  wbi    wfli   VSS    sky130_fd_pr__res_high_po w=1 l=0.52
XFLI   wfli   shn    topi   VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XFUQ   wfq    shn    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XFRQU  wfq    wbq    VSS    sky130_fd_pr__res_high_po w=1 l=0.52
XFRQD  wbq    wflq   VSS    sky130_fd_pr__res_high_po w=1 l=0.52
XFLQ   wflq   shn    topq   VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSWIP  wip    shn    wbi    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1.1k on, 5 fF off: equal on all four wells
XSWIN  win    shn    wbi    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSWQP  wqp    shn    wbq    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSWQN  wqn    shn    wbq    VDD    sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* fine tune
* Each tank reaches VTUNE through its own resistor. A shared varactor node
* carries 2f ripple between the tanks and pulls them in phase, so each
* resistor ends on a MIM that shunts the ripple. The resistors are small so
* that the loop sees VTUNE through a pole above 15 f_c: R_feed/2 times
* C_VTUNE, the MIMs included. The gates are AC-coupled and biased from the
* well divider, which centres the C-V near VTUNE = 0.9 V; at the tank common
* mode it would sit near 0.2 V.
XRTI   VTUNE  vti    VSS    sky130_fd_pr__res_high_po w=1 l=1.2        $ 0.77k, 0.90k at ss_hot: pole 160 MHz at 2.2 pF
XRTQ   VTUNE  vtq    VSS    sky130_fd_pr__res_high_po w=1 l=1.2
XCTVI  vti    VSS    sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65        $ 0.5 pF: 2f ripple at vti 20x below the tank's
XCTVQ  vtq    VSS    sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XVCIP  IP     vgip   sky130_fd_pr__cap_mim_m3_1 w=24 l=24              $ 1.2 pF, 5x the varactor's Cmax
XVRIP  vgip   wbi    VSS    sky130_fd_pr__res_high_po_0p35 l=4.26     $ 5k, the varactor gate sits at the divider
XVIP   vti    vgip   vti    VSS    sky130_fd_pr__nfet_01v8     w=48    l=0.5  nf=12 ad=13.92  as=13.92  pd=103    ps=103    $ inversion mode, Kvco 270 MHz/V at vcal_m in band 16
XVCIN  IN     vgin   sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XVRIN  vgin   wbi    VSS    sky130_fd_pr__res_high_po_0p35 l=4.26
XVIN   vti    vgin   vti    VSS    sky130_fd_pr__nfet_01v8     w=48    l=0.5  nf=12 ad=13.92  as=13.92  pd=103    ps=103
XVCQP  QP     vgqp   sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XVRQP  vgqp   wbq    VSS    sky130_fd_pr__res_high_po_0p35 l=4.26
XVQP   vtq    vgqp   vtq    VSS    sky130_fd_pr__nfet_01v8     w=48    l=0.5  nf=12 ad=13.92  as=13.92  pd=103    ps=103
XVCQN  QN     vgqn   sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XVRQN  vgqn   wbq    VSS    sky130_fd_pr__res_high_po_0p35 l=4.26
XVQN   vtq    vgqn   vtq    VSS    sky130_fd_pr__nfet_01v8     w=48    l=0.5  nf=12 ad=13.92  as=13.92  pd=103    ps=103

* bank drivers
XB4P   b4n    B4     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slow control, minimum
XB4N   b4n    B4     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XB3P   b3n    B3     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XB3N   b3n    B3     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XB2P   b2n    B2     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XB2N   b2n    B2     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XB1P   b1n    B1     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XB1N   b1n    B1     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XB0P   b0n    B0     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XB0N   b0n    B0     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* I bank, binary
XI4CA  IP     i4a    sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33     $ 16 units in one MIM of their area
XI4CB  IN     i4b    sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
XI4S   i4a    B4     i4b    VSS    sky130_fd_pr__nfet_01v8     w=48    l=0.15 nf=16 ad=13.92  as=13.92  pd=105.3  ps=105.3
XI4RA  i4a    b4n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49      $ 38k, far above the unit's reactance
XI4RB  i4b    b4n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI3CA  IP     i3a    sky130_fd_pr__cap_mim_m3_1 w=7.97 l=7.97     $ 8 units
XI3CB  IN     i3b    sky130_fd_pr__cap_mim_m3_1 w=7.97 l=7.97
XI3S   i3a    B3     i3b    VSS    sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=8  ad=6.96   as=6.96   pd=52.64  ps=52.64
XI3RA  i3a    b3n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI3RB  i3b    b3n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI2CA  IP     i2a    sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59      $ 4 units
XI2CB  IN     i2b    sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
XI2S   i2a    B2     i2b    VSS    sky130_fd_pr__nfet_01v8     w=12    l=0.15 nf=4  ad=3.48   as=3.48   pd=26.32  ps=26.32
XI2RA  i2a    b2n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI2RB  i2b    b2n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI1CA  IP     i1a    sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91      $ 2 units
XI1CB  IN     i1b    sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91
XI1S   i1a    B1     i1b    VSS    sky130_fd_pr__nfet_01v8     w=6     l=0.15 nf=2  ad=1.74   as=1.74   pd=13.16  ps=13.16
XI1RA  i1a    b1n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI1RB  i1b    b1n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI0CA  IP     i0a    sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72          $ unit 16.5 fF with the kit's edge growth
XI0CB  IN     i0b    sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
XI0S   i0a    B0     i0b    VSS    sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ switch Q about 40 at 4 GHz
XI0RA  i0a    b0n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XI0RB  i0b    b0n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49

* Q bank, binary
XQ4CA  QP     q4a    sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
XQ4CB  QN     q4b    sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
XQ4S   q4a    B4     q4b    VSS    sky130_fd_pr__nfet_01v8     w=48    l=0.15 nf=16 ad=13.92  as=13.92  pd=105.3  ps=105.3
XQ4RA  q4a    b4n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ4RB  q4b    b4n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ3CA  QP     q3a    sky130_fd_pr__cap_mim_m3_1 w=7.97 l=7.97
XQ3CB  QN     q3b    sky130_fd_pr__cap_mim_m3_1 w=7.97 l=7.97
XQ3S   q3a    B3     q3b    VSS    sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=8  ad=6.96   as=6.96   pd=52.64  ps=52.64
XQ3RA  q3a    b3n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ3RB  q3b    b3n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ2CA  QP     q2a    sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
XQ2CB  QN     q2b    sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
XQ2S   q2a    B2     q2b    VSS    sky130_fd_pr__nfet_01v8     w=12    l=0.15 nf=4  ad=3.48   as=3.48   pd=26.32  ps=26.32
XQ2RA  q2a    b2n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ2RB  q2b    b2n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ1CA  QP     q1a    sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91
XQ1CB  QN     q1b    sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91
XQ1S   q1a    B1     q1b    VSS    sky130_fd_pr__nfet_01v8     w=6     l=0.15 nf=2  ad=1.74   as=1.74   pd=13.16  ps=13.16
XQ1RA  q1a    b1n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ1RB  q1b    b1n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ0CA  QP     q0a    sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
XQ0CB  QN     q0b    sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
XQ0S   q0a    B0     q0b    VSS    sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQ0RA  q0a    b0n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49
XQ0RB  q0b    b0n    VSS    sky130_fd_pr__res_high_po_0p35 l=35.49

.ends qvco
