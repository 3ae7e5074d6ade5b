* ----------------------------------------------------------------------------
* dac6_switch_8.spice   cascode and switch pair, 8 units
* ----------------------------------------------------------------------------

.subckt dac6_switch_8 C VCAS DP DN IOUTP IOUTN VSS

* cascode
XMcascode  S      VCAS  C  VSS  sg13_hv_nmos  w=128u  l=0.45u  ng=32

* switch pair
XMswitchP  IOUTP  DP    S  VSS  sg13_hv_nmos  w=64u   l=0.45u  ng=16
XMswitchN  IOUTN  DN    S  VSS  sg13_hv_nmos  w=64u   l=0.45u  ng=16

.ends dac6_switch_8
