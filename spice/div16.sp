* -----------------------------------------------------------------------------
* div16.sp : TSPC ripple divide-by-16 released in its clock
* -----------------------------------------------------------------------------
* Four TSPC toggle stages in a ripple: each is clocked by the output of the
* one before, so OUT follows CLK by four stage delays, and the taps S0..S2
* are delayed to switch with S3 so that S3..S0 form one valid word a cycle.
* RSTB low forces the count 7 (S3..S0 = 0111, OUT high) at once. The release
* REL comes from cap16 already in CLK's time (section Wake of the
* architecture); the falling-edge stage y takes it, so stage 0 is freed while
* CLK is low and counts from the next CLK rising edge: OUT's first rising
* edge is launched by the 10th CLK rising edge after the falling edge that
* takes REL, 16 cycles after the CLK rising edge whose delayed copy in cap16
* found REF high. While REL is low, gb is held high and y low, so y stays
* quiet while the release is armed.
* Nodes a, b and qb of each stage are dynamic for half a period of their own
* clock; in reset every node is held static, with CLK running or stopped.
.subckt div16 VDD VSS CLK RSTB REL S3 S2 S1 S0 OUT

* release input: x = not REL (cap16 clears REL while RSTB is low)
XF1p     x      REL    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one light gate pair on REL's wire
XF1n     x      REL    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ x falls fast: REL is taken at the next CLK falling edge at ss_cold

* release stage: falling-edge TSPC, y = x sampled, inverted (y = REL)
XF2n1    gna    x      VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input stack
XF2n2    ga     CLK    gna    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked input gate
XF2p1    ga     x      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up
XF2n3    gb     CLK    gnr    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ predischarge
XF2n6    gnr    REL    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ opens while REL low
XF2p6    gb     REL    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds gb high, so y low, while REL low (armed or reset)
XF2p2    gb     ga     gpb    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack
XF2p3    gpb    CLK    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack
XF2n4    y      gb     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output pull-down
XF2p4    y      CLK    gpd    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ clock next to y; y rises before r2
XF2p5    gpd    gb     VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ output pull-up, drives stage 0 reset

* reset drive: RST = not(RSTB and y), RSTN its complement
XGp1     RST    RSTB   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, RST falls first on release
XGp2     RST    y      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ nand, light load on y
XGn1     RST    RSTB   gns    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ nand stack, drives 3 gates and RSTN
XGn2     gns    y      VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ nand stack
XRp1     RSTN   RST    VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ drives 3 weak gates, not critical
XRn1     RSTN   RST    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ half the PMOS

* stage 0: CLK / 2, preset qb0 low (S0 = 1)
X0p1     pa0    qb0    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ input stack, a0 rises within half a cycle
X0p2     a0     CLK    pa0    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ clocked input gate
X0n1     a0     qb0    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
X0p3     b0     CLK    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge
X0n2     b0     a0     nb0    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ evaluate stack of three
X0n3     nb0    CLK    nr0    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ evaluate stack of three
X0n7     nr0    y      VSS    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ opens in reset, so b0 stays high
X0p7     b0     y      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds b0 high in reset
X0p4     qb0    b0     VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pull-up, the ripple edge; 15 fF load
X0n4     qb0    CLK    nd0    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ clock next to qb0, falls in T/2
X0n5     nd0    b0     VSS    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ output pull-down
X0n6     qb0    RST    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset low, weak: only fights leakage

* stage 1: qb0 / 2, preset qb1 low (S1 = 1)
X1p1     pa1    qb1    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ input stack
X1p2     a1     qb0    pa1    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clocked input gate
X1n1     a1     qb1    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
X1p3     b1     qb0    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, light load on qb0 precharge
X1n2     b1     a1     nb1    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
X1n3     nb1    qb0    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
X1p4     qb1    b1     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up, the ripple edge
X1n4     qb1    qb0    nd1    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clock next to qb1
X1n5     nd1    b1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output pull-down
X1n6     qb1    RST    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset low, weak: pull-up off as b1 is precharged, clock qb0 low

* stage 2: qb1 / 2, preset qb2 low (S2 = 1)
X2p1     pa2    qb2    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ input stack
X2p2     a2     qb1    pa2    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clocked input gate
X2n1     a2     qb2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
X2p3     b2     qb1    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ precharge
X2n2     b2     a2     nb2    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack
X2n3     nb2    qb1    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack
X2p4     qb2    b2     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ output pull-up, the ripple edge
X2n4     qb2    qb1    nd2    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clock next to qb2
X2n5     nd2    b2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output pull-down
X2n6     qb2    RST    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset low, weak: pull-up off as b2 is precharged, clock qb1 low

* stage 3: qb2 / 2, preset qb3 high (S3 = 0)
X3p1     pa3    qb3    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ input stack
X3p2     a3     qb2    pa3    VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clocked input gate
X3n1     a3     qb3    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
X3p3     b3     qb2    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ precharge
X3n2     b3     a3     nb3    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack
X3n3     nb3    qb2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack
X3p4     qb3    b3     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ output pull-up
X3n4     qb3    qb2    nd3    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clock next to qb3
X3n5     nd3    b3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output pull-down
X3p6     qb3    RSTN   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset high, weak: pull-down off as clock qb2 is low, b3 precharged

* state taps, each pair about one stage delay
* S0: three stage delays
XT0ap1   t0am   qb0    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ like b falling: min size, slow
XT0an1   t0am   qb0    t0as   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as in evaluate
XT0an2   t0as   VDD    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT0ap2   t0a    t0am   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ like qb rising
XT0an3   t0a    t0am   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XT0bp1   t0bm   t0a    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ like b falling: min size, slow
XT0bn1   t0bm   t0a    t0bs   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as in evaluate
XT0bn2   t0bs   VDD    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT0bp2   t0b    t0bm   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ like qb rising
XT0bn3   t0b    t0bm   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XT0cp1   t0cm   t0b    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ like b falling: min size, slow
XT0cn1   t0cm   t0b    t0cs   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as in evaluate
XT0cn2   t0cs   VDD    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT0cp2   t0c    t0cm   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ like qb rising
XT0cn3   t0c    t0cm   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XS0p     S0     t0c    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output: 3 fF logic input plus wire
XS0n     S0     t0c    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* S1: two stage delays
XT1ap1   t1am   qb1    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ like b falling: min size, slow
XT1an1   t1am   qb1    t1as   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as in evaluate
XT1an2   t1as   VDD    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT1ap2   t1a    t1am   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ like qb rising
XT1an3   t1a    t1am   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XT1bp1   t1bm   t1a    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ like b falling: min size, slow
XT1bn1   t1bm   t1a    t1bs   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as in evaluate
XT1bn2   t1bs   VDD    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT1bp2   t1b    t1bm   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ like qb rising
XT1bn3   t1b    t1bm   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XS1p     S1     t1b    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as S0
XS1n     S1     t1b    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* S2: one stage delay
XT2ap1   t2am   qb2    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ like b falling: min size, slow
XT2an1   t2am   qb2    t2as   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as in evaluate
XT2an2   t2as   VDD    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT2ap2   t2a    t2am   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ like qb rising
XT2an3   t2a    t2am   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XS2p     S2     t2a    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as S0
XS2n     S2     t2a    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* S3 and feedback output
* The PFD compares FB at VDD/2 against a sharp REF, so FB gets a driver
* chain of its own; a slow FB top half shows up as static phase offset.
XS3p     S3     qb3    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ drives the OUT inverter
XS3n     S3     qb3    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS
XOAp     oa     S3     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ light load on S3
XOAn     oa     S3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS
XOBp     ob     oa     VDD    VDD sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper x3
XOBn     ob     oa     VSS    VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.51  as=0.51  pd=4.08 ps=4.08 $ half the PMOS
XOp      OUT    ob     VDD    VDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=0.87  as=0.87  pd=12.58 ps=12.58 nf=4 $ FB edge as fast as REF's into the pfd and wire
XOn      OUT    ob     VSS    VSS sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 nf=2 $ half the PMOS

* wire load estimate
Cw_clk   CLK    VSS    4f
Cw_rstb  RSTB   VSS    2f
Cw_rel   REL    VSS    1f
Cw_x     x      VSS    1f
Cw_gna   gna    VSS    0.5f
Cw_ga    ga     VSS    1f
Cw_gb    gb     VSS    1f
Cw_gpb   gpb    VSS    0.5f
Cw_y     y      VSS    1f
Cw_gpd   gpd    VSS    0.5f
Cw_gnr   gnr    VSS    0.5f
Cw_gns   gns    VSS    0.5f
Cw_rstn  RSTN   VSS    4f
Cw_rst   RST    VSS    4f
Cw_pa0   pa0    VSS    0.5f
Cw_a0    a0     VSS    1f
Cw_b0    b0     VSS    1f
Cw_nb0   nb0    VSS    0.5f
Cw_nr0   nr0    VSS    0.5f
Cw_nd0   nd0    VSS    0.5f
Cw_qb0   qb0    VSS    2f
Cw_pa1   pa1    VSS    0.5f
Cw_a1    a1     VSS    1f
Cw_b1    b1     VSS    1f
Cw_nb1   nb1    VSS    0.5f
Cw_nd1   nd1    VSS    0.5f
Cw_qb1   qb1    VSS    2f
Cw_pa2   pa2    VSS    0.5f
Cw_a2    a2     VSS    1f
Cw_b2    b2     VSS    1f
Cw_nb2   nb2    VSS    0.5f
Cw_nd2   nd2    VSS    0.5f
Cw_qb2   qb2    VSS    2f
Cw_pa3   pa3    VSS    0.5f
Cw_a3    a3     VSS    1f
Cw_b3    b3     VSS    1f
Cw_nb3   nb3    VSS    0.5f
Cw_nd3   nd3    VSS    0.5f
Cw_qb3   qb3    VSS    2f
Cw_t0am  t0am   VSS    1f
Cw_t0as  t0as   VSS    0.5f
Cw_t0a   t0a    VSS    1f
Cw_t0bm  t0bm   VSS    1f
Cw_t0bs  t0bs   VSS    0.5f
Cw_t0b   t0b    VSS    1f
Cw_t0cm  t0cm   VSS    1f
Cw_t0cs  t0cs   VSS    0.5f
Cw_t0c   t0c    VSS    1f
Cw_t1am  t1am   VSS    1f
Cw_t1as  t1as   VSS    0.5f
Cw_t1a   t1a    VSS    1f
Cw_t1bm  t1bm   VSS    1f
Cw_t1bs  t1bs   VSS    0.5f
Cw_t1b   t1b    VSS    1f
Cw_t2am  t2am   VSS    1f
Cw_t2as  t2as   VSS    0.5f
Cw_t2a   t2a    VSS    1f
Cw_s0    S0     VSS    2f
Cw_s1    S1     VSS    2f
Cw_s2    S2     VSS    2f
Cw_s3    S3     VSS    2f
Cw_oa    oa     VSS    1f
Cw_ob    ob     VSS    1f
Cw_out   OUT    VSS    5f
.ends div16
