* -----------------------------------------------------------------------------
* posqua_top.sp : Posqua synthesizer, every block instanced
* -----------------------------------------------------------------------------
* Benches include this after the leaf cells, spice/coil.sp and spice/cap16.sp.
* GATE is the logic's count gate; GATE2 and K3..K0 go back to the logic: the
* gate retimed into div16's clock and div16's state S3..S0 as cap16 captured
* it at GATE2's edges (C4..C0 here are the pump code).
.subckt posqua_top VDD VSS REF PD_N PD EN RSTB CAL CALSEL1 CALSEL0
+ B4 B3 B2 B1 B0 C4 C3 C2 C1 C0
+ LO_I LO_IB LO_Q LO_QB FB LOCKWIN S3 S2 S1 S0 VTUNE
+ GATE GATE2 K3 K2 K1 K0

* bias
Xbias   VDD VSS PD_N ivco icml icp ibuf vcal_a vcal_m vcal_b bias

* detector, pump, filter
Xpfd    VDD VSS REF FB EN UP UPB DN DNB LOCKWIN pfd
Xcp     VDD VSS UP UPB DN DNB C4 C3 C2 C1 C0 EN PD CAL CALSEL1 CALSEL0 icp
+       vcal_a vcal_m vcal_b CPOUT cp
Xlpf    VSS CPOUT VTUNE lpf

* oscillator and its coils
Xqvco   VDD VSS IP IN QP QN VTUNE B4 B3 B2 B1 B0 ivco PD qvco
Xcoil_i IP IN VSS coil
Xcoil_q QP QN VSS coil

* LO buffers, each inverting
Xbuf_i  VDD VSS IN LO_I  PD buf
Xbuf_ib VDD VSS IP LO_IB PD buf
Xbuf_q  VDD VSS QN LO_Q  PD buf
Xbuf_qb VDD VSS QP LO_QB PD buf

* feedback divider; the twin on the Q tank only balances the load
Xdiv2   VDD VSS IP IN D2IP D2IN D2QP D2QN icml PD div2
Xtwin   VDD VSS QP QN T2IP T2IN T2QP T2QN icml PD div2
Xc2c    VDD VSS D2IP CK2G PD buf
Xdiv16  VDD VSS CK2G RSTB REL S3 S2 S1 S0 FB div16

* count gate retimed into div16's clock, S3..S0 captured at its edges;
* the release armed by RSTB, decided on REF in div16's clock (REL)
Xcap16  VDD VSS CK2G GATE REF RSTB S3 S2 S1 S0 GATE2 K3 K2 K1 K0 REL cap16

* wire load estimate
Cw_ip    IP     VSS 8f
Cw_in    IN     VSS 8f
Cw_qp    QP     VSS 8f
Cw_qn    QN     VSS 8f
Cw_up    UP     VSS 4f
Cw_upb   UPB    VSS 4f
Cw_dn    DN     VSS 4f
Cw_dnb   DNB    VSS 4f
Cw_cpout CPOUT  VSS 10f
Cw_vtune VTUNE  VSS 15f
Cw_ivco  ivco   VSS 10f
Cw_icml  icml   VSS 15f
Cw_icp   icp    VSS 10f
Cw_ibuf  ibuf   VSS 5f
Cw_vca   vcal_a VSS 10f
Cw_vcm   vcal_m VSS 10f
Cw_vcb   vcal_b VSS 10f
Cw_d2ip  D2IP   VSS 4f
Cw_d2in  D2IN   VSS 4f
Cw_d2qp  D2QP   VSS 4f
Cw_d2qn  D2QN   VSS 4f
Cw_t2ip  T2IP   VSS 4f
Cw_t2in  T2IN   VSS 4f
Cw_t2qp  T2QP   VSS 4f
Cw_t2qn  T2QN   VSS 4f
Cw_ck2g  CK2G   VSS 6f
Cw_gate  GATE   VSS 5f
Cw_gate2 GATE2  VSS 5f
Cw_rel   REL    VSS 4f
Cw_rstb  RSTB   VSS 5f
Cw_fb    FB     VSS 10f
Cw_ref   REF    VSS 10f
.ends posqua_top
