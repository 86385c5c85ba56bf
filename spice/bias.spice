* bias

.subckt bias VDD VSS EN VWELL VSENSE

* enable
XIENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm reference
* K = 4 in weak inversion with about 47 kOhm gives a PTAT current near 1.3 uA at tt
XMN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2a pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2b pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2c pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2d pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR1 ns VSS VSS sky130_fd_pr__res_high_po W=0.35 L=50
* lvt mirror for headroom at 1.62 V and -40 C
XMP1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP1 pg EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 ng enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CTAT current for the clamp
* Two stacked lvt diodes at the reference current less one Vgs, across 250 um of poly, give about 2.5 uA falling with temperature.
XMVD vd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1 vd vd vm VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 vm vm VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX c vd f VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRX f VSS VSS sky130_fd_pr__res_high_po W=0.35 L=250
XMPC c c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP2 c EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 vd enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* su stays high until the reference runs; the MIM from EN lifts it at once on an EN edge or a supply ramp, which a weak pull-up alone did not do.
* L 16 keeps the pull-up near 0.7 uA
XMS2 su enb VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 su ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMSR su enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSU EN su sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMK1 pg su ng VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready flag
* rdy is su delayed by about 10 ns, and holds the comparison node at its preset while the reference comes up
XRD su sud VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCD1 VSS sud VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XID1P sudb sud VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID1N sudb sud VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2P rdy sudb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2N rdy sudb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica of one core half
* exactly 1/12 of lc_core's half (pfet 144/12, nfet_lvt 18/12), its n-well on the sensed well level
XMRP g g VDD VSENSE sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRN g g rs VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* footer cuts the 123 uA at EN low with a 2 mV drop
XMRF rs EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMRU g EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica current against the target
* The 1 um copy carries about 1/8.8 of the replica, not 1/12, because of its narrow width.
XMCP xc g VDD VSENSE sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD xc xc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCM ym xc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes put about 10 MOhm on y, 26 dB of loop gain
XMCMC y vcn ym VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5.3 times the reference current, so that the loop rests at 0.10 V forward at tt
XMTP yp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6.15 nf=2 ad=0.8918 as=1.784 pd=6.73 ps=13.46
XMTPC y vcp yp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode biases
XMBNI vcn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBPI vcp ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dominant pole
* with the output gate, 15 MHz of unity gain at 62 deg of margin
XCY y VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XMYD y enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparison node preset
XMPRE ypre ypre VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRI ypre pg vpre VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPRS vpre sudb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSW y rdy ypre VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp generator
* The CTAT copy less 1.5 times the reference current sets a slope near -2.4 mV/K. The 2 um fingers keep the 20:1 limiter mirror exact, which a single narrow finger did not.
XMGA cl c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMGB cl ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=14.8 nf=3 ad=2.861 as=2.861 pd=20.89 ps=20.89
XMCLD cl cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* 16.6 kOhm pull-up, 6 uA for 0.1 V of forward bias; the limiter in series caps the pull-down at the clamp
XRW VDD VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
* weak inversion for the most gm a microamp
XMS VWELL y s VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML1 s cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* decoupling to VDD, small because it sits inside the loop
XCDW VDD VWELL sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* VWELL held at VDD until the reference is ready, supply ramp included
XMWU VWELL sudb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
