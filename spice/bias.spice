* bias: well-level reference of Barley-Quad (first cut)
*
* Ports: VDD VSS EN VWELL
*
* VWELL = VDD - Iw * RW. Iw is the drain current of MS (gate Y) in series with the limiter ML,
* whose saturation current is the temperature-shaped clamp ICL(T), so 0 <= VDD - VWELL <= ICL*RW.
* Y is the high-impedance comparison node: a 1/24 copy of the replica current (replica pfet copy
* XMCP, NMOS mirror XMCD/XMCM) against the target current from the constant-gm reference (XMTP).
* The loop can only pull VWELL down from VDD; with the reference off there is no Iw at all and
* RW holds VWELL at VDD.
*
* Device table (sizes and reasons)
* | device            | type            | W/L (um)        | why                                                     |
* | XMRP              | pfet_01v8       | 12/0.15 nf=1    | replica: 1/12 of a core half (brief), n-well on VWELL   |
* | XMRN              | nfet_01v8_lvt   | 1.5/0.15 nf=1   | replica: 1/12 of a core half (brief)                    |
* | XMRF              | nfet_01v8       | 20/0.15 nf=4    | replica footer, cuts 125 uA at EN low; 2 mV drop        |
* | XMRU              | pfet_01v8       | 0.42/0.15       | holds replica gate at VDD at EN low (copy off)          |
* | XMCP              | pfet_01v8       | 1/0.15 nf=1     | 1/12 copy of the replica pfet, same gate, same well     |
* | XMCD, XMCM        | nfet_01v8       | 2/1, 1/1        | copy current turned to a sink; 1:2 into Y (5.2 uA)      |
* | XMTP              | pfet_01v8_lvt   | 4x 4/1          | target: 4x the reference current into Y                 |
* | CY                | cap_mim_m3_1    | 8x8             | dominant pole of the loop at Y                          |
* | MS                | nfet_01v8       | 8/0.5           | output device, weak inversion for gm/I                  |
* | ML, XMCLD         | nfet_01v8       | 20x 1/1, 1/1    | limiter: ICL = 20 x the clamp generator current         |
* | RW                | res_high_po     | 0.35/16         | 15 kOhm pull-up: Iw 6.7 uA for 0.1 V; VWELL pole        |
* | CD                | cap_mim_m3_1    | 10x10           | VWELL decoupling to VDD (wells are referred to VDD)     |
* | XMN1, XMN2a-d     | nfet_01v8       | 8/1             | constant-gm pair, K = 4, weak inversion (PTAT current)  |
* | XR1               | res_high_po     | 0.35/50         | constant-gm resistor, about 46 kOhm, 1.3 uA at tt       |
* | XMP1, XMP2        | pfet_01v8_lvt   | 4/1             | reference mirror; lvt for headroom at ss_cold, 1.62 V   |
* | XMA, XMB, XRA     | nfet_01v8, res  | 4/4, 2/1, 0.35/300 | Vgs/R current (CTAT) for the clamp                   |
* | XMPC, XMPB        | pfet_01v8_lvt   | 4/1             | Vgs/R mirror                                            |
* | XMGA, XMGB        | pfet_lvt, nfet  | 4/1, 12/1       | clamp generator: 1.0 x Ictat - 1.5 x Iptat into XMCLD   |
* | start-up          |                 |                 | XMS2 weak pull-up, XMS3/XMS3B series sense, XMK1/XMK2   |
*
.subckt bias VDD VSS EN VWELL wt=21.65 wb=14.8 wa=5.0 lbn=5 lbp=2 brk=0 cy=2.5 cd=5 csu=8 lrx=250 wx=8

* ---- enable ----
XIENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XIENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1

* ---- constant-gm reference (PTAT current Ip, about 1.3 uA at tt) ----
XMN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMN2a pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMN2b pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMN2c pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMN2d pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XR1 ns VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XMP1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XMP2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
* off at EN low
XMDP1 pg EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMDN1 ng enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* ---- CTAT current Ix, about 2.5 uA at tt (feedforward from the constant-gm reference) ----
* two stacked lvt diodes at Ip give vd; XMX (lvt) puts vd - Vgs across XRX: Ix = (Vgs + dVgs)/RX
XMVD vd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XD1 vd vd vm VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1
XD2 vm vm VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1
XMX c vd f VSS sky130_fd_pr__nfet_01v8_lvt L=1 W={wx} nf=2
XRX f VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lrx}
XMPC c c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XMDP2 c EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMDN2 vd enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* ---- start-up ----
* su is high until the constant-gm reference runs: weak pull-up (only with EN high) against
* XMS3, a copy of the constant-gm NMOS; a MIM from EN lifts su at once on an EN edge or a
* supply ramp; XMK1 then injects from pg into ng. Everything else is fed from this reference.
XMS2 su enb VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1
XMS3 su ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XMSR su enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XCSU EN su sky130_fd_pr__cap_mim_m3_1 W={csu} L={csu}
XMK1 pg su ng VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
* delayed copy of su: rdy is high (preset on) until a few ns after the references run
XRD su sud VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCD1 VSS sud VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XID1P sudb sud VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XID1N sudb sud VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XID2P rdy sudb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XID2N rdy sudb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* ---- replica of one core half, 1/12 ----
XMRP g g VDD VWELL sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMRN g g rs VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
XMRF rs EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
XMRU g EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1

* ---- comparison: copy of the replica current against the target ----
XMCP xc g VDD VWELL sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMCD xc xc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XMCM ym xc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMCMC y vcn ym VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMTP yp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W={wt} nf=7
XMTPC y vcp yp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1
* cascode biases from the reference
XMBNI vcn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XMBN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 L={lbn} W=0.42 nf=1
XMBPI vcp ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMBP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lbp} W=0.42 nf=1
XCY y VSS sky130_fd_pr__cap_mim_m3_1 W={cy} L={cy}
XMYD y enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* preset of Y while the references start
XMPRE ypre ypre VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMPRI ypre pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1
XMPSW y rdy ypre VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* ---- clamp generator: Icl_gen = Ic - 1.5 Ip into XMCLD; ML = 20 x XMCLD ----
XMGA cl c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W={wa} nf=1
XMGB cl ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W={wb} nf=3
XMCLD cl cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* ---- output ----
XRW VDD vwd VSS sky130_fd_pr__res_high_po w=0.35 l=16
XMS vwd y s VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
XML1 s cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=20
XCDW VDD vwd sky130_fd_pr__cap_mim_m3_1 W={cd} L={cd}
* loop-break point for the loop-gain bench (0 V; brk=1 injects 1 V AC there)
VBRK vwd VWELL dc 0 ac {brk}

.ends bias
