* ctrl

.subckt ctrl VDD VSS EN B0 B1 B2 B3 IP IN QP QN ENB_I ENB_Q WELL_HOLDB D0 D1 D2 D3

* band code buffers
* minimum inverters into a 4x stage, which drives the bank switch gates (about 60 fF for bit 3)
XB0AN B0B B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0AP B0B B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB0BN D0 B0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB0BP D0 B0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XB1AN B1B B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1AP B1B B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1BN D1 B1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB1BP D1 B1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XB2AN B2B B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2AP B2B B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2BN D2 B2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB2BP D2 B2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XB3AN B3B B3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3AP B3B B3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3BN D3 B3B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3BP D3 B3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* enable buffer
XE1N ENB1 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1P ENB1 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE2N EN2 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XE2P EN2 ENB1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* sequence reset, high while EN is low
XE3N RST EN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE3P RST EN2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* header driver
* 16/32 um drives both 480 um header gates (about 1.8 pF) with edges under 1 ns
XHI1N HI1 EN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHI1P HI1 EN2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHI2N HI2 HI1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XHI2P HI2 HI1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XHI3N ENB_I HI2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XHI3P ENB_I HI2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* well hold driver
* WELL_HOLDB is low from EN until HOLD falls (4.5 ns after EN at ff, -40 C and 9.5 ns at ss_cold), so
* the wells stay tied to the rails through the header edge and the tank common-mode step. The chain
* has the header driver's depth, so the holds close with the headers.
XWHNA WHN EN2 WHX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWHNB WHX HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWHPA WHN EN2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWHPB WHN HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWH1N WH1 WHN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWH1P WH1 WHN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/8 um drives the four 20 um hold gates (about 0.15 pF)
XWH2N WELL_HOLDB WH1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XWH2P WELL_HOLDB WH1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* detector bias, off while EN is low
* 100 kOhm gives about 10 uA of reference current
XISW ITOP RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRREF ITOP NB VSS sky130_fd_pr__res_high_po W=0.35 L=100
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PB carries twice the reference current for the tail, the offset sources and DLY
XMNT PB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 50 kOhm in all sets VB at half VDD and settles it within about 3 ns
XBSW BTOP RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* BTOP held low while EN is low. Left floating, RST's fall kicked it 0.24 V below VSS through
* XBSW's gate overlap, 2.22 V across XBSW at ff, -40 C.
XBHN BTOP RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32 fF takes up the rest of the kick
XCBT BTOP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRDT BTOP VB VSS sky130_fd_pr__res_high_po W=0.35 L=24.13
XRDB VB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=24.13

* detector hold and blanking
* DLY is charged by half the reference current, so it ramps only once the detector bias
* runs, whether EN rises or the supply ramps with EN high. It is discharged at once when EN falls.
* HOLD keeps the peak and reference holds low, and the release latch clear, until DLY reaches
* 0.35 VDD (3.5 to 7 ns after EN), past the tank common-mode step when header I closes. BLK keeps
* OUT low until DLY reaches 0.55 VDD (4 to 8 ns after EN).
XDCH DLY PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XCBL DLY VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XZBL DLY RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* skewed low, trips near 0.35 VDD
XHDN HOLD DLY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XHDP HOLD DLY VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* skewed high, trips near 0.55 VDD
XBLN BLK DLY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBLP BLK DLY VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* core I detector front end
* Each tank node drives a follower gate through 9 fF, so the follower pair holds the peak of
* max(IP, IN) less one Vgs. The reference gate GIR is the mean of the two follower gates, so it
* carries their common mode but not the tank swing. Seen from the tank, 9 fF in series with the
* gate node loads each node with about 3 fF, and the MIM's own mismatch reaches the tank reduced
* about ten times. A coupling cap into a node that the two tank nodes drive in antiphase would
* load the tank with its whole value instead.
CWDIP IP VSS 3f
CWDIN IN VSS 3f
* smallest MIM that still passes 0.7 of the swing to the gate
XKIP IP GIP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XKIN IN GIN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* 50 kOhm to VB and 100 kOhm to GIR keep the gates settling in under 1 ns and load each
* tank node with about 70 kOhm
XRGIP GIP VB VSS sky130_fd_pr__res_high_po W=0.35 L=49.22
XRGIN GIN VB VSS sky130_fd_pr__res_high_po W=0.35 L=49.22
XRAIP GIP GIR VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRAIN GIN GIR VSS sky130_fd_pr__res_high_po W=0.35 L=100
* The offset current into GIR across 50 kOhm sets the detector threshold. It is half the
* reference current, so it scales with VDD less one Vgs, as the tank amplitude does. The two
* sinks take it back out at the follower gates, so none flows into VB.
XOIR GIR PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOIP GIP NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOIN GIN NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt followers leave PKI 0.15 V above VSS at rest at ss_cold
XFIP VDD GIP PKI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIN VDD GIN PKI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIR1 VDD GIR RFI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIR2 VDD GIR RFI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core I peak and reference holds
* RFI carries exactly twice what PKI carries (hold cap, sink, comparator gate, reset), so both
* slew alike after a common-mode step.
* 20 fF with its comparator gate droops about 15 mV a cycle at the 1 uA sink
XHPI PKI VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XHRI1 RFI VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XHRI2 RFI VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* 1 uA sinks, a tenth of the reference, and minimum resets
XSPI PKI NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRI1 RFI NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRI2 RFI NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZPI PKI HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZRI1 RFI HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZRI2 RFI HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRI VDD RFI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* comparator tail
* 20 uA, with 0.5 V of headroom above TAIL at ss_cold
XMPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* comparator
* Wide short inputs in their own wells keep the tail in saturation with RFI at 0.35 V at ss_cold,
* where a PMOS needs about 0.8 V of gate drive. The lvt mirror keeps both inputs in range down
* to about 0.1 V, and its 1.25 ratio holds OUT low while PKI equals RFI.
XCPA DA PKI TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCPB OUT RFI TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNB OUT DA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* OUT held low while blanked
XZO OUT BLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip buffer
* Skewed low because OUT rises only to about a PMOS threshold above RFI.
XT1N SETB OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P SETB OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N SET SETB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P SET SETB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* release latch, set by the detector and cleared by HOLD
* HOLD rather than RST clears it, so it also comes up cleared when the supply ramps with EN high.
* The 1.68 um pull-ups drive the tank hold chain's 6 um input in about 0.2 ns.
XLAP1 LA1 SET VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLAP2 RELB REL LA1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLAN1 RELB SET VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN2 RELB REL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBP1 LB1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLBP2 REL RELB LB1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLBN1 REL HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBN2 REL RELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 18 fF on each side keeps the latch within its rails when it flips. Without them the tank hold
* driver's gate overlap pulled REL 0.11 V below VSS.
XCREL REL VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCRELB RELB VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* tank hold driver
XHQ1N HQ1 REL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHQ1P HQ1 REL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHQ2N HQ2 HQ1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XHQ2P HQ2 HQ1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XHQ3N ENB_Q HQ2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XHQ3P ENB_Q HQ2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* core Q dummy front end
* A copy of the core I front end and holds, with gates in place of the comparator and no output,
* so both tanks carry the same load.
CWDQP QP VSS 3f
CWDQN QN VSS 3f
XKQP QP GQP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XKQN QN GQN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XRGQP GQP VB VSS sky130_fd_pr__res_high_po W=0.35 L=49.22
XRGQN GQN VB VSS sky130_fd_pr__res_high_po W=0.35 L=49.22
XRAQP GQP GQR VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRAQN GQN GQR VSS sky130_fd_pr__res_high_po W=0.35 L=100
XOQR GQR PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOQP GQP NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOQN GQN NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFQP VDD GQP PKQ VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFQN VDD GQN PKQ VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFQR1 VDD GQR RFQ VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFQR2 VDD GQR RFQ VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPQ PKQ VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XHRQ1 RFQ VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XHRQ2 RFQ VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XSPQ PKQ NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRQ1 RFQ NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRQ2 RFQ NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZPQ PKQ HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZRQ1 RFQ HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZRQ2 RFQ HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPQ VDD PKQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XGRQ1 VDD RFQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XGRQ2 VDD RFQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends ctrl
