* ----------------------------------------------------------------------------
* dac6_switch_4.spice   cascode and switch pair, 4 units
* ----------------------------------------------------------------------------

.subckt dac6_switch_4 C VCAS DP DN IOUTP IOUTN VSS

* cascode
XMcascode  S      VCAS  C  VSS  sg13_hv_nmos  w=64u  l=0.45u  ng=16

* switch pair
XMswitchP  IOUTP  DP    S  VSS  sg13_hv_nmos  w=32u  l=0.45u  ng=8
XMswitchN  IOUTN  DN    S  VSS  sg13_hv_nmos  w=32u  l=0.45u  ng=8

.ends dac6_switch_4
