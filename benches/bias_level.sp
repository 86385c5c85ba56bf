Barley-Quad well-level mismatch bench

* Each copy is the bias on its real well load, a qvco_core on its inductors with its headers off, and both
* switched rails held at 98.7 % of VDD, their mean level while the cores run (bias_loop does the same).
* Copy 1 runs free, so its wells sit where the loop puts them. Copy 2 holds the loop's comparison node at
* VDD, so its output and its wells rest on the clamp whatever the loop would ask for.

VS VDD 0 {vdd}
REN VDD EN 1k
VDSS VDDSS 0 {0.987*vdd}

.subckt cell VDD EN VDDSS VWELL VLOOP VDDS
X VDD 0 EN VDDS VDDS VWELL VLOOP VLOOP bias
RDS VDDSS VDDS 0.01
XC VDD 0 VDD VDD VDD VWELL VT 0 0 0 0 IP IN QP QN VDDS VDDS qvco_core
XLI IP IN ind_q10
XLQ QP QN ind_q10
VVT VT 0 0.9
.ends

X1 VDD EN VDDSS W1 L1 D1 cell
X2 VDD EN VDDSS W2 L2 D2 cell
VCL x2.x.y VDD 0

.control
op

* forward bias of the wells, the largest of the four
let fwd_ip = v(d1) - v(x1.xc.iwp)
let fwd_in = v(d1) - v(x1.xc.iwn)
let fwd_qp = v(d1) - v(x1.xc.qwp)
let fwd_qn = v(d1) - v(x1.xc.qwn)
let fwd_v = fwd_ip
if fwd_in > fwd_v
  let fwd_v = fwd_in
end
if fwd_qp > fwd_v
  let fwd_v = fwd_qp
end
if fwd_qn > fwd_v
  let fwd_v = fwd_qn
end
let fwd_loop_v = v(d1) - v(l1)

* clamp, at the loop output and at the wells
let clamp_v = v(d2) - v(l2)
let clamp_wells_v = v(d2) - v(x2.xc.iwp)
let well_copy_error_mv = (clamp_wells_v - clamp_v)*1e3
let i_clamp_ua = @m.x2.x.xml1.msky130_fd_pr__nfet_01v8[id]*1e6
print fwd_v fwd_loop_v clamp_v clamp_wells_v well_copy_error_mv i_clamp_ua
.endc

.end
