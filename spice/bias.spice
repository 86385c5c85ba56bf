* bias: well-level reference of Barley-Quad (first cut)
*
* Ports: VDD VSS EN VWELL.  Parameter brk (default 0) is used only by benches/bias_loop.sp:
* brk=1 puts 1 V AC on the 0 V loop-break source VBRK (Middlebrook voltage injection).
*
* How it works
* VWELL = VDD - Iw * RW (RW about 16.6 kOhm). Iw is the drain current of MS (gate Y) in series
* with the limiter ML, whose saturation current ICL(T) is the forward-bias clamp, so
* 0 <= VDD - VWELL <= ICL * RW. The loop only pulls VWELL down from VDD; with the reference
* off there is no Iw at all and RW holds VWELL at VDD (EN low, or a supply ramp before start).
* Y is the comparison node: XMCP, a copy of the replica pfet (same gate, same n-well on VWELL),
* turned into a sink by XMCD/XMCM (1:2, cascoded) against the target current XMTP from the
* constant-gm reference (cascoded). Y carries the dominant pole (XCY plus the MS gate).
* Clamp: ICL = 20 x (Ictat - Iptat) from XMGA (copy of the CTAT current Ix) less XMGB (copy of
* the constant-gm current Ip), into the diode XMCLD; it falls to zero above about 100 C.
* Start-up: su is high until the constant-gm reference runs and kicks it (XMK1); rdy, a delayed
* copy of su, holds Y at a preset (XMPRE) while the reference comes up.
*
* Device table (W/L in um; sizes and reasons)
* | device          | type            | W/L             | why                                                   |
* | XMRP            | pfet_01v8       | 12/0.15 nf=1    | replica, 1/12 of a core half (brief); n-well on VWELL |
* | XMRN            | nfet_01v8_lvt   | 1.5/0.15 nf=1   | replica, 1/12 of a core half (brief)                  |
* | XMRF            | nfet_01v8       | 20/0.15 nf=4    | replica footer: cuts its 123 uA at EN low; 2 mV drop  |
* | XMRU            | pfet_01v8       | 0.42/0.15       | replica gate to VDD at EN low, so that XMCP is off    |
* | XMCP            | pfet_01v8       | 1/0.15          | copy of the replica pfet; narrow, so it carries about |
* |                 |                 |                 | 1/8.8 of the replica (14 uA), not 1/12                |
* | XMCD, XMCM      | nfet_01v8       | 4/1 nf=2, 2/1   | copy current to a sink, 1:2 into Y (7 uA)             |
* | XMCMC, XMTPC    | nfet, pfet_lvt  | 2/0.5, 4/0.5    | cascodes: Y at about 1 MOhm x 10, DC loop gain 26 dB  |
* | XMTP            | pfet_01v8_lvt   | 6.15/0.5 nf=2   | target, 5.3x the reference current; set so that the   |
* |                 |                 |                 | loop rests at 0.10 V forward at tt (replica 123 uA)   |
* | XMBNI/XMBN      | pfet_lvt, nfet  | 2/1, 0.42/12    | cascode bias vcn (about 1.0 V)                        |
* | XMBPI/XMBP      | nfet, pfet_lvt  | 4/1, 0.42/4     | cascode bias vcp                                      |
* | XCY             | cap_mim_m3_1    | 2.5 x 2.5       | with the MS gate, the dominant pole: UGF 15 MHz, PM 62|
* | MS (XMS)        | nfet_01v8       | 8/0.5           | output device, weak inversion for the most gm per uA  |
* | XML1, XMCLD     | nfet_01v8       | 40/1 nf=20, 2/1 | limiter, 20 x the clamp generator current (2 um fingers)|
* | XRW             | res_high_po     | 0.35/16         | 16.6 kOhm: Iw 6 uA for 0.1 V; VWELL pole about 25 MHz |
* | XCDW            | cap_mim_m3_1    | 5 x 5           | VWELL decoupling to VDD; small, as it sits in the loop |
* | XMN1, XMN2a-d   | nfet_01v8       | 8/1 nf=2        | constant-gm pair, K = 4, weak inversion (PTAT current)|
* | XR1             | res_high_po     | 0.35/50         | constant-gm resistor, about 47 kOhm: Ip 1.3 uA at tt  |
* | XMP1, XMP2      | pfet_01v8_lvt   | 4/1             | reference mirror; lvt for headroom at 1.62 V, -40 C   |
* | XMVD, XD1, XD2  | pfet_lvt, lvt   | 4/1, 2/1, 2/1   | two stacked diodes at Ip: vd                          |
* | XMX, XRX        | nfet_01v8_lvt   | 8/1 nf=2, 0.35/250 | Ix = (vd - Vgs)/RX, about 2.6 uA, CTAT             |
* | XMPC, XMGA      | pfet_01v8_lvt   | 4/1, 5/1        | Ix mirror into the clamp generator                    |
* | XMGB            | nfet_01v8       | 14.8/1 nf=3     | Ip subtracted: sets the clamp slope (about -2.4 mV/K) |
* | XMS2            | pfet_01v8       | 0.42/16         | start-up pull-up, 0.7 uA, only with EN high           |
* | XMS3            | nfet_01v8       | 16/1 nf=4       | start-up sense: 2x copy of XMN1                       |
* | XCSU            | cap_mim_m3_1    | 8 x 8           | lifts su on an EN edge or a supply ramp               |
* | XMK1            | nfet_01v8_lvt   | 1/0.15          | start-up kick from pg into ng                         |
* | XRD, XCD1, XID* | res, nfet, inv  | 0.35/100, 4/2   | rdy: su delayed by about 10 ns and buffered           |
* | XMPRE, XMPRI    | nfet, pfet_lvt  | 2/0.5, 2.5/0.5  | preset of Y (same density as MS); off after start-up  |
* | XMPSW, XPRS     | nfet, pfet      | 0.42/0.15, 1/0.15 | preset switch (rdy) and its supply switch (sudb)    |
* | XMWU            | pfet_01v8_lvt   | 2/0.35          | VWELL at VDD until rdy: ss_cold start overshoot 0.55 -> 0.46 V |
* | XMD*, XMYD, XMRU| switches        | 0.42/0.15       | EN low: mirrors off, nodes to their rails            |
*
.subckt bias VDD VSS EN VWELL brk=0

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
XMX c vd f VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2
XRX f VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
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
XCSU EN su sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMK1 pg su ng VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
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
XMTP yp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6.15 nf=2
XMTPC y vcp yp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1
* cascode biases from the reference
XMBNI vcn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
XMBN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1
XMBPI vcp ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMBP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1
XCY y VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XMYD y enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* preset of Y while the references start
XMPRE ypre ypre VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMPRI ypre pg vpre VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1
XPRS vpre sudb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMPSW y rdy ypre VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* ---- clamp generator: Icl_gen = Ic - 1.5 Ip into XMCLD; ML = 20 x XMCLD ----
XMGA cl c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5.0 nf=1
XMGB cl ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=14.8 nf=3
XMCLD cl cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* ---- output ----
XRW VDD vwd VSS sky130_fd_pr__res_high_po w=0.35 l=16
XMS vwd y s VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
XML1 s cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=20
XCDW VDD vwd sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* VWELL held at VDD until the reference is ready (su delayed), supply ramp included
XMWU vwd sudb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
* loop-break point for the loop-gain bench (0 V; brk=1 injects 1 V AC there)
VBRK vwd VWELL dc 0 ac {brk}

.ends bias
