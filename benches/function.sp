Barley-Quad function bench

.include $ROOT/spice/barley_quad.spice

.include $ROOT/benches/pins.inc

* steady window
* One window at every supply. At 1.62 V the cores start last (up to 90 ns after EN) and the wells then
* take about 60 ns to absorb their rectified current, so the window opens 160 ns after EN. The settled
* phase-error record (make phase-error-settled) moves it later with --at t_open.
.param t_open=160n
.csparam t_open={t_open}

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.options klu

.save v(sup) i(vsup) v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell)
.save v(xdut.vdds_i) v(xdut.vdds_q)
.save v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn)
.save v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
.save @m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xhq.msky130_fd_pr__pfet_01v8[id]

.control
* run from enable into a 30 ns steady window
let t_close = t_open + 30e-9
tran 8p $&t_close

* supply power and well level over the steady window
meas tran isup avg i(vsup) from=$&t_open to=$&t_close
meas tran vsup avg v(sup) from=$&t_open to=$&t_close
meas tran vwell avg v(xdut.vwell) from=$&t_open to=$&t_close
meas tran vdds avg v(xdut.vdds_i) from=$&t_open to=$&t_close
meas tran icore_i avg @m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8[id] from=$&t_open to=$&t_close
meas tran icore_q avg @m.xdut.xcore.xhq.msky130_fd_pr__pfet_01v8[id] from=$&t_open to=$&t_close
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
wrdata waves.txt v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell) v(xdut.vdds_i) v(xdut.vdds_q) v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn) v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
echo "t_enable t_steady" > timing.txt
echo "2.05e-9 $&t_open" >> timing.txt
.endc

.end
