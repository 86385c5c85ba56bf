Barley-Quad start-up bench

.include $ROOT/spice/barley_quad.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/start_noise.inc

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.enb_q)

* A 10 ps step limit holds t90 to a fraction of a cycle in under half the time of a 2.5 ps limit.
.options klu

.control
* Stop 160 ns after EN, so that a t90 up to the 100 ns limit still leaves the 60 ns settled tail
* that the t90 measure needs.
tran 10p 162.1n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.enb_q)
echo "t_enable" > timing.txt
echo "2.05e-9" >> timing.txt
.endc

.end
