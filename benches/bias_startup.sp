Barley-Quad well-level start-up bench

* Each copy is the product without its output buffers (ctrl, headers, bias, core and inductors), so the
* bias sees the core's own switched rail and the ctrl's header sequence. The buffers only load the tanks,
* and their rail-to-rail edges set most of the time steps, so they are left out here and kept in the
* start-up bench. Copy A is enabled at 5 ns with its supply up. Copy B has EN tied high and its supply
* ramped from 0 in 50 ns. Only the tanks' seeded thermal noise starts the cores, as in the start-up bench.
* Forward bias (VDDS_I - VWELL) and the loop output's forward (VDDS_I - VLOOP) pass 2 ns filters, so
* that the tank ripple on the switched rail stays out of the measures.

.subckt chain VDD VSS EN B0 B1 B2 B3 VTUNE
XCTRL VDD VSS EN B0 B1 B2 B3 IP IN QP QN ENB_I ENB_Q WELL_HOLDB D0 D1 D2 D3 ctrl
XBIAS VDD VSS EN VDDS_I VDDS_Q VWELL VLOOP VLOOP bias
XCORE VDD VSS ENB_I ENB_Q WELL_HOLDB VWELL VTUNE D0 D1 D2 D3 IP IN QP QN VDDS_I VDDS_Q qvco_core
XLI IP IN ind_q10
XLQ QP QN ind_q10
.ends chain

.param code=8 vtune=0.9

* copy A, from EN
VSA SA 0 {vdd}
RSA SA VDDA 0.1
VMA VDDA VDDAM 0
VENA ENAS 0 PWL(0 0 5n 0 5.1n {vdd})
RENA ENAS ENA 1k
RBA3 VDDA BA3 1k
RBA0 BA0 0 1k
VVTA VTAS 0 {vtune}
RVTA VTAS VTA 1k
XA VDDAM 0 ENA BA0 BA0 BA0 BA3 VTA chain
INIPA xa.ip 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
ININA xa.in 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQPA xa.qp 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQNA xa.qn 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)

* copy B, from a supply ramp with EN high
VSB SB 0 PWL(0 0 5n 0 55n {vdd})
RSB SB VDDB 0.1
RENB VDDB ENB 1k
RBB3 VDDB BB3 1k
RBB0 BB0 0 1k
VVTB VTBS 0 {vtune}
RVTB VTBS VTB 1k
XB VDDB 0 ENB BB0 BB0 BB0 BB3 VTB chain
INIPB xb.ip 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
ININB xb.in 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQPB xb.qp 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQNB xb.qn 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)

* smoothed forward bias of the wells and of the loop output
EFA FA 0 xa.vdds_i xa.vwell 1
RFA FA FAS 1k
CFA FAS 0 2p
ELA LA 0 xa.vdds_i xa.vloop 1
RLA LA LAS 1k
CLA LAS 0 2p
EFB FB 0 xb.vdds_i xb.vwell 1
RFB FB FBS 1k
CFB FBS 0 2p
ELB LB 0 xb.vdds_i xb.vloop 1
RLB LB LBS 1k
CLB LBS 0 2p

.save v(vdda) v(vddb) v(ena) v(fas) v(las) v(fbs) v(lbs) v(xa.xbias.bypg) v(xb.xbias.bypg) i(vma)

.options klu

.control
tran 0.1n 300n 0 0.05n

* supply current with EN low
meas tran i_off_a avg i(vma) from=2n to=4.5n
let i_off_ua = i_off_a*1e6

* start points, release times and final values
* The last release edge counts, because during the supply ramp the logic passes VDD/2 before it has decided.
meas tran vdd_end find v(vddb) at=299n
let en_half = vdd_end/2
let rail_90 = 0.9*vdd_end
meas tran t_en when v(ena)=$&en_half rise=1
meas tran t_rail when v(vddb)=$&rail_90 rise=1
meas tran t_rel_a when v(xa.xbias.bypg)=$&en_half rise=1
meas tran t_rel_b when v(xb.xbias.bypg)=$&en_half rise=last
meas tran fa_end avg v(fas) from=280n to=299n
meas tran la_end avg v(las) from=280n to=299n
meas tran fb_end avg v(fbs) from=280n to=299n
meas tran lb_end avg v(lbs) from=280n to=299n

* loop settled: last exit from 5 mV of the loop output's final value
let err_la = abs(v(las) - la_end)
let err_lb = abs(v(lbs) - lb_end)
meas tran ta_loop when err_la=5m cross=last
meas tran tb_loop when err_lb=5m cross=last
let t_settle_en_ns = (ta_loop - t_en)*1e9
let t_settle_ramp_ns = (tb_loop - t_rail)*1e9
let t_settle_ns = t_settle_en_ns
if t_settle_ramp_ns > t_settle_en_ns
  let t_settle_ns = t_settle_ramp_ns
end

* wells at their start level
* The start level is the loop output's mean forward bias 20 to 30 ns after EN, before core I's own
* swing moves the wells. The wells arrive at the last exit from 10 mV of it before 30 ns.
let t_lvl0 = t_en + 20n
let t_lvl1 = t_en + 30n
meas tran start_level_v avg v(las) from=$&t_lvl0 to=$&t_lvl1
let before_a = time lt t_lvl1
let err_wa = abs(v(fas) - start_level_v)*before_a
meas tran ta_start when err_wa=10m cross=last
let t_start_ns = (ta_start - t_en)*1e9

* wells at the release and after it
meas tran fa_rel find v(fas) at=t_rel_a
meas tran fb_rel find v(fbs) at=t_rel_b
let release_error_mv = abs(fa_rel - fa_end)*1e3
let release_error_ramp_mv = abs(fb_rel - fb_end)*1e3
let t_after_a = t_rel_a + 20n
meas tran fa_after_max max v(fas) from=$&t_after_a to=299n
meas tran fa_after_min min v(fas) from=$&t_after_a to=299n
let wells_drift_mv = (fa_after_max - fa_after_min)*1e3

* forward bias at rest and at its peak
let fwd_v = fa_end
let fwd_ramp_v = fb_end
meas tran fwd_peak_en_v max v(fas) from=$&t_en to=299n
meas tran fwd_peak_ramp_v max v(fbs) from=$&t_rail to=299n
print i_off_ua t_settle_en_ns t_settle_ramp_ns t_settle_ns start_level_v t_start_ns release_error_mv release_error_ramp_mv wells_drift_mv fwd_v fwd_ramp_v fwd_peak_en_v fwd_peak_ramp_v
.endc

.end
