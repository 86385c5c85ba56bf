Barley-Quad start-up bench

.include $ROOT/spice/barley_quad.spice
.include $ROOT/benches/pins.inc

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

.control
* The final amplitude is taken after 150 ns, five bias time constants and more.
tran 2.5p 250n

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
echo "t_enable" > timing.txt
echo "2.05e-9" >> timing.txt
.endc

.end
