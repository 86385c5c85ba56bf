* lo_buffer

.subckt lo_buffer VDD VSS EN A Y

* enable inverse
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input coupling
* 98 fF against about 22 fF at X passes 0.8 of the tank swing. The bottom plate is on A, where its
* substrate capacitance, which the model leaves out, adds to the tank and not to the divider at X.
XCC X A sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-bias feedback
* 100 kOhm holds the tank load above 13 kOhm at 0.3 V peak, where the first stage limits hardest
XRF Y1 X VSS sky130_fd_pr__res_high_po w=0.35 l=100

* Every stage has an NMOS footer and a PMOS pull-up on EN. With EN low every node sits at VDD, so each
* PMOS is off with no drain-source voltage. A short pfet_01v8 leaks about 50 nA per um at ff, 85 C, and
* 26 um of it would otherwise see the full supply. Footers are three times their stage's NMOS, and giving
* every stage one keeps the trip points of the first two stages equal at every corner.

* first stage, self-biased at its trip point
* P to N of 3 centres the duty at ss_cold with a 0.3 V input
XMP1 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMN1 Y1 X FOOT1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMF1 FOOT1 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMU1 Y1 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* half the first, so the first stage keeps its gain at 2.44 GHz
XMP2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMN2 Y2 Y1 FOOT2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMF2 FOOT2 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMU2 Y2 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage
* fan-out of about 2.5 into the driver
XMP3 Y3 Y2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
XMN3 Y3 Y2 FOOT3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMF3 FOOT3 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
XMU3 Y3 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* 20 um P reaches VDD into 100 fF at ss_cold; 7.5 um N with its footer balances the edges
XMP4 Y Y3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMN4 Y Y3 FOOT4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 nf=6 ad=1.0875 as=1.45 pd=9.24 ps=12.32
XMF4 FOOT4 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=22.5 nf=12 ad=3.2625 as=3.8062 pd=25.98 ps=30.31
XMU4 Y EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset pulse after EN rises
* PRE is high for 1.4 to 3.3 ns after EN rises and shorts X to Y1, so X starts at the trip point.
* Through XRF alone X comes down from VDD so slowly that the duty is still off by 5 % 15 ns after EN.
XRD EN DLY VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCD DLY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* L 0.3 because ENB holds this pull-up off with the full supply across it while EN is low
XMKP1 NOR1 ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP2 PRE DLY NOR1 VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN1 PRE ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 PRE DLY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset switch
* minimum size keeps its off capacitance at X near 0.2 fF
XMTN Y1 PRE X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP Y1 PREB X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lo_buffer
