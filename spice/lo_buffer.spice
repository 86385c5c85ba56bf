* lo_buffer

.subckt lo_buffer VDD VSS EN A Y

* quiet rails
* Every node but the output swings between VDDL and VSSL, which the buffer's own current holds 0.12 to 0.15 V
* inside the supply. A node overshoots its rail by up to 0.1 V at the start of each edge, through the next
* stage's Cgd, and at 1.98 V that breaks the device limit wherever it faces a node at the other rail.
* With EN low no current flows and both rails sit at the supply. 1.3 pF holds their ripple to 20 mV.
XRDL VDD VDDL VSS sky130_fd_pr__res_high_po W=2 L=1.5
XRSL VSSL VSS VSS sky130_fd_pr__res_high_po W=2 L=1.5
XCDL VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSL VSSL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* enable inverse and local enable
* ENL drives every footer and pull-up, so that their gates' kicks stay on the quiet rails and off the EN pin.
* The local pull-up is L 0.3 because it holds 1.98 V off while EN is low, and 4 um wide so that ENL
* still lifts the footers within 1 ns at ss_cold.
XMENP ENB EN VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENN ENB EN VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEAP ENL ENB VDDL VDD sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMEAN ENL ENB VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling
* 98 fF against about 22 fF at X passes 0.8 of the tank swing. The bottom plate is on A, where its
* substrate capacitance, which the model leaves out, adds to the tank and not to the divider at X.
XCC X A sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-bias feedback
* 100 kOhm holds the tank load above 13 kOhm at 0.3 V peak, where the first stage limits hardest
XRF Y1 X VSS sky130_fd_pr__res_high_po w=0.35 l=100

* Every stage has an NMOS footer and a PMOS pull-up on ENL. With EN low every node sits at VDD, so each
* PMOS is off with no drain-source voltage. A short pfet_01v8 leaks about 50 nA per um at ff, 85 C, and
* 26 um of it would otherwise see the full supply. Footers are three times their stage's NMOS, and giving
* every stage one keeps the trip points of the first two stages equal at every corner.

* first stage, self-biased at its trip point
* P to N of 3 centres the duty at ss_cold with a 0.3 V input
XMP1 Y1 X VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMN1 Y1 X FOOT1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMF1 FOOT1 ENL VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMU1 Y1 ENL VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* half the first, so the first stage keeps its gain at 2.44 GHz
XMP2 Y2 Y1 VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMN2 Y2 Y1 FOOT2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMF2 FOOT2 ENL VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMU2 Y2 ENL VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage
* fan-out of about 3 into the driver
XMP3 Y3 Y2 VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
XMN3 Y3 Y2 FOOT3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMF3 FOOT3 ENL VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
XMU3 Y3 ENL VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* 24 um P reaches 0.97 of VDD into 100 fF at ss_cold with its gate swinging between the quiet rails;
* 9 um N with its footer balances the edges
XMP4 Y Y3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XMN4 Y Y3 FOOT4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
XMF4 FOOT4 ENL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=27 nf=12 ad=3.915 as=4.567 pd=30.48 ps=35.56
XMU4 Y ENL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset pulse after EN rises
* PRE is high from about 0.3 ns until 2.5 to 5.9 ns after EN rises (ff_hot to ss_cold) and shorts X to Y1,
* so X starts at the trip point.
* Through XRF alone X comes down from VDD so slowly that the duty is still off by 5 % 15 ns after EN.
XRD ENL DLY VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCD DLY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* L 0.3 because ENB holds this pull-up off with the full supply across it while EN is low
XMKP1 NOR1 ENB VDDL VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP2 PRE DLY NOR1 VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN1 PRE ENB VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 PRE DLY VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKIP PREB PRE VDDL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKIN PREB PRE VSSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset switch
* minimum size keeps its off capacitance at X near 0.2 fF
XMTN Y1 PRE X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP Y1 PREB X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lo_buffer
