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
* W 5 um a unit keeps the unit's Q above 50 at 2.44 GHz; nfet_01v8 for its low off-state leakage
XS0 X0P D0 X0N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XS1 X1P D1 X1N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XS2 X2P D2 X2N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XS3 X3P D3 X3N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22

* bottom bias
* An off bottom follows the tank swing almost fully, so it is held at mid-rail: pulled to VDD it would put 2.9 V across the switch oxide at ff_hot. An on bottom is pulled to VSS so that the switch sees its whole gate drive.
* 2 x 200 kOhm divider, 4.5 uA
XRM1 VDD MID VSS sky130_fd_pr__res_high_po W=0.35 L=200
XRM2 MID VSS VSS sky130_fd_pr__res_high_po W=0.35 L=200

* bit 0 bottom drive
XI0N DN0 D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P DN0 D0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM0 DB0 DN0 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0P X0P DB0 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR0N X0N DB0 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

* bit 1 bottom drive
XI1N DN1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P DN1 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM1 DB1 DN1 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P X1P DB1 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR1N X1N DB1 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

* bit 2 bottom drive
XI2N DN2 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P DN2 D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM2 DB2 DN2 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2P X2P DB2 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR2N X2N DB2 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

* bit 3 bottom drive
XI3N DN3 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P DN3 D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM3 DB3 DN3 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3P X3P DB3 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
XR3N X3N DB3 VSS sky130_fd_pr__res_high_po W=0.35 L=19.2

.ends band_bank
