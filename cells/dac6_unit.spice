* ----------------------------------------------------------------------------
* dac6_unit.spice       unit current source, two npn13G2 on rppd
* ----------------------------------------------------------------------------

.subckt dac6_unit C B VSS
XQ1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u

* degeneration, four rppd segments in series
XR1 E  N1  VSS rppd w=0.5u l=9.42u
XR2 N1 N2  VSS rppd w=0.5u l=9.42u
XR3 N2 N3  VSS rppd w=0.5u l=9.42u
XR4 N3 VSS VSS rppd w=0.5u l=9.42u
.ends dac6_unit
