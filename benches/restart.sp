Barley-Quad re-enable bench

.include $ROOT/spice/barley_quad.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/start_noise.inc

* enable, 100 ns low once running, enable again
* EN falls 100 ns after the first edge, by when a start that meets the start-up limit has
* finished, and rises again 100 ns later. All edges are 100 ps.
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd} 102n {vdd} 102.1n 0 202n 0 202.1n {vdd})

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.enb_q)

* A 10 ps step limit holds t90 to a fraction of a cycle in under half the time of a 2.5 ps limit.
.options klu

.control
* Stop 160 ns after the second edge, as in the start-up bench.
tran 10p 362.1n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.enb_q)
echo "t_enable" > timing.txt
echo "202.05e-9" >> timing.txt
.endc

.end
