* bias

.subckt bias VDD VSS EN VDDS VDDSQ VWELL VLOOP VSENSE

* enable
XIENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm reference
* 16 um of poly gives about 4.8 uA at tt. The 2 um devices keep ng light, so the reference runs within 10 ns of EN.
XMN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2a pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2b pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d pg ng ns VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 ns VSS VSS sky130_fd_pr__res_high_po W=0.35 L=16
XMP1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP1 pg EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 ng enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* su is high while EN is high and the reference's PMOS mirror carries less than about a sixth of its current.
* The trip reads the PMOS side, which the kick drives, so a kick that pins ng at su less a threshold cannot hold itself.
XMS3 sdx pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* about 1 uA at the inverter's threshold, against twice the reference current in XMS3 once it runs
XRSU sdx VSS VSS sky130_fd_pr__res_high_po W=0.35 L=600
XSUA sup sdx VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSUB su enb sup VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSUC su sdx VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUD su enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1 pg su ng VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMK1 alone follows su and fades as ng rises; pulling pg down as well turns the PMOS mirrors on hard until su falls.
XMK2 pg su VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* not-ready flag
* su delayed by about 10 ns
XRD su sud VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCD1 VSS sud VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XID1P sudb sud VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID1N sudb sud VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2P nrdy sudb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2N nrdy sudb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switched rail detect
* sw stays high while VDDS is more than about one threshold below VDD
* Hold the outputs at VDD until the switched rail is up, so the wells never sit far below a rail that is still rising.
XSDP sw VDDS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDN sw EN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP swb sw VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN swb sw VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold release, NAND of EN, rail up and reference running
* The reference running stands for the supply being up, so a supply ramp with EN high keeps the wells at VDD until the clamp is valid.
XSUP sub su VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUN sub su VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNP runb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNQ runb swb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNR runb sub VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNA runb EN hn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNB hn swb hn2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNC hn2 sub VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIP run runb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIN run runb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica of one core half
* pfet 2 um and nfet_lvt 0.42 um, the narrowest nfet. That is 1/72 and 1/43 of a core half, and the target takes up the difference.
* The n-well sits on the sensed level.
XMRP g g VDDS VSENSE sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN g g rs VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRF rs EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replica current against the target
* the 1 um copy carries about half the replica current
XMCP xc g VDDS VSENSE sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD xc xc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCM ym xc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMC y vcn ym VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 1.8 sets the target so that the loop rests near 0.10 V forward at tt
XMTP yp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.8 nf=1 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
XMTPC y vcp yp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode biases
XMBNI vcn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBPI vcp ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparison node reset
* y carries no capacitor of its own. Its device capacitance sets the dominant pole, and a larger one slows its return after start-up.
XMYD y enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* anti-windup
* Holds y within one PMOS drop of cl. The well on VDD keeps its leakage at the working point under 1 mV of level.
XAW y cl VSS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp reference
* Two copies of the reference current run one pnp unit and eight, so e1 - e2 is dVBE of a 1:8 density ratio
* whatever the reference's own spread, and e2 = VBE - dVBE.
XPA e1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XPB e2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XQ1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* clamp current
* The OTA holds x at e2, so XPO supplies (VBE - (R1/R2) dVBE) / R1 through R1 (620 units) and R2 (60 units).
XOT ot ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XOA po e2 ot VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOB od x ot VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOLA po od VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOLB od od VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* po starts from the reference gate while su is high, near its own level, so the OTA need not slew from VDD
XPOS po su pg VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQDO po EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Miller capacitor across XPO, because x carries its own pole near 30 MHz
* XRZ (about 50 kOhm, twice 1/gm of XPO) moves the capacitor's zero into the left half-plane. Without it the
* second stage's gain of about two lets the zero near 16 MHz take the loop to -10 deg of margin at ss_cold.
XCM po xz sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRZ xz x VSS sky130_fd_pr__res_high_po W=0.35 L=120
XPO x po VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO2 cl po VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=3 ad=2.32 as=2.32 pd=12.58 ps=12.58
XR2a e1 rb1 VSS sky130_fd_pr__res_high_po W=1 L=20
XR2b rb1 rb2 VSS sky130_fd_pr__res_high_po W=1 L=20
XR2c rb2 x VSS sky130_fd_pr__res_high_po W=1 L=20

XR1_1 x ra1 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_2 ra1 ra2 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_3 ra2 ra3 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_4 ra3 ra4 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_5 ra4 ra5 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_6 ra5 ra6 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_7 ra6 ra7 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_8 ra7 ra8 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_9 ra8 ra9 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_10 ra9 ra10 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_11 ra10 ra11 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_12 ra11 ra12 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_13 ra12 ra13 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_14 ra13 ra14 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_15 ra14 ra15 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_16 ra15 ra16 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_17 ra16 ra17 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_18 ra17 ra18 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_19 ra18 ra19 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_20 ra19 ra20 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_21 ra20 ra21 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_22 ra21 ra22 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_23 ra22 ra23 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_24 ra23 ra24 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_25 ra24 ra25 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_26 ra25 ra26 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_27 ra26 ra27 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_28 ra27 ra28 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_29 ra28 ra29 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_30 ra29 ra30 VSS sky130_fd_pr__res_high_po W=1 L=20
XR1_31 ra30 VSS VSS sky130_fd_pr__res_high_po W=1 L=20

* clamp mirror
XMCLD cl cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLR cl enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop output
* An eighth of the well stage, so its pole sits far above the unity-gain frequency.
* The switch's n-well is on VDD, because on VDDS its drain would forward-bias into the floating rail.
XRSL ro VLOOP VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRSW ro runb VDDS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.74 ps=3.74
XMS VLOOP y s VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1 s cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5.8 nf=1 ad=1.682 as=1.682 pd=12.38 ps=12.38
XCL VDDS VLOOP sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* hold at the switched rail while EN is low, the rail is down or the reference is not running
* On VDD, XCL's charge threw VLOOP 0.33 V above VDD when the header closed.
XMWU VLOOP run VDDS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy of the loop current
XMSC xp y sc VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLC sc cl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5.8 nf=1 ad=1.682 as=1.682 pd=12.38 ps=12.38
* W 16 keeps the mirror in saturation at the clamp current of ss_cold
* XMPK holds the diode's drain one PMOS threshold above ground, near n1, so both halves see the same drain voltage.
XMPD xd xp VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMPK xp VSS xd VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPM n1 xp VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* well-stage gate driver
* The native follower makes gw low-impedance, so the filter capacitor charges in a few ns while bypassed.
* Its sink is raised about thirtyfold until the release. Its current does not set gw.
XMDW n1 gw VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFE fd enb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF fd n1 gw VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XCC n1 VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* The native follower conducts at zero gate voltage, so its drain and sink are cut and its nodes held low with EN low.
XN1R n1 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFB gw ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFK gw tmbd sfk VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSFE sfk EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGWR gw enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well-stage gate filter
* The filter sits on a gate, so the wells' own DC current (tens of nA, either sign) never flows through it.
* 7.6 MOhm into 3 pF puts the corner near 7 kHz.
XRF1 gw f1 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF2 f1 f2 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF3 f2 f3 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF4 f3 f4 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF5 f4 f5 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF6 f5 f6 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF7 f6 f7 VSS sky130_fd_pr__res_high_po W=0.35 L=960
XRF8 f7 gwf VSS sky130_fd_pr__res_high_po W=0.35 L=960
XCF1 VSS gwf VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCF2 VSS gwf VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCF3 VSS gwf VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bypass until the release, its charge moves the gate under 1 mV
* The PMOS carries the gate at ss_cold, where gw sits near 0.95 V and the NMOS is nearly off.
XMBY gw tmb gwf VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBYP gw bypg gwf VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* The bypass also holds every second tap of the resistor, so its own capacitance has settled at the release
* and leaves no charge to drain into the gate afterwards.
XTNf2 gw tmb f2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPf2 gw bypg f2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNf4 gw tmb f4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPf4 gw bypg f4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNf6 gw tmb f6 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPf6 gw bypg f6 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well stage
* eight units of XMDW into an eighth of the loop's resistor, so the wells sit at the loop's own forward bias
* L 8 (XMDW to match) sets most of the filtered level's noise
XMW1 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW3 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW4 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW5 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW6 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW7 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW8 VWELL gwf VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Three units hang from core I's switched rail and five from core Q's, because core I's rail also carries the
* replica and the loop output. Both headers then carry nearly the same load and both rails drop alike. A load
* on one rail alone (190 uA at ss_cold) moves the I/Q lag by about 1.7 deg.
XRW1 rwi VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW2 rwi VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW3 rwi VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW4 rwq VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW5 rwq VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW6 rwq VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW7 rwq VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRW8 rwq VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRWSI rwi runb VDDS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRWSQ rwq runb VDDSQ VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.4 nf=2 ad=1.218 as=2.436 pd=9.25 ps=18.5
XMWW VWELL run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* release timer
* about 150 ns from the end of nrdy at tt, after the wells have settled at every corner
* Both resets discharge the timer at once when EN falls or the reference restarts.
XTP1 tp1 runb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 tp2 nrdy tp1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRT tp2 tm VSS sky130_fd_pr__res_high_po W=0.35 L=420
XCT tm VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XTN1 tm runb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2 tm nrdy VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTIP tmb tm VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIN tmb tm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTOP bypg tmb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTON bypg tmb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The follower's boost goes off only after the bypass has opened, so its step on gw stays out of the filter.
XTDP tmbd bypg VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTDN tmbd bypg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
