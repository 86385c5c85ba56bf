* ind_q10

* Bench model of the differential tank inductor, which is placed outside the drawn core.
* Q is 10 at 2.4 GHz (R = 2 pi 2.4 GHz 6.2 nH / 10).
.subckt ind_q10 A B
L1 A M 6.2n
R1 M B 9.35
* inter-winding capacitance
C1 A B 25f
.ends ind_q10
