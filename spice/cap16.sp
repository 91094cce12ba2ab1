* -----------------------------------------------------------------------------
* cap16.sp : count gate retimed into div16's clock, div16's state captured
* -----------------------------------------------------------------------------
* The logic opens and closes its count gate GATE on REF/2 edges. cap16 retimes
* GATE into div16's 2 GHz clock CLK and holds in C3..C0 the state S3..S0 that
* stands at the CLK falling edge that moves the retimed gate GATE2, so that
* the logic's count word 16 x (FB count) + state is taken at one 2 GHz edge at
* each end of the window, whatever the phase of GATE against CLK.
*
* The state is sampled on a clock of its own. S3..S0 move 0.6 to 1.4 cycles
* after each CLK rising edge over the corners (div16 bench: 293 to 386 ps at
* ff_cold, 397 to 503 at tt, 545 to 685 at ss_hot), so the state that stands
* at a CLK falling edge is stable, at every corner, only from 185 to 293 ps
* after the rising edge before it: no edge of CLK, buffered or not, leaves a
* flop's aperture clear of S3..S0 at both ss_hot and ff_cold (doc/failures.md).
* ckd is CLK through a replica of div16's clock-to-tap delay, four stages as
* div16's taps, so its falling edge lands in the middle of the state's stable
* time at every corner: 390 ps after the CLK falling edge at ff_cold, 520 at
* tt, 710 at ss_hot: the taps' mean delay plus about the capture mux's.
*
* The gate pipeline stays on CLK falling edges (local buffer ckb, ck) and picks
* the ckd edge that takes the word. Its choice crosses into ckd through a latch
* that is open while ckd is low, so the select stands while the capture
* masters are open and moves only while they are closed; the latch's closing
* edge is half a cycle before the capture edge, where the select's low cycle
* is at every corner. Every flop is a C2MOS master-slave stage (a TSPC stage
* glitched at ss_hot, doc/failures.md).
*   gs1, gs2  GATE sampled at each ck falling edge, twice  (synchronisers)
*   g3, g4    gs2 delayed by one and two edges; g4n = g3n sampled by a twin of
*             g4, so that g4 and g4n move together on the same edge
*   g5        g4 one edge later; GATE2 = g5 buffered       (the retimed gate)
*   xl        g3 xnor g4, low for the cycle after the edge that moves g3; taken
*             from stages 3 and 4, which hold settled levels even when GATE
*             meets gs1's aperture. Its low cycle ends on a falling flop output
*             whichever way GATE moved (g4n from A4's twin, or g4) and starts
*             on g3 or g3n rising, so its width and place hardly depend on
*             GATE's direction (with an inverter for g4n it ran 160 ps longer
*             for a rising GATE at ss_hot)
*   wb, lo    xl through one replica-like stage and two inverters, then the
*             latch: lo = not wb while ckd is low, held while ckd is high;
*             load = lo buffered, loadn its complement
*   capture   y3..y0 = not(S3..S0 while load, else C3..C0), an AOI22 a bit;
*             h3..h0 = y3..y0 at each ckd falling edge; C3..C0 = not h3..h0
* With f the CLK falling edge that moves g5, load is high while the capture
* masters are open before the ckd falling edge that is the CLK falling edge
* before f delayed by the replica; that edge takes the state launched by the
* CLK rising edge before f, the one that stands at f. The capture flops take
* their own word back while load is low, so C3..C0 are refreshed every cycle
* and stand for the whole count window: the state at GATE2's rising edge while
* GATE2 is high, the state at its falling edge while GATE2 is low.
*
* Coherent count word: the logic copies its FB-domain Gray counts (the count
* of FB rising edges and its copy at FB falling edges) on GATE2's edges, and
* reads the count that is stable at the captured state: the rising count
* for states 4 to 11, the falling-edge copy (plus one for states 0 to 3)
* otherwise. FB moves at least three CLK cycles away from those states, so
* the copy taken a clock-to-output delay after the capturing edge and the
* state that stands at that edge make one word, 16 x count + C; both ends of
* the window are taken the same way, and their difference is the number of
* CLK cycles the gate was open.
*
* Ports and timing
*   VDD VSS  1.8 V supply
*   CLK      div16's clock, 2 GHz CMOS from the c2c buffer (div16's CLK net)
*   GATE     count gate from the logic, REF/2 domain, asynchronous to CLK;
*            each level held for many CLK cycles
*   S3..S0   div16's state, moving 0.6 to 1.4 cycles after each CLK rising
*            edge (figures above)
*   GATE2    GATE retimed: moves 4 to 6 CLK falling edges after GATE (5 to 6
*            at ss_hot), a clock-to-output delay after the edge; clocks the
*            logic's copy of its FB counts
*   C3..C0   S3..S0 as they stand at the CLK falling edge that moves GATE2;
*            they move within half a CLK cycle of GATE2 (before it at tt and
*            ff_cold, after it at ss_hot) and stand until its next edge while
*            CLK runs
* The logic reads C3..C0 and its copied counts through its own
* synchroniser once it has seen GATE2 follow GATE for two REF/2 cycles.
* Every flop's nodes, and lo, are dynamic for half a CLK period: CLK must run
* for C3..C0 to stand, and nothing is to be read in the first eight CLK
* cycles after CLK starts.
.subckt cap16 VDD VSS CLK GATE S3 S2 S1 S0 GATE2 C3 C2 C1 C0

* local clock buffer for the gate pipeline: one light input on div16's CLK
* net; ckb and ck to the six falling-edge flops, ckb also into the replica
XB1p     ckb    CLK    VDD    VDD    sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ drives ck's inverter, six flop gate pairs and the replica, about 30 fF
XB1n     ckb    CLK    VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS
XB2p     ck     ckb    VDD    VDD    sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ drives six flop gate pairs, about 28 fF; as strong as XB1, so ck trails ckb by one light stage
XB2n     ck     ckb    VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

* replica of div16's clock-to-tap delay: ckd = CLK delayed, ckdb its
* complement. Four stages as div16's taps (a minimum inverter with a stack
* of two NMOS, then an inverter), each switching on its slow edge for the
* CLK falling edge, as div16's b nodes do for the rising one: ckd falls
* 390 ps after CLK at ff_cold, 520 at tt, 710 at ss_hot
XT1p1    t1m    ckb    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as div16's tap: minimum, slow
XT1n1    t1m    ckb    t1s    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two, as div16's evaluate stack
XT1n2    t1s    VDD    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XT1p2    t1     t1m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ as div16's tap, like qb rising
XT1n3    t1     t1m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XT2p1    t2m    t1     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT2n1    t2m    t1     t2s    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT2n2    t2s    VDD    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT2p2    t2     t2m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ as T1
XT2n3    t2     t2m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT3p1    t3m    t2     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT3n1    t3m    t2     t3s    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT3n2    t3s    VDD    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT3p2    t3     t3m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ as T1
XT3n3    t3     t3m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as T1
XT4p1    t4m    t3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as T1, twice as wide: t4m drives the output inverter
XT4n1    t4m    t3     t4s    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as T1, as wide
XT4n2    t4s    VDD    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as T1, as wide
XT4p2    t4     t4m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ drives ckd's inverter, 4.5 um of gate
XT4n3    t4     t4m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS
XCDp     ckd    t4     VDD    VDD    sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ drives ckdb's inverter, the latch and four flop gate pairs, about 27 fF
XCDn     ckd    t4     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS
XCBp     ckdb   ckd    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the latch and four flop gate pairs, about 19 fF; trails ckd by one stage
XCBn     ckdb   ckd    VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ half the PMOS

* synchroniser 1: gs1 = GATE sampled at each ck falling edge
XA1ap1   a1au   GATE   VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master input stack, light load on the driving net
XA1ap2   a1m    ckb    a1au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master clocked pull-up, open while ck high
XA1an2   a1m    ck     a1ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master clocked pull-down, open while ck high
XA1an1   a1ae   GATE   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input stack
XA1bp1   a1bu   a1m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ slave input stack, drives the next stage in half a cycle
XA1bp2   gs1    ck     a1bu   VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ slave clocked pull-up, open while ck low
XA1bn2   gs1    ckb    a1be   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave clocked pull-down, open while ck low
XA1bn1   a1be   a1m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input stack

* synchroniser 2: gs2 = gs1 sampled
XA2ap1   a2au   gs1    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA2ap2   a2m    ckb    a2au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA2an2   a2m    ck     a2ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA2an1   a2ae   gs1    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA2bp1   a2bu   a2m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA2bp2   gs2    ck     a2bu   VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA2bn2   gs2    ckb    a2be   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XA2bn1   a2be   a2m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1

* stage 3: g3 = gs2 sampled; g3n its complement, for the XNOR and A4c
XA3ap1   a3au   gs2    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ master input stack, wider than A1: a full swing in half a cycle at ss_cold
XA3ap2   a3m    ckb    a3au   VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ master clocked pull-up, as wide
XA3an2   a3m    ck     a3ae   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master clocked pull-down, as wide
XA3an1   a3ae   gs2    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master input stack, as wide
XA3bp1   a3bu   a3m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ slave input stack, wide PMOS: rises about as fast as it falls
XA3bp2   g3     ck     a3bu   VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ slave clocked pull-up, as wide
XA3bn2   g3     ckb    a3be   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave clocked pull-down, as A1
XA3bn1   a3be   a3m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input stack, as A1
XI3p     g3n    g3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one gate pair and A4c's master: light load on g3
XI3n     g3n    g3     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS

* stage 4, both rails: g4 = g3 and g4n = g3n sampled by twin flops, so that
* the XNOR's two inputs that end its low cycle both fall, whichever way
* GATE moved
XA4ap1   a4au   g3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A3
XA4ap2   a4m    ckb    a4au   VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A3
XA4an2   a4m    ck     a4ae   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3
XA4an1   a4ae   g3     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3
XA4bp1   a4bu   a4m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as A3
XA4bp2   g4     ck     a4bu   VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as A3
XA4bn2   g4     ckb    a4be   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3
XA4bn1   a4be   a4m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3
XA4cap1  a4cau  g3n    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A3, twin of A4
XA4cap2  a4cm   ckb    a4cau  VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A3, twin of A4
XA4can2  a4cm   ck     a4cae  VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3, twin of A4
XA4can1  a4cae  g3n    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3, twin of A4
XA4cbp1  a4cbu  a4cm   VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as A3, twin of A4
XA4cbp2  g4n    ck     a4cbu  VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as A3, twin of A4
XA4cbn2  g4n    ckb    a4cbe  VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3, twin of A4
XA4cbn1  a4cbe  a4cm   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A3, twin of A4

* stage 5: g5 = g4 sampled; GATE2 = g5 through two inverters (static drive)
XA5ap1   a5au   g4     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA5ap2   a5m    ckb    a5au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA5an2   a5m    ck     a5ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA5an1   a5ae   g4     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA5bp1   a5bu   a5m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA5bp2   g5     ck     a5bu   VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA5bn2   g5     ckb    a5be   VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XA5bn1   a5be   a5m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XG1p     g5n    g5     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one gate pair: the flop's node sees a light load
XG1n     g5n    g5     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XG2p     GATE2  g5n    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the logic's clock buffer and wire: sharp edge
XG2n     GATE2  g5n    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS

* select: xl = g3 xnor g4 = not(g3.g4n + g3n.g4), low in the cycle after the
* edge that moves g3, as an AOI22; g3 and g4 move on edges a cycle apart,
* so xl has no glitch. wb = xl through a replica-like stage and two
* inverters; lo = not wb, passed while ckd is low and held while it is
* high; load (lo buffered) and loadn, both static, stand while the capture
* masters are open
XXn1     xl     g3     xn1    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two, twice the minimum
XXn2     xn1    g4n    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two
XXn3     xl     g3n    xn2    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two
XXn4     xn2    g4     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two
XXp1     xp1    g3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ series pair of parallel PMOS, wide: xl rises with its falling inputs
XXp2     xp1    g4n    VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ series pair of parallel PMOS
XXp3     xl     g3n    xp1    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ series pair of parallel PMOS
XXp4     xl     g4     xp1    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ series pair of parallel PMOS
XW1p1    w1m    xl     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ delay stage as a replica tap: puts wb's low cycle across the latch's closing edge
XW1n1    w1m    xl     w1s    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two
XW1n2    w1s    VDD    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate tied high, always on
XW1p2    w1     w1m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ second inverter of the stage
XW1n3    w1     w1m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XWIp     w1n    w1     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one gate pair
XWIn     w1n    w1     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XWBp     wb     w1n    VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ sharp edge into the latch
XWBn     wb     w1n    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS
XLTp1    ltu    wb     VDD    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ latch input stack, wide: lo swings early in its half cycle at ss_cold
XLTp2    lo     ckd    ltu    VDD    sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ clocked pull-up, open while ckd low
XLTn2    lo     ckdb   lte    VSS    sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ clocked pull-down, open while ckd low
XLTn1    lte    wb     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ latch input stack, as wide
XLAp     loadn  lo     VDD    VDD    sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ drives four AOI gate pairs and load's inverter, about 23 fF
XLAn     loadn  lo     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS
XLBp     load   loadn  VDD    VDD    sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ drives four AOI gate pairs, about 17 fF
XLBn     load   loadn  VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

* bit 3: y3 = not(S3.load + C3.loadn), an AOI22; C2MOS master-slave on
* ckd, h3 = y3 at each ckd falling edge; C3 = not h3 (static). While
* load is low the flop takes its own word back, so C3 is refreshed every
* cycle and stands
XM3n1    y3     S3     y3a    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ S3 branch, stack of two: S3 sees one light gate pair
XM3n2    y3a    load   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ S3 branch, open while load
XM3n3    y3     C3     y3b    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ hold branch, stack of two
XM3n4    y3b    loadn  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ hold branch, open while load is low
XM3p1    y3c    S3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XM3p2    y3c    load   VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XM3p3    y3     C3     y3c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XM3p4    y3     loadn  y3c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XR3ap1   r3au   y3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master input stack: half a cycle to settle, light clock load
XR3ap2   r3m    ckdb   r3au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master clocked pull-up, open while ckd high
XR3an2   r3m    ckd    r3ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master clocked pull-down, open while ckd high
XR3an1   r3ae   y3     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input stack
XR3bp1   r3bu   r3m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave input stack, drives one inverter
XR3bp2   h3     ckd    r3bu   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave clocked pull-up, open while ckd low
XR3bn2   h3     ckdb   r3be   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave clocked pull-down, open while ckd low
XR3bn1   r3be   r3m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input stack
XO3p     C3     h3     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ logic input, wire and the AOI's hold branch
XO3n     C3     h3     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS

* bit 2, as bit 3
XM2n1    y2     S2     y2a    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM2n2    y2a    load   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM2n3    y2     C2     y2b    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM2n4    y2b    loadn  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM2p1    y2c    S2     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM2p2    y2c    load   VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM2p3    y2     C2     y2c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM2p4    y2     loadn  y2c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR2ap1   r2au   y2     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR2ap2   r2m    ckdb   r2au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR2an2   r2m    ckd    r2ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR2an1   r2ae   y2     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR2bp1   r2bu   r2m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR2bp2   h2     ckd    r2bu   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR2bn2   h2     ckdb   r2be   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR2bn1   r2be   r2m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XO2p     C2     h2     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XO2n     C2     h2     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS

* bit 1, as bit 3
XM1n1    y1     S1     y1a    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM1n2    y1a    load   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM1n3    y1     C1     y1b    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM1n4    y1b    loadn  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM1p1    y1c    S1     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM1p2    y1c    load   VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM1p3    y1     C1     y1c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM1p4    y1     loadn  y1c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR1ap1   r1au   y1     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR1ap2   r1m    ckdb   r1au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR1an2   r1m    ckd    r1ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR1an1   r1ae   y1     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR1bp1   r1bu   r1m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR1bp2   h1     ckd    r1bu   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR1bn2   h1     ckdb   r1be   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR1bn1   r1be   r1m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XO1p     C1     h1     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XO1n     C1     h1     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS

* bit 0, as bit 3
XM0n1    y0     S0     y0a    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM0n2    y0a    load   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM0n3    y0     C0     y0b    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM0n4    y0b    loadn  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XM0p1    y0c    S0     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM0p2    y0c    load   VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM0p3    y0     C0     y0c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XM0p4    y0     loadn  y0c    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR0ap1   r0au   y0     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR0ap2   r0m    ckdb   r0au   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR0an2   r0m    ckd    r0ae   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR0an1   r0ae   y0     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR0bp1   r0bu   r0m    VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR0bp2   h0     ckd    r0bu   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR0bn2   h0     ckdb   r0be   VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR0bn1   r0be   r0m    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XO0p     C0     h0     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XO0n     C0     h0     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS

* wire load estimate
Cw_clk    CLK    VSS    2f
Cw_gate   GATE   VSS    1f
Cw_ckb    ckb    VSS    5f
Cw_ck     ck     VSS    5f
Cw_ckd    ckd    VSS    7f
Cw_ckdb   ckdb   VSS    7f
Cw_gs1    gs1    VSS    1f
Cw_gs2    gs2    VSS    1f
Cw_g3     g3     VSS    1.5f
Cw_g3n    g3n    VSS    1f
Cw_g4     g4     VSS    1.5f
Cw_g4n    g4n    VSS    1f
Cw_g5     g5     VSS    1f
Cw_g5n    g5n    VSS    1f
Cw_gate2  GATE2  VSS    2f
Cw_xl     xl     VSS    1f
Cw_t1m    t1m    VSS    1f
Cw_t1s    t1s    VSS    0.5f
Cw_t1     t1     VSS    1f
Cw_t2m    t2m    VSS    1f
Cw_t2s    t2s    VSS    0.5f
Cw_t2     t2     VSS    1f
Cw_t3m    t3m    VSS    1f
Cw_t3s    t3s    VSS    0.5f
Cw_t3     t3     VSS    1f
Cw_t4m    t4m    VSS    1f
Cw_t4s    t4s    VSS    0.5f
Cw_t4     t4     VSS    1f
Cw_a1m    a1m    VSS    1f
Cw_a1au   a1au   VSS    0.5f
Cw_a1ae   a1ae   VSS    0.5f
Cw_a1bu   a1bu   VSS    0.5f
Cw_a1be   a1be   VSS    0.5f
Cw_a2m    a2m    VSS    1f
Cw_a2au   a2au   VSS    0.5f
Cw_a2ae   a2ae   VSS    0.5f
Cw_a2bu   a2bu   VSS    0.5f
Cw_a2be   a2be   VSS    0.5f
Cw_a3m    a3m    VSS    1f
Cw_a3au   a3au   VSS    0.5f
Cw_a3ae   a3ae   VSS    0.5f
Cw_a3bu   a3bu   VSS    0.5f
Cw_a3be   a3be   VSS    0.5f
Cw_a4m    a4m    VSS    1f
Cw_a4au   a4au   VSS    0.5f
Cw_a4ae   a4ae   VSS    0.5f
Cw_a4bu   a4bu   VSS    0.5f
Cw_a4be   a4be   VSS    0.5f
Cw_a4cm   a4cm   VSS    1f
Cw_a4cau  a4cau  VSS    0.5f
Cw_a4cae  a4cae  VSS    0.5f
Cw_a4cbu  a4cbu  VSS    0.5f
Cw_a4cbe  a4cbe  VSS    0.5f
Cw_a5m    a5m    VSS    1f
Cw_a5au   a5au   VSS    0.5f
Cw_a5ae   a5ae   VSS    0.5f
Cw_a5bu   a5bu   VSS    0.5f
Cw_a5be   a5be   VSS    0.5f
Cw_xn1    xn1    VSS    0.5f
Cw_xn2    xn2    VSS    0.5f
Cw_xp1    xp1    VSS    0.5f
Cw_w1m    w1m    VSS    1f
Cw_w1s    w1s    VSS    0.5f
Cw_w1     w1     VSS    1f
Cw_w1n    w1n    VSS    1f
Cw_wb     wb     VSS    1f
Cw_ltu    ltu    VSS    0.5f
Cw_lte    lte    VSS    0.5f
Cw_lo     lo     VSS    1f
Cw_loadn  loadn  VSS    3f
Cw_load   load   VSS    3f
Cw_y3     y3     VSS    1f
Cw_y3a    y3a    VSS    0.5f
Cw_y3b    y3b    VSS    0.5f
Cw_y3c    y3c    VSS    0.5f
Cw_r3m    r3m    VSS    1f
Cw_r3au   r3au   VSS    0.5f
Cw_r3ae   r3ae   VSS    0.5f
Cw_r3bu   r3bu   VSS    0.5f
Cw_r3be   r3be   VSS    0.5f
Cw_h3     h3     VSS    1f
Cw_c3     C3     VSS    1f
Cw_y2     y2     VSS    1f
Cw_y2a    y2a    VSS    0.5f
Cw_y2b    y2b    VSS    0.5f
Cw_y2c    y2c    VSS    0.5f
Cw_r2m    r2m    VSS    1f
Cw_r2au   r2au   VSS    0.5f
Cw_r2ae   r2ae   VSS    0.5f
Cw_r2bu   r2bu   VSS    0.5f
Cw_r2be   r2be   VSS    0.5f
Cw_h2     h2     VSS    1f
Cw_c2     C2     VSS    1f
Cw_y1     y1     VSS    1f
Cw_y1a    y1a    VSS    0.5f
Cw_y1b    y1b    VSS    0.5f
Cw_y1c    y1c    VSS    0.5f
Cw_r1m    r1m    VSS    1f
Cw_r1au   r1au   VSS    0.5f
Cw_r1ae   r1ae   VSS    0.5f
Cw_r1bu   r1bu   VSS    0.5f
Cw_r1be   r1be   VSS    0.5f
Cw_h1     h1     VSS    1f
Cw_c1     C1     VSS    1f
Cw_y0     y0     VSS    1f
Cw_y0a    y0a    VSS    0.5f
Cw_y0b    y0b    VSS    0.5f
Cw_y0c    y0c    VSS    0.5f
Cw_r0m    r0m    VSS    1f
Cw_r0au   r0au   VSS    0.5f
Cw_r0ae   r0ae   VSS    0.5f
Cw_r0bu   r0bu   VSS    0.5f
Cw_r0be   r0be   VSS    0.5f
Cw_h0     h0     VSS    1f
Cw_c0     C0     VSS    1f
.ends cap16
