* Barley-Quad seeded start noise, for the benches that measure the start

* Each tank node gets the thermal noise current of its share of the tank loss (4kT/Rp with Rp near 380 Ohm a node).
* Samples 50 ps apart at 0.67 uA rms hold the density of 1.5 uA over 10 ps samples with a fifth of the forced time points.
INIP xdut.ip 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
ININ xdut.in 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQP xdut.qp 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
INQN xdut.qn 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
