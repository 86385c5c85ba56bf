Barley-Quad well-level loop step through the real header

* ctrl, bias, core and inductors as in the product, started from EN by the tanks' seeded noise, so the
* replica sees the running core's own switched rail. A 5 mV step between VLOOP and VSENSE once the
* core runs gives the loop's step response with the header drop inside it. Copy R is the same circuit
* without the step and with the same noise, so the difference of the two holds the step response alone,
* clear of the wells' own settling after the cores' start.

.param code=8 vtune=0.9

.subckt tcell VDD EN VLOOP VSENSE VWELL VDDS IP IN QP QN
VMD VDD VDDB 0
VMS VDDS VDDSB 0
VMSQ VDDSQ VDDSQB 0
XCTRL VDD 0 EN 0 0 0 VDD IP IN QP QN ENB_I ENB_Q WELL_HOLDB D0 D1 D2 D3 ctrl
X VDDB 0 EN VDDSB VDDSQB VWELL VLOOP VSENSE bias
XC VDD 0 ENB_I ENB_Q WELL_HOLDB VWELL VT D0 D1 D2 D3 IP IN QP QN VDDS VDDSQ qvco_core
XLI IP IN ind_q10
XLQ QP QN ind_q10
VVT VT 0 {vtune}
.ends

* supply and enable
VST VDDT 0 {vdd}
RST VDDT VDDTR 0.1
VENT ENTS 0 PWL(0 0 2n 0 2.1n {vdd})
RENT ENTS ENT 1k

XT VDDTR ENT LT ST WT DT IPT INT QPT QNT tcell

* hold the release timer at zero
* The well stage's gate filter then stays bypassed, so the wells follow the loop within nanoseconds and the
* path through the header drop is at its strongest, and no release falls inside the step's window.
VTM xt.x.tm 0 0

* step once the core has reached its amplitude at every corner
VSTEP ST LT PWL(0 0 130n 0 130.1n 5m)

* reference copy, no step, on its own supply
VSR VDDR 0 {vdd}
RSR VDDR VDDRR 0.1
XR VDDRR ENT LR LR WR DR IPR INR QPR QNR tcell
VTMR xr.x.tm 0 0

* seeded tank noise
* Copy R takes the same noise currents through current-controlled sources, so both copies run alike.
VSIP IPT IPTS 0
INIP IPTS 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
FIPR IPR 0 VSIP 1
VSIN INT INTS 0
ININ INTS 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
FINR INR 0 VSIN 1
VSQP QPT QPTS 0
INQP QPTS 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
FQPR QPR 0 VSQP 1
VSQN QNT QNTS 0
INQN QNTS 0 DC 0 TRRANDOM(2 50p 0 0.67u 0)
FQNR QNR 0 VSQN 1

* smooth the loop output's forward bias
* The 2 ns filter keeps the tank ripple on the switched rail out of the step measures.
ELT LTF 0 DT LT 1
RLT LTF LTS 1k
CLT LTS 0 2p
ELR LRF 0 DR LR 1
RLR LRF LRS 1k
CLR LRS 0 2p

.save v(lts) v(lrs) v(vddtr) v(dt) v(xt.vddsq) i(v.xt.vmd) i(v.xt.vms) i(v.xt.vmsq)

.options klu

.control
* run to 60 ns past the step
tran 0.1n 190n 0 0.1n

* bias power while the core runs
let p_bias_inst = (v.xt.vmd#branch * v(vddtr) + v.xt.vms#branch * v(dt) + v.xt.vmsq#branch * v(xt.vddsq)) * 1e3
meas tran p_bias_mw avg p_bias_inst from=110n to=129n

* step response, the stepped copy less the reference copy
let d = v(lts) - v(lrs)
meas tran fwd_run_v avg v(lts) from=115n to=129n
meas tran d_run avg d from=115n to=129n
meas tran d_step avg d from=175n to=189n
meas tran d_peak max d from=130n to=189n
meas tran d_low min d from=130n to=189n
meas tran d_tail_max max d from=160n to=189n
meas tran d_tail_min min d from=160n to=189n
let step_mv = (d_step - d_run)*1e3
let tail_ripple_mv = (d_tail_max - d_tail_min)*1e3

* The loop rests on its clamp where the step moves its output by less than a fifth of the 5 mV.
let at_clamp = abs(step_mv) lt 1
let overshoot_pct = 0
if at_clamp = 0
  let overshoot_pct = 100*(d_peak - d_step)/(d_step - d_run)
  if step_mv lt 0
    let overshoot_pct = 100*(d_low - d_step)/(d_step - d_run)
  end
end
print p_bias_mw fwd_run_v step_mv overshoot_pct tail_ripple_mv at_clamp

* phase margin of a second-order loop with that overshoot; without overshoot the damping is taken as 1 (76 deg)
let step_pm_deg = 76.35
let os_frac = overshoot_pct/100
if os_frac gt 0.001
  let ln_os = ln(os_frac)
  let zeta = -ln_os/sqrt(pi^2 + ln_os^2)
  if zeta lt 1
    let step_pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  end
end
print step_pm_deg
.endc

.end
