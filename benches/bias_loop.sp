Barley-Quad well-level loop bench

* Copies 1 to 6 are the bias with its real well load, a qvco_core on its inductors, for the small-signal loop
* gain. The loop is broken between VLOOP and VSENSE: copies 1 and 4 inject a voltage there, copies 2 and 5 a
* current, copies 3 and 6 are closed. Copies 4 to 6 hold the release timer at zero, so the well stage's gate
* filter stays bypassed and its follower runs at its raised current. Their switched rails come from a source
* at 98.7 % of VDD, because with the header on .op puts the core at its metastable rest, where the header
* drop responds to VWELL as the running core's does not.
* The loop through the real header and the running core is stepped in bias_header.

VS VDD 0 {vdd}
REN VDD EN 1k
VDSS VDDSS 0 {0.987*vdd}

.subckt cell VDD EN VDDSS VLOOP VSENSE VWELL VDDS
VMD VDD VDDB 0
VMS VDDS VDDSB 0
X VDDB 0 EN VDDSB VDDSB VWELL VLOOP VSENSE bias
RDS VDDSS VDDS 0.01
XC VDD 0 VDD VDD VDD VWELL VT 0 0 0 0 IP IN QP QN VDDS VDDS qvco_core
XLI IP IN ind_q10
XLQ QP QN ind_q10
VVT VT 0 0.9
.ends

* released
X1 VDD EN VDDSS L1 S1 W1 D1 cell
VINJ1 S1 L1 DC 0 AC 1
X2 VDD EN VDDSS L2 S2 W2 D2 cell
VJ2 L2 S2 DC 0
IINJ2 0 S2 DC 0 AC 1
X3 VDD EN VDDSS L3 L3 W3 D3 cell

* bypassed
X4 VDD EN VDDSS L4 S4 W4 D4 cell
VINJ4 S4 L4 DC 0 AC 1
VT4 x4.x.tm 0 0
X5 VDD EN VDDSS L5 S5 W5 D5 cell
VJ5 L5 S5 DC 0
IINJ5 0 S5 DC 0 AC 1
VT5 x5.x.tm 0 0
X6 VDD EN VDDSS L6 L6 W6 D6 cell
VT6 x6.x.tm 0 0

* reference input for .noise
VNIN NIN 0 DC 0 AC 1
RNIN NIN 0 1k

.control
* operating point and where the loop rests
op
let fwd_v = v(d3) - v(w3)
let fwd_bypassed_v = v(d6) - v(l6)
let i_replica_ua = @m.x3.x.xmrn.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let p_bias_fixed_mw = (v.x3.vmd#branch * v(vdd) + v.x3.vms#branch * v(d3)) * 1e3
let at_vdd = fwd_v lt 2e-3
print fwd_v fwd_bypassed_v i_replica_ua p_bias_fixed_mw at_vdd

* loop gain in both filter states, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 20 1k 1g
let tv = -v(l1)/v(s1)
let ti = -i(vj2)/(1 + i(vj2))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let tvb = -v(l4)/v(s4)
let tib = -i(vj5)/(1 + i(vj5))
let tlb = (tvb*tib - 1)/(tvb + tib + 2)
let tdbb = db(tlb)
let tphb = 180/pi*cph(tlb)
meas ac dc_gain_db find tdb at=1e3
meas ac dc_gain_bypassed_db find tdbb at=1e3
meas ac ph_dc find tph at=1e3
meas ac ph_dcb find tphb at=1e3

* The loop rests on its clamp (or at VDD) where its gain at DC is below unity, and has no crossover then.
let regulating = (dc_gain_db gt 0) * (dc_gain_bypassed_db gt 0)
let at_clamp = (1 - regulating) * (1 - op1.at_vdd)
print dc_gain_db dc_gain_bypassed_db at_clamp
if regulating
  meas ac ugf when tdb=0 fall=1
  meas ac ph_ugf find tph at=ugf
  meas ac ugfb when tdbb=0 fall=1
  meas ac ph_ugfb find tphb at=ugfb
  * phase taken from its low-frequency value, which is 0 for negative feedback
  let ugf_mhz = ugf/1e6
  let ugf_bypassed_mhz = ugfb/1e6
  let pm_released_deg = 180 + ph_ugf - ph_dc
  let pm_bypassed_deg = 180 + ph_ugfb - ph_dcb
  print ugf_mhz ugf_bypassed_mhz pm_released_deg pm_bypassed_deg
end

* noise at 1 MHz, filtered well level and loop output
noise v(w3) VNIN lin 1 1meg 1meg
setplot noise1
let vwell_noise_nv = onoise_spectrum * 1e9
print vwell_noise_nv
noise v(l3) VNIN lin 1 1meg 1meg
setplot noise2
let vloop_noise_nv = onoise_spectrum * 1e9
print vloop_noise_nv

if ac1.regulating
  let pm_deg = ac1.pm_released_deg
  if ac1.pm_bypassed_deg < pm_deg
    let pm_deg = ac1.pm_bypassed_deg
  end
  print pm_deg
end
.endc

.end
