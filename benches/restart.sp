Barley-Quad re-enable bench

.include $ROOT/spice/barley_quad.spice
.include $ROOT/benches/pins.inc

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

* core Q released in the first start, off while EN is low, and released again
meas tran q_release_first when v(xdut.enb_q)=0.8 fall=1
meas tran q_off when v(xdut.enb_q)=0.8 rise=1
meas tran q_release when v(xdut.enb_q)=0.8 fall=2
let q_first_ns = (q_release_first - 2.05e-9)*1e9
let q_off_ns = (q_off - 102.05e-9)*1e9
let q_release_ns = (q_release - 202.05e-9)*1e9
print q_first_ns q_off_ns q_release_ns

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
echo "t_enable" > timing.txt
echo "202.05e-9" >> timing.txt
.endc

.end
