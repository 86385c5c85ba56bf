bias_startup: settling of the well level from EN and from a supply ramp
* Load on VWELL: STAND-IN for qvco_core's well network (qvco_core not yet on main):
* four res_high_po w=0.35 l=19.5 (about 20 kOhm each) into 100 fF each (to VSS).
* Copy A: supply up from the start (through 1 Ohm, 10 pF on the rail), EN driven through 1 kOhm
*         with a 100 ps edge at 50 ns.
* Copy B: supply ramp 0 to vdd in 100 ns (from 10 ns) through 1 Ohm, 10 pF on the rail, EN tied
*         to that rail through 1 kOhm (EN already high).
* Settling: from EN's midpoint (A) or from the rail reaching 90 % (B) until VWELL stays within
* 5 mV of its final value (the value at 1.99 us).

.param ten=50n tr0=10n tramp=100n
Vsa sa 0 {vdd}
Rsa sa vdda 1
Ca vdda 0 10p
Vena ena_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Rena ena_s ena 1k
XA vdda 0 ena vwa bias
XLa1 vwa wa1 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XLa2 vwa wa2 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XLa3 vwa wa3 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XLa4 vwa wa4 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
CLa1 wa1 0 100f
CLa2 wa2 0 100f
CLa3 wa3 0 100f
CLa4 wa4 0 100f

Vsb sb 0 pwl(0 0 {tr0} 0 {tr0+tramp} {vdd})
Rsb sb vddb 1
Cb vddb 0 10p
Renb vddb enb_ 1k
XB vddb 0 enb_ vwb bias
XLb1 vwb wb1 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XLb2 vwb wb2 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XLb3 vwb wb3 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XLb4 vwb wb4 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
CLb1 wb1 0 100f
CLb2 wb2 0 100f
CLb3 wb3 0 100f
CLb4 wb4 0 100f

.control
tran 0.1n 2u 0 0.5n
* static current with EN low (copy A before EN)
meas tran i_off_a avg i(Vsa) from=30n to=45n
let i_off_ua = -i_off_a*1e6
meas tran vwa_fin find v(vwa) at=1.99u
meas tran vwb_fin find v(vwb) at=1.99u
meas tran vdda_fin find v(vdda) at=1.99u
meas tran vddb_fin find v(vddb) at=1.99u
let v_en_half = vdda_fin/2
let v_rail_90 = 0.9*vddb_fin
meas tran t_en when v(ena)=$&v_en_half rise=1
meas tran t_90 when v(vddb)=$&v_rail_90 rise=1
let fwd_v = vdda_fin - vwa_fin
let fwd_ramp_v = vddb_fin - vwb_fin
let erra = abs(v(vwa) - vwa_fin)
let errb = abs(v(vwb) - vwb_fin)
meas tran ta_last when erra=5m cross=last
meas tran tb_last when errb=5m cross=last
let t_settle_en_ns = (ta_last - t_en)*1e9
let t_settle_ramp_ns = (tb_last - t_90)*1e9
if t_settle_en_ns < 0
  let t_settle_en_ns = 0
end
if t_settle_ramp_ns < 0
  let t_settle_ramp_ns = 0
end
let t_settle_ns = t_settle_en_ns
if t_settle_ramp_ns > t_settle_en_ns
  let t_settle_ns = t_settle_ramp_ns
end
* largest forward bias of the wells: after EN (A); during the ramp, before the rail reaches
* 90 % (B, the RC lag of RW and the well load while nothing can conduct yet); after that (B)
let fwda = v(vdda) - v(vwa)
let fwdb = v(vddb) - v(vwb)
meas tran fwd_peak_en_v max fwda from=$&t_en to=1.99u
meas tran fwd_ramp_lag_v max fwdb from=0 to=$&t_90
meas tran fwd_peak_ramp_v max fwdb from=$&t_90 to=1.99u
print i_off_ua t_settle_en_ns t_settle_ramp_ns t_settle_ns fwd_v fwd_ramp_v fwd_peak_en_v fwd_ramp_lag_v fwd_peak_ramp_v
.endc
.end
