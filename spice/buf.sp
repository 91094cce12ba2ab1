* -----------------------------------------------------------------------------
* buf.sp : CML-to-CMOS LO buffer
* -----------------------------------------------------------------------------
* OUT is the inverse of IN. Its rising edge follows the falling crossing of IN
* through M1P, M2N and M3P. Stage 2 copies stage 1, header included, so its
* trip point tracks the self-bias point over corners. The delay spread under
* mismatch comes mostly from the trip points of stages 1 and 2 against the
* slew of stage 1's output, so stage 1 carries four times the first cut's
* area, stage 2 three times and stage 3 twice.
* The signal NMOS are low-Vt: at ss_cold they keep the gain, and their
* mismatch equals the standard NMOS's at this size. PD high opens the header
* and pulls stage1 and gate low; OUT parks low. With the tank running in
* power-down, gate swings about 0 V: only gates, poly and the MIM sit on it,
* so nothing forward-biases.
.subckt buf VDD VSS IN OUT PD

* input coupling
* The MIM's bottom plate (c1) sits on gate, so its substrate load is not the tank's.
XCC  IN     gate     sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5                        $ 640 fF, 8x stage-1 gate: 0.9 of the swing
XRF  stage1 gate VSS sky130_fd_pr__res_high_po  w=0.35 l=16                          $ 17 kohm self-bias: wakes in 12 ns, high-pass far below 2 GHz

* self-biased stage
XM1P  stage1 gate   head  VDD sky130_fd_pr__pfet_01v8     w=36   l=0.15 nf=24 ad=10.4  as=10.4  pd=85.8 ps=85.8 $ rising-edge device: area for match
XM1N  stage1 gate   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=14   l=0.15 nf=12 ad=4.06  as=4.06  pd=35   ps=35   $ trip near 0.8 V with M1P
XMHD  head   PD     VDD   VDD sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=64 ad=23.2  as=23.2  pd=197  ps=197  $ header, 2.2x M1P: small drop
XMPD  stage1 PD     VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks stage1 low, small load

* comparator stage, a copy of stage 1
XMHD2 head2  VSS    VDD   VDD sky130_fd_pr__pfet_01v8     w=60   l=0.15 nf=48 ad=17.4  as=17.4  pd=148  ps=148  $ always on: copies the header's drop, 2.2x M2P
XM2P  stage2 stage1 head2 VDD sky130_fd_pr__pfet_01v8     w=27   l=0.15 nf=18 ad=7.83  as=7.83  pd=64.4 ps=64.4 $ same ratio as stage 1, lighter load on it
XM2N  stage2 stage1 VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 nf=9  ad=3.05  as=3.05  pd=26.3 ps=26.3 $ rising-edge device: area for match

* output stage
XM3P  OUT    stage2 VDD   VDD sky130_fd_pr__pfet_01v8     w=22   l=0.15 nf=16 ad=6.38  as=6.38  pd=54.4 ps=54.4 $ rising edge, twice the first cut for match
XM3N  OUT    stage2 VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=7.4  l=0.15 nf=6  ad=2.15  as=2.15  pd=18.2 ps=18.2 $ falling edge, sets duty to 50%

* wire load estimate
Cw_in     IN     VSS 3f
Cw_gate   gate   VSS 6f
Cw_head   head   VSS 3f
Cw_stage1 stage1 VSS 5f
Cw_head2  head2  VSS 3f
Cw_stage2 stage2 VSS 5f
Cw_out    OUT    VSS 4f
.ends buf
