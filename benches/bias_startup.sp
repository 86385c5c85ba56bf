Barley-Quad well-level start-up bench

* Copy A is enabled through 1 kOhm with a 100 ps edge at 50 ns, its supply up from the start.
* Copy B has EN tied high through 1 kOhm and its supply ramped from 0 to vdd in 100 ns.
* Each has the real well load: a qvco_core with its headers off, on its inductors.
* Settling runs from EN's midpoint (A) or the rail reaching 90 % (B) until VWELL stays within 5 mV of its value at 1.99 us.

* copy A, from EN
VSA SA 0 {vdd}
RSA SA VDDA 1
CA VDDA 0 10p
VENA ENAS 0 PWL(0 0 50n 0 50.1n {vdd})
RENA ENAS ENA 1k
XA VDDA 0 ENA VWA VWA bias
XCA VDDA 0 VDDA VDDA VWA VTA 0 0 0 0 IPA INA QPA QNA qvco_core
XLIA IPA INA ind_q10
XLQA QPA QNA ind_q10
VVTA VTA 0 0.9

* copy B, from a supply ramp
VSB SB 0 PWL(0 0 10n 0 110n {vdd})
RSB SB VDDB 1
CB VDDB 0 10p
RENB VDDB ENB 1k
XB VDDB 0 ENB VWB VWB bias
XCB VDDB 0 VDDB VDDB VWB VTB 0 0 0 0 IPB INB QPB QNB qvco_core
XLIB IPB INB ind_q10
XLQB QPB QNB ind_q10
VVTB VTB 0 0.9

.save v(vdda) v(vddb) v(vwa) v(vwb) v(ena) i(vsa)

.control
tran 0.1n 2u 0 0.5n

* current with EN low
meas tran i_off_a avg i(vsa) from=30n to=45n
let i_off_ua = -i_off_a*1e6

* final values and start points
meas tran vwa_end find v(vwa) at=1.99u
meas tran vwb_end find v(vwb) at=1.99u
meas tran vdda_end find v(vdda) at=1.99u
meas tran vddb_end find v(vddb) at=1.99u
let en_half = vdda_end/2
let rail_90 = 0.9*vddb_end
meas tran t_en when v(ena)=$&en_half rise=1
meas tran t_rail when v(vddb)=$&rail_90 rise=1

* last exit from the 5 mV band
let error_a = abs(v(vwa) - vwa_end)
let error_b = abs(v(vwb) - vwb_end)
meas tran ta_last when error_a=5m cross=last
meas tran tb_last when error_b=5m cross=last
let t_settle_en_ns = (ta_last - t_en)*1e9
let t_settle_ramp_ns = (tb_last - t_rail)*1e9
let t_settle_ns = t_settle_en_ns
if t_settle_ramp_ns > t_settle_en_ns
  let t_settle_ns = t_settle_ramp_ns
end

* forward well bias at rest and at its peak
let fwd_v = vdda_end - vwa_end
let forward_a = v(vdda) - v(vwa)
let forward_b = v(vddb) - v(vwb)
meas tran fwd_peak_en_v max forward_a from=$&t_en to=1.99u
meas tran fwd_peak_ramp_v max forward_b from=$&t_rail to=1.99u
print i_off_ua t_settle_en_ns t_settle_ramp_ns t_settle_ns fwd_v fwd_peak_en_v fwd_peak_ramp_v
.endc

.end
