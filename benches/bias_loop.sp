bias_loop: loop gain, operating point and VWELL noise of the well-level loop
* Load on VWELL: STAND-IN for qvco_core's well network (qvco_core not yet on main):
* four res_high_po w=0.35 l=19.5 (about 20 kOhm each) into 100 fF each (to VSS).
* Loop gain: Middlebrook double injection (voltage and current) at the break VBRK inside the
* bias, between the output driver (node vwd: RW, MS, decoupling) and VWELL (replica and copy
* n-wells and the well load). Copy 1 injects voltage (brk=1), copy 2 injects current into
* VWELL; copy 3 is untouched and gives the operating point and the noise.
*   Tv = -v(vwd)/v(VWELL)  Ti = iD/iS  T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Each copy has its own supply, through 1 Ohm with 10 pF of rail decoupling, so that the
* injections do not couple between copies; EN comes through 1 kOhm.

Vs vs 0 {vdd}
Rs1 vs vdd1 1
Cs1 vdd1 0 10p
Rs2 vs vdd2 1
Cs2 vdd2 0 10p
Vs3 vs3 0 {vdd}
Rs3 vs3 vdd 1
Cs3 vdd 0 10p
Ren1 vs en1 1k
Ren2 vs en2 1k
Ren3 vs3 en 1k

X1 vdd1 0 en1 vw1 bias brk=1
X2 vdd2 0 en2 vw2 bias
Ii2 0 vw2 dc 0 ac 1
X3 vdd 0 en vw3 bias

XL1a vw1 w1a 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL1b vw1 w1b 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL1c vw1 w1c 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL1d vw1 w1d 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
C1a w1a 0 100f
C1b w1b 0 100f
C1c w1c 0 100f
C1d w1d 0 100f
XL2a vw2 w2a 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL2b vw2 w2b 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL2c vw2 w2c 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL2d vw2 w2d 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
C2a w2a 0 100f
C2b w2b 0 100f
C2c w2c 0 100f
C2d w2d 0 100f
XL3a vw3 w3a 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL3b vw3 w3b 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL3c vw3 w3c 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
XL3d vw3 w3d 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
C3a w3a 0 100f
C3b w3b 0 100f
C3c w3c 0 100f
C3d w3d 0 100f

* reference input for .noise (no effect on the circuit)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
op
let fwd_v = v(vdd) - v(vw3)
let i_replica_ua = @m.x3.xmrn.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
* one bias block's supply current (copy 3 has a source of its own)
let i_bias_ua = -i(Vs3) * 1e6
let p_bias_mw = i_bias_ua * v(vdd) * 1e-3
* the limiter ML is saturated only when the loop rests on the clamp
let at_clamp = v(x3.s) gt 0.1
let at_vdd = fwd_v lt 1e-3
print fwd_v i_replica_ua i_bias_ua p_bias_mw at_clamp at_vdd

ac dec 40 1k 1g
let tv = -v(x1.vwd)/v(vw1)
let id2 = -i(v.x2.vbrk)
let is2 = 1 + i(v.x2.vbrk)
let ti = id2/is2
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac loop_gain_dc_db find tdb at=1e3
meas ac ph_dc find tph at=1e3
let tmax = vecmax(tdb)
if tmax > 0
  meas ac ugf when tdb=0 fall=1
  meas ac ph_ugf find tph at=ugf
  let ugf_mhz = ugf/1e6
* phase referred to its low-frequency value (0 for negative feedback)
  let pm_deg = 180 + ph_ugf - ph_dc
  print ugf_mhz pm_deg
else
  echo "note: loop gain below 0 dB at all frequencies (the loop rests on a limit): no pm_deg"
end

noise v(vw3) Vnin lin 1 1meg 1meg
setplot noise1
let vwell_noise_nv = onoise_spectrum * 1e9
print vwell_noise_nv
.endc
.end
