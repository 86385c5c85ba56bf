Barley-Quad well-level start-up bench

* Copy A is enabled at 5 ns with its supply up. Copy B has EN tied high and its supply ramped from 0 in 50 ns.
* Each bias drives its real load: a qvco_core on its inductors whose header I opens with EN and header Q 10 ns
* later, as ctrl does, so the replica sees the core's own switched rail. A current pulse starts core A, which
* oscillates and rectifies into its wells; core B starts from the ramp.
* Forward bias (VDDS - VWELL) and the loop output's forward (VDDS - VLOOP) are taken through 2 ns filters,
* so that the tank ripple on VDDS does not enter the measures.

* copy A, from EN
VSA SA 0 {vdd}
RSA SA VDDA 0.1
VENA ENAS 0 PWL(0 0 5n 0 5.1n {vdd})
RENA ENAS ENA 1k
VHIA HIAS 0 PWL(0 {vdd} 5.5n {vdd} 6n 0)
RHIA HIAS ENBIA 200
VHQA HQAS 0 PWL(0 {vdd} 15.5n {vdd} 16n 0)
RHQA HQAS ENBQA 200
VMA VDDA VDDAB 0
VMSA VDDSA VDDSAB 0
XA VDDAB 0 ENA VDDSAB VWA VLA VLA bias
XCA VDDA 0 ENBIA ENBQA VWA VTA 0 0 0 0 IPA INA QPA QNA VDDSA qvco_core
XLIA IPA INA ind_q10
XLQA QPA QNA ind_q10
VVTA VTA 0 0.9
IKA IPA 0 PWL(0 0 6n 0 6.2n 100u 6.4n 0)

* copy B, from a supply ramp with EN high
VSB SB 0 PWL(0 0 5n 0 55n {vdd})
RSB SB VDDB 0.1
RENB VDDB ENB 1k
RHIB 0 ENBIB 200
RHQB 0 ENBQB 200
XB VDDB 0 ENB VDDSB VWB VLB VLB bias
XCB VDDB 0 ENBIB ENBQB VWB VTB 0 0 0 0 IPB INB QPB QNB VDDSB qvco_core
XLIB IPB INB ind_q10
XLQB QPB QNB ind_q10
VVTB VTB 0 0.9

* smoothed forward bias of the wells and of the loop output
EFA FA 0 VDDSA VWA 1
RFA FA FAS 1k
CFA FAS 0 2p
ELA LA 0 VDDSA VLA 1
RLA LA LAS 1k
CLA LAS 0 2p
EFB FB 0 VDDSB VWB 1
RFB FB FBS 1k
CFB FBS 0 2p
ELB LB 0 VDDSB VLB 1
RLB LB LBS 1k
CLB LBS 0 2p

.save v(vdda) v(vddb) v(ena) v(fas) v(las) v(fbs) v(lbs) v(xa.bypg) v(xb.bypg) i(vma) i(vmsa)

.control
tran 0.1n 300n 0 0.05n

* bias current with EN low
meas tran i_off_a avg i(vma) from=2n to=4.5n
let i_off_ua = i_off_a*1e6

* start points, release times and final values
* The last release edge counts, because during the supply ramp the logic passes VDD/2 before it has decided.
meas tran vdd_end find v(vddb) at=299n
let en_half = vdd_end/2
let rail_90 = 0.9*vdd_end
meas tran t_en when v(ena)=$&en_half rise=1
meas tran t_rail when v(vddb)=$&rail_90 rise=1
meas tran t_rel_a when v(xa.bypg)=$&en_half rise=1
meas tran t_rel_b when v(xb.bypg)=$&en_half rise=last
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

* wells at their start level: last exit before the release from 10 mV of the loop's final value
let before_a = time lt t_rel_a
let err_wa = abs(v(fas) - la_end)*before_a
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
print i_off_ua t_settle_en_ns t_settle_ramp_ns t_settle_ns t_start_ns release_error_mv release_error_ramp_mv wells_drift_mv fwd_v fwd_ramp_v fwd_peak_en_v fwd_peak_ramp_v
.endc

.end
