* ----------------------------------------------------------------------------
* dac6_switch_1.spice   cascode and switch pair, one unit
* ----------------------------------------------------------------------------

.subckt dac6_switch_1 C VCAS DP DN IOUTP IOUTN VSS

* cascode
XMcascode  S      VCAS  C  VSS  sg13_hv_nmos  w=16u  l=0.45u  ng=4

* switch pair
XMswitchP  IOUTP  DP    S  VSS  sg13_hv_nmos  w=8u   l=0.45u  ng=2
XMswitchN  IOUTN  DN    S  VSS  sg13_hv_nmos  w=8u   l=0.45u  ng=2

.ends dac6_switch_1
