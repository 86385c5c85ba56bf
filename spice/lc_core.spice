* lc_core

.subckt lc_core VDDS VSS P N WP WN

* cross-coupled PMOS pair, each device in its own n-well
* W 144 at L 0.15 carries 1.4 mA a side at the DC balance at tt with 0.1 V of forward well bias. There the PMOS
* hold 0.59 of the pair's gm, and 0.47 at ss_cold on the clamp (0.3 V forward).
XMP1 P N VDDS WP sky130_fd_pr__pfet_01v8 L=0.15 W=144 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
XMP2 N P VDDS WN sky130_fd_pr__pfet_01v8 L=0.15 W=144 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06

* cross-coupled NMOS pair
* W 18 keeps the N to P width ratio at 1 to 8; L 0.15 for the least threshold at ss, -40 C
XMN1 P N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=18 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06
XMN2 N P VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=18 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06

.ends lc_core
