* -----------------------------------------------------------------------------
* buf.sp : CML-to-CMOS LO buffer
* -----------------------------------------------------------------------------
* OUT is the inverse of IN. Its rising edge follows the falling crossing of IN
* through M1P, M2N and M3P, sized for match; their partners set the duty cycle.
* Stage 2 copies stage 1, header included, so its trip point tracks the
* self-bias point over corners. The signal NMOS are low-Vt: at ss_cold they
* keep the gain, and their mismatch equals the standard NMOS's at this size.
* PD high opens the header and pulls stage1 and gate low; OUT parks low. With
* the tank running in power-down, gate swings about 0 V: only gates, poly and
* the MIM sit on it, so nothing forward-biases.
.subckt buf VDD VSS IN OUT PD

* input coupling
* The MIM's bottom plate (c1) sits on gate, so its substrate load is not the tank's.
XCC  IN     gate     sky130_fd_pr__cap_mim_m3_1 w=9 l=9                              $ 162 fF, 8x stage-1 gate: 0.9 of the swing
XRF  stage1 gate VSS sky130_fd_pr__res_high_po  w=0.35 l=16                          $ 17 kohm self-bias: wakes in ns, high-pass far below 2 GHz

* self-biased stage
XM1P  stage1 gate   head  VDD sky130_fd_pr__pfet_01v8     w=9    l=0.15 nf=6  ad=2.61  as=2.61  pd=21.5 ps=21.5 $ rising-edge device: area for match
XM1N  stage1 gate   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.15 nf=3  ad=1.01  as=1.01  pd=8.74 ps=8.74 $ trip near 0.8 V with M1P
XMHD  head   PD     VDD   VDD sky130_fd_pr__pfet_01v8     w=20   l=0.15 nf=16 ad=5.8   as=5.8   pd=49.3 ps=49.3 $ header, 2.2x M1P: small drop
XMPD  stage1 PD     VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks stage1 low, small load

* comparator stage, a copy of stage 1
XMHD2 head2  VSS    VDD   VDD sky130_fd_pr__pfet_01v8     w=20   l=0.15 nf=16 ad=5.8   as=5.8   pd=49.3 ps=49.3 $ always on: copies the header's drop
XM2P  stage2 stage1 head2 VDD sky130_fd_pr__pfet_01v8     w=9    l=0.15 nf=6  ad=2.61  as=2.61  pd=21.5 ps=21.5 $ same ratio as stage 1
XM2N  stage2 stage1 VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.15 nf=3  ad=1.01  as=1.01  pd=8.74 ps=8.74 $ rising-edge device: area for match

* output stage
XM3P  OUT    stage2 VDD   VDD sky130_fd_pr__pfet_01v8     w=7.5  l=0.15 nf=6  ad=2.17  as=2.17  pd=18.5 ps=18.5 $ rising edge, 30 fF in ~40 ps
XM3N  OUT    stage2 VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 nf=2  ad=0.725 as=0.725 pd=6.16 ps=6.16 $ falling edge, sets duty to 50%

* wire load estimate
Cw_in     IN     VSS 3f
Cw_gate   gate   VSS 4f
Cw_head   head   VSS 2f
Cw_stage1 stage1 VSS 3f
Cw_head2  head2  VSS 2f
Cw_stage2 stage2 VSS 3f
Cw_out    OUT    VSS 4f
.ends buf
