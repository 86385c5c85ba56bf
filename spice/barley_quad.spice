* barley_quad

.subckt barley_quad VDD VSS EN B0 B1 B2 B3 VTUNE IP_O QP_O IN_O QN_O

* pins and sequencing
XCTRL VDD VSS EN B0 B1 B2 B3 IP IN QP QN ENB_I ENB_Q WELL_HOLDB D0 D1 D2 D3 ctrl

* well level
XBIAS VDD VSS EN VDDS_I VDDS_Q VWELL VLOOP VLOOP bias

* drawn core
XCORE VDD VSS ENB_I ENB_Q WELL_HOLDB VWELL VTUNE D0 D1 D2 D3 IP IN QP QN VDDS_I VDDS_Q qvco_core

* route estimates
* Wiring from the core's tank pins to the inductors, the buffers and the detector taps. They stay here
* when the core's own loads give way to its extraction.
CRIP IP VSS 20f
CRIN IN VSS 20f
CRQP QP VSS 20f
CRQN QN VSS 20f

* tank inductors
XLI IP IN ind_q10
XLQ QP QN ind_q10

* output buffers
XOIP VDD VSS EN IP IP_O lo_buffer
XOIN VDD VSS EN IN IN_O lo_buffer
XOQP VDD VSS EN QP QP_O lo_buffer
XOQN VDD VSS EN QN QN_O lo_buffer

.ends barley_quad
