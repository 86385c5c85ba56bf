Barley-Quad wrong-sense start bench

.include $ROOT/spice/barley_quad.spice
.include $ROOT/benches/pins.inc

* enabled from the start
VEN ENS 0 {vdd}

* Q-leading kick
* Both cores start from their balanced operating point, and Q is kicked 100 ps (about a quarter period) ahead of I with about a third of the final swing, far above the start noise.
IKQ xdut.qn xdut.qp PULSE(0 4m 0.2n 20p 20p 80p 1)
IKI xdut.in xdut.ip PULSE(0 4m 0.3n 20p 20p 80p 1)

.save v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(xdut.xcore.vdds_i) v(xdut.xcore.vdds_q)
.save v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn)
.save v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)

.control
tran 2.5p 150n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.xcore.vdds_i) v(xdut.xcore.vdds_q) v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn) v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
echo "t_enable t_steady" > timing.txt
echo "0 100e-9" >> timing.txt
.endc

.end
