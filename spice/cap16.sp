* -----------------------------------------------------------------------------
* cap16.sp : count gate retimed into div16's clock, div16's state captured
* -----------------------------------------------------------------------------
* The logic opens and closes its count gate GATE on REF/2 edges. cap16 retimes
* GATE into div16's 2 GHz clock CLK and takes div16's state S3..S0 at the
* same CLK edge that moves the retimed gate GATE2, so that the logic's count
* word 16 x (FB count) + state is taken at one 2 GHz edge at each end of the
* window, whatever the phase of GATE against CLK.
*
* S3..S0 move after CLK rising edges (div16's stages are rising-edge TSPC;
* its taps switch with S3, 0.8 to 1.4 cycles later at 2 GHz over the
* corners), so every flop here is a falling-edge C2MOS master-slave stage,
* clocked half a cycle away from the edge that launches the state, through
* a local two-inverter clock buffer (ckb, ck). C2MOS rather than TSPC: a
* TSPC stage's output glitched by 0.8 V at ss_hot when it should hold low,
* which upset the synchroniser and the load pipeline (doc/failures.md).
*   gs1 = GATE      at each ck falling edge              (synchroniser 1)
*   gs2 = gs1       one edge later                       (synchroniser 2)
*   g3  = gs2       one edge later; GATE2 = g3 buffered  (the retimed gate)
*   rank 1: q3..q0  = S3..S0 at every ck falling edge, no mux in front, so
*           its setup is the flop's own
*   ln1, ln2: gs1 xnor gs2 delayed by two flops; load = not ln2 is high for
*           the cycle after the edge that moves GATE2, changing on ck edges
*   rank 2: h3..h0 = not q3..q0 at the end of that cycle, else their own
*           value again; C3..C0 = not h3..h0
* Rank 2 takes its own value back through a transmission-gate mux while
* load is low, so C3..C0 are refreshed every cycle and stand for the whole
* count window: the state at GATE2's rising edge while GATE2 is high, the
* state at its falling edge while GATE2 is low. C3..C0 move one CLK cycle
* after GATE2.
*
* Coherent count word: the logic copies its FB-domain Gray counts (the count
* of FB rising edges and its copy at FB falling edges) on GATE2's edges, and
* reads the count that is stable at the captured state: the rising count
* for states 4 to 11, the falling-edge copy (plus one for states 0 to 3)
* otherwise. FB moves at least three CLK cycles away from those states, so
* the copy taken a clock-to-output delay after the capturing edge and the
* state taken at that edge make one word, 16 x count + C; both ends of the
* window are taken the same way, and their difference is the number of CLK
* cycles the gate was open.
*
* Ports and timing
*   VDD VSS  1.8 V supply
*   CLK      div16's clock, 2 GHz CMOS from the c2c buffer (div16's CLK net)
*   GATE     count gate from the logic, REF/2 domain, asynchronous to CLK;
*            each level held for many CLK cycles
*   S3..S0   div16's state, moving 0.8 to 1.4 cycles after each CLK rising
*            edge (div16 bench at 2 GHz: 397 to 503 ps at tt, 545 to 685 at
*            ss_hot, 293 to 386 at ff_cold)
*   GATE2    GATE retimed: moves 2 to 4 CLK falling edges after GATE, a
*            clock-to-output delay after the edge; clocks the logic's copy
*            of its FB counts
*   C3..C0   S3..S0 taken at the CLK falling edge that moves GATE2; they
*            move one CLK cycle after GATE2 and stand until its next edge
*            while CLK runs
* The logic reads C3..C0 and its copied counts through its own
* synchroniser once it has seen GATE2 follow GATE for two REF/2 cycles.
* Every flop's nodes are dynamic for half a CLK period: CLK must run for
* C3..C0 to stand, and nothing is to be read in the first four CLK cycles
* after CLK starts.
.subckt cap16 VDD VSS CLK GATE S3 S2 S1 S0 GATE2 C3 C2 C1 C0

* local clock buffer: one light input on div16's CLK net, ckb and ck to the
* 13 flops; its delay follows the corner as div16's taps do
XB1p     ckb    CLK    VDD    VDD sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ drives ck's inverter and 13 flop gate pairs, about 45 fF, in 40 ps at ss_hot
XB1n     ckb    CLK    VSS    VSS sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ half the PMOS
XB2p     ck     ckb    VDD    VDD sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ drives 13 flop gate pairs, about 35 fF, edges matched to ckb
XB2n     ck     ckb    VSS    VSS sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ half the PMOS

* synchroniser 1: gs1 = GATE sampled
XA1p1    a1u    GATE   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master input stack, light load on the driving net
XA1p2    a1m    ckb    a1u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master clocked pull-up, open while ck high
XA1n2    a1m    ck     a1d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master clocked pull-down, open while ck high
XA1n1    a1d    GATE   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input stack
XA1p3    a1v    a1m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ slave input stack, drives the next stage and a gate pair in half a cycle
XA1p4    gs1    ck     a1v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ slave clocked pull-up, open while ck low
XA1n4    gs1    ckb    a1e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave clocked pull-down, open while ck low
XA1n3    a1e    a1m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ slave input stack

* synchroniser 2: gs2 = gs1 sampled
XA2p1    a2u    gs1    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA2p2    a2m    ckb    a2u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA2n2    a2m    ck     a2d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA2n1    a2d    gs1    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA2p3    a2v    a2m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA2p4    gs2    ck     a2v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA2n4    gs2    ckb    a2e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XA2n3    a2e    a2m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1

* stage 3: g3 = gs2 sampled; GATE2 through two inverters (static drive)
XA3p1    a3u    gs2    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA3p2    a3m    ckb    a3u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XA3n2    a3m    ck     a3d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA3n1    a3d    gs2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XA3p3    a3v    a3m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA3p4    g3     ck     a3v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XA3n4    g3     ckb    a3e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XA3n3    a3e    a3m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XG1p     g3n    g3     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one gate pair: the flop's node sees a light load
XG1n     g3n    g3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XG2p     GATE2  g3n    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the logic's clock buffer and wire: sharp edge
XG2n     GATE2  g3n    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS

* xl = gs1 xnor gs2 (low when GATE moved between the last two edges), as
* an AOI22: xl = not(gs1.gs2n + gs1n.gs2); one flop input to drive
XI1p     gs1n   gs1    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the AOI, one gate pair
XI1n     gs1n   gs1    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XI2p     gs2n   gs2    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ complement for the AOI, one gate pair
XI2n     gs2n   gs2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XXn1     xl     gs1    xn1    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two, twice the minimum
XXn2     xn1    gs2n   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two
XXn3     xl     gs1n   xn2    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two
XXn4     xn2    gs2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two
XXp1     xp1    gs1    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XXp2     xp1    gs2n   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XXp3     xl     gs1n   xp1    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS
XXp4     xl     gs2    xp1    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pair of parallel PMOS

* load pipeline: ln1 = xl one edge late (low in the cycle whose end moves
* GATE2, where rank 1 takes S3..S0); ln2 one edge later, and load its
* complement (high in the cycle whose end loads rank 2 with rank 1's word)
XL1p1    l1u    xl     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XL1p2    l1m    ckb    l1u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XL1n2    l1m    ck     l1d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XL1n1    l1d    xl     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XL1p3    l1v    l1m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XL1p4    ln1    ck     l1v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XL1n4    ln1    ckb    l1e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XL1n3    l1e    l1m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XL2p1    l2u    ln1    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XL2p2    l2m    ckb    l2u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XL2n2    l2m    ck     l2d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XL2n1    l2d    ln1    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XL2p3    l2v    l2m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XL2p4    ln2    ck     l2v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XL2n4    ln2    ckb    l2e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XL2n3    l2e    l2m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XLAp     load   ln2    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ drives four pass gates and an inverter
XLAn     load   ln2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS
XLBp     loadn  load   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ drives four pass gates
XLBn     loadn  load   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ half the PMOS

* bit 3, rank 1: S3 sampled at every ck falling edge, no mux before it so
* that its setup is the flop's own; q3n its static complement
* rank 2: rank 1's word while load, else its own again; C3 = not h3
XR3p1    r3u    S3     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ master input stack, wider for a short setup (ss_hot)
XR3p2    r3m    ckb    r3u    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ master clocked pull-up, as wide
XR3n2    r3m    ck     r3d    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master clocked pull-down, as wide
XR3n1    r3d    S3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ master input stack, as wide
XR3p3    r3v    r3m    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave input stack
XR3p4    q3     ck     r3v    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave clocked pull-up, open while ck low
XR3n4    q3     ckb    r3e    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave clocked pull-down, open while ck low
XR3n3    r3e    r3m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input stack
XQ3p     q3n    q3     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static copy: drives one pass gate
XQ3n     q3n    q3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS
XM3sn    d3     load   q3n    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate from rank 1, minimum
XM3sp    d3     loadn  q3n    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate, passes the high level
XM3cn    d3     loadn  k3     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold path: rank 2's own value back
XM3cp    d3     load   k3     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold path, high level
XH3p1    h3u    d3     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XH3p2    h3m    ckb    h3u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as A1
XH3n2    h3m    ck     h3d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XH3n1    h3d    d3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as A1
XH3p3    h3v    h3m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XH3p4    h3     ck     h3v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as A1
XH3n4    h3     ckb    h3e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XH3n3    h3e    h3m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as A1
XO3p     C3     h3     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic input, wire and the hold inverter
XO3n     C3     h3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS
XK3p     k3     C3     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hold path: C3 complemented back to the mux
XK3n     k3     C3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* bit 2, as bit 3
XR2p1    r2u    S2     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR2p2    r2m    ckb    r2u    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR2n2    r2m    ck     r2d    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XR2n1    r2d    S2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XR2p3    r2v    r2m    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR2p4    q2     ck     r2v    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR2n4    q2     ckb    r2e    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR2n3    r2e    r2m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XQ2p     q2n    q2     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XQ2n     q2n    q2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM2sn    d2     load   q2n    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM2sp    d2     loadn  q2n    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM2cn    d2     loadn  k2     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM2cp    d2     load   k2     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH2p1    h2u    d2     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XH2p2    h2m    ckb    h2u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XH2n2    h2m    ck     h2d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH2n1    h2d    d2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH2p3    h2v    h2m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XH2p4    h2     ck     h2v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XH2n4    h2     ckb    h2e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XH2n3    h2e    h2m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XO2p     C2     h2     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XO2n     C2     h2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XK2p     k2     C2     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XK2n     k2     C2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3

* bit 1, as bit 3
XR1p1    r1u    S1     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR1p2    r1m    ckb    r1u    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR1n2    r1m    ck     r1d    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XR1n1    r1d    S1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XR1p3    r1v    r1m    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR1p4    q1     ck     r1v    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR1n4    q1     ckb    r1e    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR1n3    r1e    r1m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XQ1p     q1n    q1     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XQ1n     q1n    q1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM1sn    d1     load   q1n    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM1sp    d1     loadn  q1n    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM1cn    d1     loadn  k1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM1cp    d1     load   k1     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH1p1    h1u    d1     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XH1p2    h1m    ckb    h1u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XH1n2    h1m    ck     h1d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH1n1    h1d    d1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH1p3    h1v    h1m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XH1p4    h1     ck     h1v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XH1n4    h1     ckb    h1e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XH1n3    h1e    h1m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XO1p     C1     h1     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XO1n     C1     h1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XK1p     k1     C1     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XK1n     k1     C1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3

* bit 0, as bit 3
XR0p1    r0u    S0     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR0p2    r0m    ckb    r0u    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XR0n2    r0m    ck     r0d    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XR0n1    r0d    S0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XR0p3    r0v    r0m    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR0p4    q0     ck     r0v    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XR0n4    q0     ckb    r0e    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XR0n3    r0e    r0m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XQ0p     q0n    q0     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XQ0n     q0n    q0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM0sn    d0     load   q0n    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM0sp    d0     loadn  q0n    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM0cn    d0     loadn  k0     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XM0cp    d0     load   k0     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH0p1    h0u    d0     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XH0p2    h0m    ckb    h0u    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XH0n2    h0m    ck     h0d    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH0n1    h0d    d0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XH0p3    h0v    h0m    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XH0p4    h0     ck     h0v    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as bit 3
XH0n4    h0     ckb    h0e    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XH0n3    h0e    h0m    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as bit 3
XO0p     C0     h0     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XO0n     C0     h0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3
XK0p     k0     C0     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as bit 3
XK0n     k0     C0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as bit 3

* wire load estimate
Cw_clk   CLK    VSS    2f
Cw_gate  GATE   VSS    1f
Cw_gs1   gs1    VSS    1f
Cw_gs2   gs2    VSS    1.5f
Cw_gate2 GATE2  VSS    2f
Cw_ckb   ckb    VSS    10f
Cw_ck    ck     VSS    10f
Cw_a1u   a1u    VSS    0.5f
Cw_a1m   a1m    VSS    1f
Cw_a1d   a1d    VSS    0.5f
Cw_a1v   a1v    VSS    0.5f
Cw_a1e   a1e    VSS    0.5f
Cw_a2u   a2u    VSS    0.5f
Cw_a2m   a2m    VSS    1f
Cw_a2d   a2d    VSS    0.5f
Cw_a2v   a2v    VSS    0.5f
Cw_a2e   a2e    VSS    0.5f
Cw_a3u   a3u    VSS    0.5f
Cw_a3m   a3m    VSS    1f
Cw_a3d   a3d    VSS    0.5f
Cw_a3v   a3v    VSS    0.5f
Cw_a3e   a3e    VSS    0.5f
Cw_g3    g3     VSS    1f
Cw_g3n   g3n    VSS    1f
Cw_gs1n  gs1n   VSS    1f
Cw_gs2n  gs2n   VSS    1f
Cw_xn1   xn1    VSS    0.5f
Cw_xn2   xn2    VSS    0.5f
Cw_xp1   xp1    VSS    0.5f
Cw_xl    xl     VSS    1f
Cw_l1u   l1u    VSS    0.5f
Cw_l1m   l1m    VSS    1f
Cw_l1d   l1d    VSS    0.5f
Cw_l1v   l1v    VSS    0.5f
Cw_l1e   l1e    VSS    0.5f
Cw_l2u   l2u    VSS    0.5f
Cw_l2m   l2m    VSS    1f
Cw_l2d   l2d    VSS    0.5f
Cw_l2v   l2v    VSS    0.5f
Cw_l2e   l2e    VSS    0.5f
Cw_ln1   ln1    VSS    1f
Cw_ln2   ln2    VSS    1f
Cw_load  load   VSS    3f
Cw_loadn loadn  VSS    3f
Cw_r3u   r3u    VSS    0.5f
Cw_r3m   r3m    VSS    1f
Cw_r3d   r3d    VSS    0.5f
Cw_r3v   r3v    VSS    0.5f
Cw_r3e   r3e    VSS    0.5f
Cw_h3u   h3u    VSS    0.5f
Cw_h3m   h3m    VSS    1f
Cw_h3d   h3d    VSS    0.5f
Cw_h3v   h3v    VSS    0.5f
Cw_h3e   h3e    VSS    0.5f
Cw_q3    q3     VSS    1f
Cw_q3n   q3n    VSS    1f
Cw_d3    d3     VSS    0.5f
Cw_h3    h3     VSS    1f
Cw_k3    k3     VSS    1f
Cw_c3    C3     VSS    1f
Cw_r2u   r2u    VSS    0.5f
Cw_r2m   r2m    VSS    1f
Cw_r2d   r2d    VSS    0.5f
Cw_r2v   r2v    VSS    0.5f
Cw_r2e   r2e    VSS    0.5f
Cw_h2u   h2u    VSS    0.5f
Cw_h2m   h2m    VSS    1f
Cw_h2d   h2d    VSS    0.5f
Cw_h2v   h2v    VSS    0.5f
Cw_h2e   h2e    VSS    0.5f
Cw_q2    q2     VSS    1f
Cw_q2n   q2n    VSS    1f
Cw_d2    d2     VSS    0.5f
Cw_h2    h2     VSS    1f
Cw_k2    k2     VSS    1f
Cw_c2    C2     VSS    1f
Cw_r1u   r1u    VSS    0.5f
Cw_r1m   r1m    VSS    1f
Cw_r1d   r1d    VSS    0.5f
Cw_r1v   r1v    VSS    0.5f
Cw_r1e   r1e    VSS    0.5f
Cw_h1u   h1u    VSS    0.5f
Cw_h1m   h1m    VSS    1f
Cw_h1d   h1d    VSS    0.5f
Cw_h1v   h1v    VSS    0.5f
Cw_h1e   h1e    VSS    0.5f
Cw_q1    q1     VSS    1f
Cw_q1n   q1n    VSS    1f
Cw_d1    d1     VSS    0.5f
Cw_h1    h1     VSS    1f
Cw_k1    k1     VSS    1f
Cw_c1    C1     VSS    1f
Cw_r0u   r0u    VSS    0.5f
Cw_r0m   r0m    VSS    1f
Cw_r0d   r0d    VSS    0.5f
Cw_r0v   r0v    VSS    0.5f
Cw_r0e   r0e    VSS    0.5f
Cw_h0u   h0u    VSS    0.5f
Cw_h0m   h0m    VSS    1f
Cw_h0d   h0d    VSS    0.5f
Cw_h0v   h0v    VSS    0.5f
Cw_h0e   h0e    VSS    0.5f
Cw_q0    q0     VSS    1f
Cw_q0n   q0n    VSS    1f
Cw_d0    d0     VSS    0.5f
Cw_h0    h0     VSS    1f
Cw_k0    k0     VSS    1f
Cw_c0    C0     VSS    1f
.ends cap16
