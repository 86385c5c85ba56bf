* hierarchy for the source-group test

.subckt barley_quad VDD VSS EN B0 B1 B2 B3 VTUNE IP_O QP_O IN_O QN_O
XBIAS VDD VSS EN VWELL bias
XCORE VDD VSS ENB_I ENB_Q VWELL VTUNE D0 D1 D2 D3 IP IN QP QN qvco_core
XLI IP IN ind_q10
XOIP VDD VSS EN IP IP_O lo_buffer
.ends barley_quad

.subckt qvco_core VDD VSS ENB_I ENB_Q VWELL VTUNE D0 D1 D2 D3 IP IN QP QN
XHI VDDS_I ENB_I VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=480 nf=40
XCI VDDS_I VSS IP IN IWP IWN lc_core
XCQ VDDS_Q VSS QP QN QWP QWN lc_core
XVI IP IN VTUNE VSS varactor
XRWI1 VWELL IWP VSS sky130_fd_pr__res_high_po W = 0.35
+ L = 19.2
.ends qvco_core

.subckt lc_core VDDS VSS P N WP WN
XMP2 N P VDDS WN sky130_fd_pr__pfet_01v8 L=0.15 W=144 nf=12
XMN1 P N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=18 nf=12
.ends lc_core

.subckt varactor P N VTUNE VSS
XMP VTUNE GP VTUNE VTUNE sky130_fd_pr__pfet_01v8 L=0.5 W=440 nf=88
.ends varactor

.subckt bias VDD VSS EN VWELL
XM1 X X VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends bias

.subckt lo_buffer VDD VSS EN A Y
XRF Z X VSS sky130_fd_pr__res_high_po W=0.35 L=19.2
.ends lo_buffer

.subckt ind_q10 A B
L1 A M 5n
R1 M B 7.54
.ends ind_q10
