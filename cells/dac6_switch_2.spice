* ----------------------------------------------------------------------------
* dac6_switch_2.spice   cascode and switch pair, 2 units
* ----------------------------------------------------------------------------

.subckt dac6_switch_2 C VCAS DP DN IOUTP IOUTN VSS

* cascode
XMcascode  S      VCAS  C  VSS  sg13_hv_nmos  w=32u  l=0.45u  ng=8

* switch pair
XMswitchP  IOUTP  DP    S  VSS  sg13_hv_nmos  w=16u  l=0.45u  ng=4
XMswitchN  IOUTN  DN    S  VSS  sg13_hv_nmos  w=16u  l=0.45u  ng=4

.ends dac6_switch_2
