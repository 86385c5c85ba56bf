* Barley-Quad pins and loads

.param code=8 vtune=0.9
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supply
VSUP SUP 0 {vdd}
RSUP SUP VDD 0.1

* band code and tuning through 1 kOhm
REN ENS EN 1k
VB0 B0S 0 {vdd*bit0}
RB0 B0S B0 1k
VB1 B1S 0 {vdd*bit1}
RB1 B1S B1 1k
VB2 B2S 0 {vdd*bit2}
RB2 B2S B2 1k
VB3 B3S 0 {vdd*bit3}
RB3 B3S B3 1k
VVT VTS 0 {vtune}
RVT VTS VTUNE 1k

XDUT VDD 0 EN B0 B1 B2 B3 VTUNE IP_O QP_O IN_O QN_O barley_quad

* mixer-switch loads
CIP IP_O 0 100f
CIN IN_O 0 100f
CQP QP_O 0 100f
CQN QN_O 0 100f
