* -----------------------------------------------------------------------------
* pfd.sp : tri-state phase-frequency detector with lock window
* -----------------------------------------------------------------------------
* Each flip-flop, clocked through an input buffer: node A arms while CK and
* RST are low and floats while CK is high; B = NAND(CK, A) falls on the CK
* edge (Q = not B). RST pulls A low, so B returns high at once even with CK
* still high. Weak keepers hold A in its two floating states (a 125 C leak
* would otherwise move it within 4 ns).
* Reset: NOR(Bu, Bd), one inverter, NAND with EN; EN low holds RST high, so
* UP and DN stay low. The loop sets the minimum UP/DN pulse, about 210 ps.
* UP leaves Bu by a pass gate and one inverter, UPB by two inverters, so the
* true and complement outputs cross together for the pump's steering pairs.
* LOCKWIN = X and X delayed, X = UP xor DN; the delay is one RC stage
* (res_high_po, MIM) and five gates, about 0.7 ns.
.subckt pfd VDD VSS REF FB EN UP UPB DN DNB LOCKWIN

* input buffers, the same on REF and FB. A flip-flop's own input gate
* delays a slow edge by about a quarter of its extra rise time (0.26 ps a
* ps at tt), so FB's edge, 33 to 65 ps over the corners against REF's
* 50 ps, moved the detector's zero by several ps. A first inverter with a
* strong NMOS, tripping below mid-supply, takes 0.02 to 0.13 ps a ps over
* the corners; the flip-flops see its sharpened edge.
XPib1   refa  REF   VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XNib1   refa  REF   VSS   VSS sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
*                                                        strong pull-down: the rising edge is the one timed
XPib2   refk  refa  VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNib2   refk  refa  VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XPif1   fba   FB    VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XNif1   fba   FB    VSS   VSS sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPif2   fbk   fba   VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNif2   fbk   fba   VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* REF flip-flop: arm node
XPu1    pau     rst   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
*                                                        arming has the whole low half period: minimum size
XPu2    au      refk   pau   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNu1    au      rst   VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
*                                                        pulls A low against the keeper
XPuk    au      bu    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42 ps=1.42
*                                                        weak keeper, A high while B low
XNuk1   au      bu    nuk   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42 ps=1.42
XNuk2   nuk     refk   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42 ps=1.42
*                                                        weak keeper, A low while CK high and B high
* REF flip-flop: B = NAND(REF, A)
XPu3    bu      refk   VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XPu4    bu      au    VDD   VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6
*                                                        the reset edge: wide, it closes the reset loop
XNu2    bu      refk   nbu   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XNu3    nbu     au    VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
*                                                        B drives the reset NOR and both output paths

* FB flip-flop: arm node
XPd1    pad     rst   VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPd2    ad      fbk    pad   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNd1    ad      rst   VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XPdk    ad      bd    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42 ps=1.42
XNdk1   ad      bd    ndk   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42 ps=1.42
XNdk2   ndk     fbk    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42 ps=1.42
* FB flip-flop: B = NAND(FB, A)
XPd3    bd      fbk    VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XPd4    bd      ad    VDD   VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6
XNd2    bd      fbk    nbd   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XNd3    nbd     ad    VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* reset: r0 = NOR(Bu, Bd), series PMOS wide for the rising (reset) edge
XPr1    pr      bu    VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XPr2    r0      bd    pr    VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNr1    r0      bu    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNr2    r0      bd    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* reset delay: one inverter; the loop's five gates give 170 to 280 ps over corners
XPr3    r1      r0    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNr3    r1      r0    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* rst = NAND(EN, r1): high on reset or while EN is low
XPr6    rst     EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XPr7    rst     r1    VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XNr6    rst     EN    nrst  VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNr7    nrst    r1    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*                                                        drives both arm nodes

* UP: pass gate and inverter; UPB: two inverters
XNtu    tu      VDD   bu    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPtu    tu      VSS   bu    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
*                                                        always on, stands for the UPB path's first inverter
XPou    UP      tu    VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNou    UP      tu    VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
*                                                        drives the pump's steering gates and wire
XPqu    qu      bu    VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XNqu    qu      bu    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPobu   UPB     qu    VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNobu   UPB     qu    VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* DN: pass gate and inverter; DNB: two inverters
XNtd    td      VDD   bd    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPtd    td      VSS   bd    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPod    DN      td    VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNod    DN      td    VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XPqd    qd      bd    VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XNqd    qd      bd    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPobd   DNB     qd    VDD   VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XNobd   DNB     qd    VSS   VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* lock window: xb = XNOR(UP, DN) = not(UP.DNB + UPB.DN)
XNx1    xb      UP    nx1   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNx2    nx1     DNB   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNx3    xb      UPB   nx2   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNx4    nx2     DN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPx1    px      UP    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPx2    px      DNB   VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPx3    xb      UPB   px    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPx4    xb      DN    px    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPx5    xo      xb    VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XNx5    xo      xb    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* lock window: RC delay of X
XPx6    xr      xo    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNx6    xr      xo    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XRx     xr      xc    VSS       sky130_fd_pr__res_high_po w=0.35 l=6.8
*                                                        about 7k
XCx     xc      VSS             sky130_fd_pr__cap_mim_m3_1 w=5 l=5
*                                                        50 fF: RC near 0.6 ns with the parasitics
XPx7    xd1     xc    VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
*                                                        strong pull-up: trips high on the falling RC ramp
XNx7    xd1     xc    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lock window: LOCKWIN = X and Xd (xd1 is Xd)
XPx8    lwb     xo    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPx9    lwb     xd1   VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNx8    lwb     xo    nlw   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNx9    nlw     xd1   VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPx11   LOCKWIN lwb   VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XNx11   LOCKWIN lwb   VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* wire load estimate
Cw_refa refa  VSS 2f
Cw_refk refk  VSS 3f
Cw_fba  fba   VSS 2f
Cw_fbk  fbk   VSS 3f
Cw_ref     REF     VSS 3f
Cw_fb      FB      VSS 3f
Cw_en      EN      VSS 2f
Cw_up      UP      VSS 5f
Cw_upb     UPB     VSS 5f
Cw_dn      DN      VSS 5f
Cw_dnb     DNB     VSS 5f
Cw_lockwin LOCKWIN VSS 5f
Cw_pau     pau     VSS 1f
Cw_au      au      VSS 2f
Cw_nuk     nuk     VSS 1f
Cw_bu      bu      VSS 3f
Cw_nbu     nbu     VSS 1f
Cw_pad     pad     VSS 1f
Cw_ad      ad      VSS 2f
Cw_ndk     ndk     VSS 1f
Cw_bd      bd      VSS 3f
Cw_nbd     nbd     VSS 1f
Cw_pr      pr      VSS 1f
Cw_r0      r0      VSS 2f
Cw_r1      r1      VSS 1f
Cw_rst     rst     VSS 3f
Cw_nrst    nrst    VSS 1f
Cw_tu      tu      VSS 1f
Cw_qu      qu      VSS 2f
Cw_td      td      VSS 1f
Cw_qd      qd      VSS 2f
Cw_xb      xb      VSS 2f
Cw_nx1     nx1     VSS 1f
Cw_nx2     nx2     VSS 1f
Cw_px      px      VSS 1f
Cw_xo      xo      VSS 2f
Cw_xr      xr      VSS 1f
Cw_xc      xc      VSS 2f
Cw_xd1     xd1     VSS 1f
Cw_lwb     lwb     VSS 1f
Cw_nlw     nlw     VSS 1f
.ends pfd
