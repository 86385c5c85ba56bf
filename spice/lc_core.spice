* lc_core

.subckt lc_core VDDS VSS P N WP WN

* cross-coupled PMOS pair, each device in its own n-well
* W 144 at L 0.15 gives 1 mA a half at tt with 0.1 V forward well bias, and a 0.57 share of gm for the back-gate coupling
XMP1 P N VDDS WP sky130_fd_pr__pfet_01v8 L=0.15 W=144 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
XMP2 N P VDDS WN sky130_fd_pr__pfet_01v8 L=0.15 W=144 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06

* cross-coupled NMOS pair
* W 18 keeps the N to P width ratio at 1 to 8; L 0.15 for the least threshold at ss, -40 C
XMN1 P N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=18 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06
XMN2 N P VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=18 nf=12 ad=2.61 as=3.045 pd=21.48 ps=25.06

.ends lc_core
