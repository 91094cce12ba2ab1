* -----------------------------------------------------------------------------
* bias_tb.sp : bias currents, I x R drift, V_CAL levels, start-up
* -----------------------------------------------------------------------------
* Three copies of the bias cell, each on its own supply:
*   Xb1  the figures: outputs into diode loads like the consumers' inputs,
*        ibuf open as in the top level; V_CAL outputs each drive the filter
*        (2.7k + 100 pF, with C2 0.5 pF at the port) and get stepped.
*   Xb2  compliance: outputs held at a port voltage of 0.4 V, then 1.2 V.
*   Xb3  start-up: its supply ramps from 0 V to vdd in 10 us; PD_N then
*        goes low from 20 to 22 us and the cell must restart.
* Loads copy the consumers' inputs: ivco the qvco's pass gates and 16/1
* diode; icml div2's and its twin's pass gates and 16/0.5 diodes; icp the
* pump's 20/2 IUNIT diode; ibuf open, then a 16/0.5 diode for i_buf_ua.
.include header.spice
.include cells.spice

* supplies
Vdd1  vdd1 0 {vdd}
Vdd2  vdd2 0 {vdd}
Vdd3  vdd3 0 pwl(0 0 10u {vdd})
Vpd1  pdn1 0 {vdd}
Rpd1  pdn1 pd1 1k
Rpd2  pdn1 pd2 1k
Vpd3  pdn3 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0 22u 0 22.01u {vdd})
Rpd3  pdn3 pd3 1k

* cell under test
Xb1 vdd1 0 pd1 ivco1 icml1 icp1 ibuf1 vca1 vcm1 vcb1 bias

* consumer loads, currents through 0 V probes
Vpvco ivco1 lvco 0
XLvn   lvco vdd1 lvcd 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XLvp   lvco 0 lvcd vdd1 sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XLvco  lvcd lvcd 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
Vpcml icml1 lcml 0
XLcn1  lcml vdd1 lcd1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcp1  lcml 0 lcd1 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcml1 lcd1 lcd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcn2  lcml vdd1 lcd2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcp2  lcml 0 lcd2 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcml2 lcd2 lcd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpcp  icp1 lcp 0
XLcp   lcp lcp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
Rbufsw ibuf1 lbuf 1e12
Vpbuf lbuf lbuf2 0
XLbuf  lbuf2 lbuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V_CAL loads: filter R1 and C1, stepped by the far end of C1 to imitate
* the pump's CAL mux moving from the previous level
Cc2a vca1 0 0.5p
Rla  vca1 la 2.7k
Cla  la ka 100p
Vka  ka 0 pwl(0 0 22u 0 22.002u 0.15)
Cc2m vcm1 0 0.5p
Rlm  vcm1 lm 2.7k
Clm  lm km 100p
Vkm  km 0 pwl(0 0 20u 0 20.002u 0.15 30u 0.15 30.002u -0.65)
Cc2b vcb1 0 0.5p
Rlb  vcb1 lb 2.7k
Clb  lb kb 100p
Vkb  kb 0 pwl(0 0 24u 0 24.002u -0.3)

* compliance copy
Xb2 vdd2 0 pd2 ivco2 icml2 icp2 ibuf2 vca2 vcm2 vcb2 bias
Vcvco ivco2 0 0.4
Vccml icml2 0 0.4
Vccp  icp2  0 0.4
Vcbuf ibuf2 0 0.4

* start-up copy, loads as Xb1
Xb3 vdd3 0 pd3 ivco3 icml3 icp3 ibuf3 vca3 vcm3 vcb3 bias
Vsvco ivco3 svco 0
XSvn   svco vdd3 svcd 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSvp   svco 0 svcd vdd3 sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSvco  svcd svcd 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
Vscml icml3 scml 0
XScn1  scml vdd3 scd1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScp1  scml 0 scd1 vdd3 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScml1 scd1 scd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScn2  scml vdd3 scd2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScp2  scml 0 scd2 vdd3 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScml2 scd2 scd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vscp  icp3 scp 0
XScp   scp scp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2

* R1 of the loop filter, for I_u x R
XR1 r1a 0 0 sky130_fd_pr__res_high_po w=0.35 l=2.75
Vr1 r1a 0 1

.control
set num_threads=1
* operating point at the corner
op
let i_vco = i(vpvco)*1e6
let i_cml = i(vpcml)*1e6
let i_cp  = i(vpcp)*1e6
let v_a   = v(vca1)
let v_m   = v(vcm1)
let v_b   = v(vcb1)
let i_dd  = -i(vdd1)
let p_tot = i_dd*v(vdd1)*1e3
let p_own = (i_dd - (i_vco + i_cml + i_cp)*1e-6)*v(vdd1)*1e3
let icpr  = i(vpcp)/(-i(vr1))
echo "i_vco_ua = $&i_vco"
echo "i_cml_ua = $&i_cml"
echo "i_cp_ua = $&i_cp"
echo "vcal_a = $&v_a"
echo "vcal_m = $&v_m"
echo "vcal_b = $&v_b"
let dv = v_b - v_a
echo "vcal_dv = $&dv"
let rep_off = (v_m - v(xb1.xrep))*1e3
echo "vcal_m_minus_replica_mv = $&rep_off"
let vport_vco = v(lvco)
let vport_cml = v(lcml)
let vport_cp  = v(lcp)
echo "v_port_vco = $&vport_vco"
echo "v_port_cml = $&vport_cml"
echo "v_port_cp = $&vport_cp"
echo "p_mw = $&p_tot"
echo "p_own_mw = $&p_own"
echo "icp_r_v = $&icpr"
let ratio = icpr/dv
echo "icpr_over_dv = $&ratio"
let dv_icp = dv/i(vpcp)/1e3
echo "vcal_dv_over_icp_kohm = $&dv_icp"
set s_vco = "$&i_vco"
set s_cp = "$&i_cp"
* ibuf loaded; the others must not move
alter rbufsw = 1
op
let i_buf = i(vpbuf)*1e6
let dvco = i(vpvco)*1e6 - $s_vco
let dcp  = i(vpcp)*1e6 - $s_cp
echo "i_buf_ua = $&i_buf"
echo "d_vco_buf_ua = $&dvco"
echo "d_cp_buf_ua = $&dcp"
alter rbufsw = 1e12
* compliance at 0.4 V and 1.2 V
let c_vco04 = i(vcvco)*1e6
let c_cml04 = i(vccml)*1e6
let c_cp04 = i(vccp)*1e6
let c_buf04 = i(vcbuf)*1e6
echo "i_vco_04_ua = $&c_vco04"
echo "i_cml_04_ua = $&c_cml04"
echo "i_cp_04_ua = $&c_cp04"
echo "i_buf_04_ua = $&c_buf04"
alter vcvco dc = 1.2
alter vccml dc = 1.2
alter vccp  dc = 1.2
alter vcbuf dc = 1.2
op
let c_vco12 = i(vcvco)*1e6
let c_cml12 = i(vccml)*1e6
let c_cp12 = i(vccp)*1e6
let c_buf12 = i(vcbuf)*1e6
echo "i_vco_12_ua = $&c_vco12"
echo "i_cml_12_ua = $&c_cml12"
echo "i_cp_12_ua = $&c_cp12"
echo "i_buf_12_ua = $&c_buf12"
* power-down
set s_vdd = "$&v(vdd1)"
alter vpd1 dc = 0
op
let i_off = -i(vdd1)*1e6
let i_cpoff = i(vpcp)*1e6
echo "i_dd_pd_ua = $&i_off"
echo "i_cp_pd_ua = $&i_cpoff"
alter vpd1 dc = $s_vdd
* supply ramp from 0 V, steps of the V_CAL loads
tran 2n 34u
meas tran su_icp   find i(vscp) at=19.9u
meas tran su_ivco  find i(vsvco) at=19.9u
meas tran pd_icp   find i(vscp) at=21.9u
meas tran re_icp   find i(vscp) at=33.9u
let su_icp_uat  = su_icp*1e6
let su_ivco_uat = su_ivco*1e6
let pd_icp_uat  = pd_icp*1e6
let re_icp_uat  = re_icp*1e6
echo "su_i_cp_ua = $&su_icp_uat"
echo "su_i_vco_ua = $&su_ivco_uat"
echo "su_pd_i_cp_ua = $&pd_icp_uat"
echo "su_restart_i_cp_ua = $&re_icp_uat"
meas tran t_su when i(vscp)=0.99*su_icp rise=1
let t_su_us = t_su*1e6
echo "su_t99_us = $&t_su_us"
meas tran va0  find v(vca1) at=21.9u
meas tran va5  find v(vca1) at=22.502u
meas tran vm0  find v(vcm1) at=19.9u
meas tran vm5  find v(vcm1) at=20.502u
meas tran vb0  find v(vcb1) at=23.9u
meas tran vb5  find v(vcb1) at=24.502u
let st_a = abs(va5 - va0)*1e3
let st_m = abs(vm5 - vm0)*1e3
let st_b = abs(vb5 - vb0)*1e3
echo "settle_a_mv = $&st_a"
echo "settle_m_mv = $&st_m"
echo "settle_b_mv = $&st_b"
meas tran t_m_up when v(vcm1)=vm0-1m rise=1 from=30.001u
let t_mup = (t_m_up - 30.002e-6)*1e6
echo "settle_m_from_low_us = $&t_mup"
* I_u x R at -40, 27 and 125 C, this corner's process
set temp = -40
op
let r40 = i(vpcp)/(-i(vr1))
set s_r40 = "$&r40"
let q40 = r40/(v(vcb1)-v(vca1))
set s_q40 = "$&q40"
set temp = 125
op
let r125 = i(vpcp)/(-i(vr1))
set s_r125 = "$&r125"
let q125 = r125/(v(vcb1)-v(vca1))
set s_q125 = "$&q125"
set temp = 27
op
let r27 = i(vpcp)/(-i(vr1))
let n40  = $s_r40/r27
let n125 = $s_r125/r27
echo "icpr_m40_norm = $&n40"
echo "icpr_125_norm = $&n125"
let q27 = r27/(v(vcb1)-v(vca1))
let m40  = $s_q40/q27
let m125 = $s_q125/q27
echo "icpr_over_dv_m40_norm = $&m40"
echo "icpr_over_dv_125_norm = $&m125"
* V_CAL levels over temperature, this corner's process and supply: each
* level at -40, 27 and 125 C and its mean slope (mV/K) from -40 to 125 C
set temp = -40
op
let ta40 = v(vca1)
let tm40 = v(vcm1)
let tb40 = v(vcb1)
set s_ta40 = "$&ta40"
set s_tm40 = "$&tm40"
set s_tb40 = "$&tb40"
set temp = 125
op
let ta125 = v(vca1)
let tm125 = v(vcm1)
let tb125 = v(vcb1)
set s_ta125 = "$&ta125"
set s_tm125 = "$&tm125"
set s_tb125 = "$&tb125"
set temp = 27
op
let ta27 = v(vca1)
let tm27 = v(vcm1)
let tb27 = v(vcb1)
let ta40 = $s_ta40
let tm40 = $s_tm40
let tb40 = $s_tb40
let ta125 = $s_ta125
let tm125 = $s_tm125
let tb125 = $s_tb125
echo "vcal_a_m40 = $&ta40"
echo "vcal_m_m40 = $&tm40"
echo "vcal_b_m40 = $&tb40"
echo "vcal_a_27 = $&ta27"
echo "vcal_m_27 = $&tm27"
echo "vcal_b_27 = $&tb27"
echo "vcal_a_125 = $&ta125"
echo "vcal_m_125 = $&tm125"
echo "vcal_b_125 = $&tb125"
let ka = (ta125 - ta40)/165*1e3
let km = (tm125 - tm40)/165*1e3
let kb = (tb125 - tb40)/165*1e3
echo "vcal_a_slope_mv_k = $&ka"
echo "vcal_m_slope_mv_k = $&km"
echo "vcal_b_slope_mv_k = $&kb"
.endc
.end
