Barley-Quad function bench

.include $ROOT/spice/barley_quad.spice

.include $ROOT/benches/pins.inc

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.save v(sup) i(vsup) v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell)
.save v(xdut.xcore.vdds_i) v(xdut.xcore.vdds_q)
.save v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn)
.save v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)

.control
* run from enable into a 50 ns steady window
tran 2.5p 160n

* supply power and well level over the steady window
meas tran isup avg i(vsup) from=110n to=160n
meas tran vsup avg v(sup) from=110n to=160n
meas tran vwell avg v(xdut.vwell) from=110n to=160n
let p_mw = -isup*vsup*1e3
let fwd_v = vsup - vwell
print p_mw fwd_v

* hand the waveforms to the post measure
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.xcore.vdds_i) v(xdut.xcore.vdds_q) v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn) v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
echo "t_enable t_steady" > timing.txt
echo "2.05e-9 110e-9" >> timing.txt
.endc

.end
