* qvco_core

.subckt qvco_core VDD VSS ENB_I ENB_Q WELL_HOLDB VWELL VTUNE D0 D1 D2 D3 IP IN QP QN VDDS_I VDDS_Q

* core headers
* W 480 holds the drop under 2 % of VDD at the oscillating current of every corner
XHI VDDS_I ENB_I VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.18
XHQ VDDS_Q ENB_I VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.18

* switched rail decoupling
* 5 pF a core is under 7 Ohm at the second harmonic of the core current
XDI1 VDDS_I VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDI2 VDDS_I VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDI3 VDDS_I VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDI4 VDDS_I VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDQ1 VDDS_Q VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDQ2 VDDS_Q VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDQ3 VDDS_Q VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XDQ4 VDDS_Q VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85

* tank holds
* Core Q's header opens with core I's, and this switch holds core Q's tank at its DC balance until the
* release, so that core Q's rail, wells and common mode settle with core I's. The seed that core I leaves
* on core Q's tank through the wells then lags core I by about 90 deg. An identical switch, always off,
* keeps core I's tank equal. Odd nf puts equal junctions on both tank nodes.
XSQ QP ENB_Q QN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=54 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
XSI IP VSS IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=54 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9

* core I
XCI VDDS_I VSS IP IN IBP IBN lc_core
XVI IP IN VTUNE VSS varactor
XBI IP IN D0 D1 D2 D3 VDD VSS band_bank

* core Q
XCQ VDDS_Q VSS QP QN QBP QBN lc_core
XVQ QP QN VTUNE VSS varactor
XBQ QP QN D0 D1 D2 D3 VDD VSS band_bank

* well coupling
* Core Q drives the wells of core I directly and core I drives the wells of core Q crossed, so I leads Q.
* Two RC sections lag each well 77 to 124 deg behind its driving tank node. The PMOS, deep in triode at the
* tank peaks, turns its mode-selective injection up to 43 deg back towards the drive, and the 33 to 145 deg
* of lag left over at the corners and band ends favours I leading Q. A single section of the same lag passes
* less well swing, and half as much at ss and 85 C.
* 820 fF carries the drive with little loss in front of the 150 to 190 fF of well
XKI1 QP KI1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XKI2 QN KI2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XKQ1 IN KQ1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XKQ2 IP KQ2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* 760 Ohm a section, 85 % of it body, so that value and match follow the poly and not the contacts
* W 2.85 holds the head to 115 Ohm, and all eight resistors are one size so they can be drawn as one
* interdigitated array.
XRKI1 KI1 LI1 VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
XRKI2 KI2 LI2 VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
XRKQ1 KQ1 LQ1 VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
XRKQ2 KQ2 LQ2 VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
* 41 fF sets the net lag 33 to 150 deg over the corners and both crossings, and keeps the well swing at ff_hot
* under 0.22 V without the n-well estimate. Wiring will add to it once drawn.
XKSI1 LI1 VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XKSI2 LI2 VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XKSQ1 LQ1 VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XKSQ2 LQ2 VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
* second section into the well
XRKWI1 LI1 IWP VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
XRKWI2 LI2 IWN VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
XRKWQ1 LQ1 QWP VSS sky130_fd_pr__res_high_po W=2.85 L=5.42
XRKWQ2 LQ2 QWN VSS sky130_fd_pr__res_high_po W=2.85 L=5.42

* tuning node decoupling
* Both cores' varactors draw their second-harmonic current from VTUNE, and the two cores' second harmonics
* cancel only in exact quadrature, so an undecoupled VTUNE couples the cores a second time and pulls them off
* quadrature (62 deg at ss, 85 C). 4 pF holds VTUNE to about 8 Ohm at 4.9 GHz, and with a 1 kOhm source its
* corner sits near 40 MHz, far above any tuning loop.
XDT1 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XDT2 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* well feeds from VWELL
* 5 kOhm is still far above the well's own impedance at 2.44 GHz, so it sets little phase, and it lets the
* wells follow VWELL within about 5 ns through the 1 pF each one carries at DC
XRWI1 VWELL IWP VSS sky130_fd_pr__res_high_po W=0.35 L=4.8
XRWI2 VWELL IWN VSS sky130_fd_pr__res_high_po W=0.35 L=4.8
XRWQ1 VWELL QWP VSS sky130_fd_pr__res_high_po W=0.35 L=4.8
XRWQ2 VWELL QWN VSS sky130_fd_pr__res_high_po W=0.35 L=4.8

* well holds
* While the headers close, the rails and tank common modes step up and the junctions and coupling MIMs
* carry the steps into the wells. Each well is tied to its own switched rail for the few ns of
* WELL_HOLDB, so the charge goes to the header instead of lifting the well and VWELL above VDD.
* W 20 keeps a well within 0.1 V of its rail at ss_cold; the drain faces the well for the least junction.
XWIP IWP WELL_HOLDB VDDS_I VDDS_I sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XWIN IWN WELL_HOLDB VDDS_I VDDS_I sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XWQP QWP WELL_HOLDB VDDS_Q VDDS_Q sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XWQN QWN WELL_HOLDB VDDS_Q VDDS_Q sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* n-well resistance, estimate
* Each PMOS sits in a 6.2 by 13 um well inside a full tap ring, fed at the ring. Its body sees about
* 0.028 squares of the kit's n-well sheet (47 Ohm at tt). The extraction carries no well resistance,
* so this estimate stays in the schematic only.
RNIP IWP IBP R={0.0278*sw_rnw} tc1=1.483e-3 tc2=7.824e-6
RNIN IWN IBN R={0.0278*sw_rnw} tc1=1.483e-3 tc2=7.824e-6
RNQP QWP QBP R={0.0278*sw_rnw} tc1=1.483e-3 tc2=7.824e-6
RNQN QWN QBN R={0.0278*sw_rnw} tc1=1.483e-3 tc2=7.824e-6

* n-well junction loads, estimate
CJIWP IBP VSS 30f
CJIWN IBN VSS 30f
CJQWP QBP VSS 30f
CJQWN QBN VSS 30f

.ends qvco_core
