Barley-Quad function bench

.include $ROOT/spice/barley_quad.spice

.include $ROOT/benches/pins.inc

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.options klu

.save v(sup) i(vsup) v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell)
.save v(xdut.vdds_i) v(xdut.xcore.vdds_q)
.save v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn)
.save v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
.save @m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xhq.msky130_fd_pr__pfet_01v8[id]

.control
* run from enable into a 30 ns steady window
* The window opens 108 ns after EN, after the slowest start (100 ns at ss_cold) and the well level's settling.
tran 5p 140n

* supply power and well level over the steady window
meas tran isup avg i(vsup) from=110n to=140n
meas tran vsup avg v(sup) from=110n to=140n
meas tran vwell avg v(xdut.vwell) from=110n to=140n
meas tran vdds avg v(xdut.vdds_i) from=110n to=140n
meas tran icore_i avg @m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8[id] from=110n to=140n
meas tran icore_q avg @m.xdut.xcore.xhq.msky130_fd_pr__pfet_01v8[id] from=110n to=140n
let p_mw = -isup*vsup*1e3
let fwd_v = vdds - vwell
let i_core_i_ma = abs(icore_i)*1e3
let i_core_q_ma = abs(icore_q)*1e3
let p_cores_mw = (i_core_i_ma + i_core_q_ma)*vsup
let p_other_mw = p_mw - p_cores_mw
print p_mw fwd_v i_core_i_ma i_core_q_ma p_cores_mw p_other_mw

* hand the waveforms to the post measure
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell) v(xdut.vdds_i) v(xdut.xcore.vdds_q) v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn) v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
echo "t_enable t_steady" > timing.txt
echo "2.05e-9 110e-9" >> timing.txt
.endc

.end
