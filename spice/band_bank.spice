* band_bank

.subckt band_bank P N D0 D1 D2 D3 VDD VSS

* unit capacitors
* 3.6 um square MIM is 28 fF, one LSB of about 20 MHz at 2.44 GHz; bit b repeats 2^b units a side so that the bits match
XC0P1 P X0P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC0N1 N X0N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC1P1 P X1P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC1P2 P X1P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC1N1 N X1N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC1N2 N X1N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2P1 P X2P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2P2 P X2P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2P3 P X2P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2P4 P X2P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2N1 N X2N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2N2 N X2N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2N3 N X2N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC2N4 N X2N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P1 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P2 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P3 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P4 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P5 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P6 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P7 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3P8 P X3P sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N1 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N2 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N3 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N4 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N5 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N6 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N7 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XC3N8 N X3N sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6

* switches between the unit bottoms
* Two in series, so that each off device sees one bottom's excursion from drain to source, not both. Each is
* 10 um a unit, twice a single switch's width, so the pair keeps its on-resistance. Drains face the bottoms,
* because they carry fewer diffusion strips.
XS0P X0P D0 X0M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XS0N X0N D0 X0M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XS1P X1P D1 X1M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XS1N X1N D1 X1M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XS2P X2P D2 X2M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
XS2N X2N D2 X2M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
XS3P X3P D3 X3M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=32 ad=11.6 as=12.32 pd=89.28 ps=94.86
XS3N X3N D3 X3M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=32 ad=11.6 as=12.32 pd=89.28 ps=94.86

* channel hold of the on units
* Holds the on units' common mode at VSS, so that neither the tank's step at the header's closing nor its second
* harmonic lifts the channel under the gates and couples into D. As wide as one old single switch; M is a virtual ground.
XH0 X0M D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XH1 X1M D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XH2 X2M D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XH3 X3M D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22

* off-bottom level from the tank's own common mode
* The tank's common mode steps about 0.6 V when the header closes, and an off bottom follows it through its MIM.
* Taking the bottoms' level from 0.9 of the tank's common mode moves it with that step, so the bottoms land near
* 0.9 V instead of 0.5 V above it. 2 x 100 kOhm across the tank loads it with 200 kOhm differential.
XRCP P CM VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRCN N CM VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRCB CM VSS VSS sky130_fd_pr__res_high_po W=0.35 L=450

* bit 0 bottom drive
XI0N DN0 D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P DN0 D0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM0 DB0 DN0 CM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0P X0P DB0 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR0N X0N DB0 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR0M X0M DB0 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

* bit 1 bottom drive
XI1N DN1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P DN1 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM1 DB1 DN1 CM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P X1P DB1 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR1N X1N DB1 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR1M X1M DB1 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

* bit 2 bottom drive
XI2N DN2 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P DN2 D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM2 DB2 DN2 CM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2P X2P DB2 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR2N X2N DB2 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR2M X2M DB2 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

* bit 3 bottom drive
XI3N DN3 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P DN3 D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM3 DB3 DN3 CM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3P X3P DB3 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR3N X3N DB3 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR3M X3M DB3 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

.ends band_bank
