* varactor

.subckt varactor P N VTUNE VSS

* coupling capacitors
* 1.28 pF keeps the gate swing near 0.45 V peak at the largest tank swing, so no oxide sees more than 1.98 V at VTUNE 1.5 V
XCP P GP sky130_fd_pr__cap_mim_m3_1 W=25.15 L=25.15
XCN N GN sky130_fd_pr__cap_mim_m3_1 W=25.15 L=25.15

* inversion-mode devices, source, drain and well on VTUNE
* L 0.5 for a 3 to 1 C-V ratio at a Q above 150; W 440 gives about 0.36 pF of tank swing over VTUNE 0.3 to 1.5 V
XMP VTUNE GP VTUNE VTUNE sky130_fd_pr__pfet_01v8 L=0.5 W=440 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1
XMN VTUNE GN VTUNE VTUNE sky130_fd_pr__pfet_01v8 L=0.5 W=440 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1

* gate bias to VSS
* 5 kOhm keeps the gate's bias pole near 14 MHz without loading the tank; its full 4kTR reaches the gate at 1 MHz and moves the frequency
XRP GP VSS VSS sky130_fd_pr__res_high_po W=0.35 L=4.1
XRN GN VSS VSS sky130_fd_pr__res_high_po W=0.35 L=4.1

.ends varactor
