* ----------------------------------------------------------------------------
* dac6_unit_abut.spice  three by three dac6_unit tiles, abutted
* ----------------------------------------------------------------------------

.include dac6_unit.spice

.subckt dac6_unit_abut C00 C01 C02 C10 C11 C12 C20 C21 C22 B0 B1 B2 VSS
X00 C00 B0 VSS dac6_unit
X01 C01 B0 VSS dac6_unit
X02 C02 B0 VSS dac6_unit
X10 C10 B1 VSS dac6_unit
X11 C11 B1 VSS dac6_unit
X12 C12 B1 VSS dac6_unit
X20 C20 B2 VSS dac6_unit
X21 C21 B2 VSS dac6_unit
X22 C22 B2 VSS dac6_unit
.ends dac6_unit_abut
