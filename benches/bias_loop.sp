Barley-Quad well-level loop bench

* Each copy is the bias on its own supply with the real well load: a qvco_core with its headers off, on its inductors.
* The loop is broken between the bias output (VWELL and the well network) and its well sense (the replica n-wells).
* Middlebrook double injection at that point: copy 1 injects a voltage, copy 2 a current, copy 3 is closed and gives the operating point and the noise.

* copy 1, voltage injection
VS1 VDD1 0 {vdd}
REN1 VDD1 EN1 1k
X1 VDD1 0 EN1 VW1 VS1N bias
VINJ VS1N VW1 DC 0 AC 1
XC1 VDD1 0 VDD1 VDD1 VW1 VT1 0 0 0 0 IP1 IN1 QP1 QN1 qvco_core
XLI1 IP1 IN1 ind_q10
XLQ1 QP1 QN1 ind_q10
VVT1 VT1 0 0.9

* copy 2, current injection
VS2 VDD2 0 {vdd}
REN2 VDD2 EN2 1k
X2 VDD2 0 EN2 VW2 VS2N bias
VJ2 VW2 VS2N DC 0
IINJ 0 VS2N DC 0 AC 1
XC2 VDD2 0 VDD2 VDD2 VW2 VT2 0 0 0 0 IP2 IN2 QP2 QN2 qvco_core
XLI2 IP2 IN2 ind_q10
XLQ2 QP2 QN2 ind_q10
VVT2 VT2 0 0.9

* copy 3, closed
VS3 VDD3 0 {vdd}
REN3 VDD3 EN3 1k
X3 VDD3 0 EN3 VW3 VW3 bias
XC3 VDD3 0 VDD3 VDD3 VW3 VT3 0 0 0 0 IP3 IN3 QP3 QN3 qvco_core
XLI3 IP3 IN3 ind_q10
XLQ3 QP3 QN3 ind_q10
VVT3 VT3 0 0.9

* reference input for .noise
VNIN NIN 0 DC 0 AC 1
RNIN NIN 0 1k

.control
* operating point and where the loop rests
op
let fwd_v = v(vdd3) - v(vw3)
let i_replica_ua = @m.x3.xmrn.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let p_bias_mw = -i(vs3) * v(vdd3) * 1e3
let at_clamp = v(x3.s) gt 0.1
let at_vdd = fwd_v lt 1e-3
print fwd_v i_replica_ua p_bias_mw at_clamp at_vdd

* loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 1k 1g
let tv = -v(vw1)/v(vs1n)
let ti = -i(vj2)/(1 + i(vj2))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ph_dc find tph at=1e3
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
* phase taken from its low-frequency value, which is 0 for negative feedback
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf - ph_dc
print ugf_mhz pm_deg

* well-level noise at 1 MHz
noise v(vw3) VNIN lin 1 1meg 1meg
setplot noise1
let vwell_noise_nv = onoise_spectrum * 1e9
print vwell_noise_nv
.endc

.end
