dac6_logic supply currents in power-down, every input at one level
* ----------------------------------------------------------------------------
* leak.sp               dac6_logic AVDD and DVDD currents with PD high
* ----------------------------------------------------------------------------

* signoff supplies the models, the temperature, vdd, dvdd, the level inputs
* (0 or 1) and the extracted cells

.options klu rshunt=1e12

Vavdd  avdd  0  {vdd}
Vdvdd  dvdd  0  {dvdd}

* D and CLK at the level given, PD high
Vd0    d0    0  {inputs * dvdd}
Vd1    d1    0  {inputs * dvdd}
Vd2    d2    0  {inputs * dvdd}
Vd3    d3    0  {inputs * dvdd}
Vd4    d4    0  {inputs * dvdd}
Vd5    d5    0  {inputs * dvdd}
Vclk   clk   0  {inputs * dvdd}
Vpd    pd    0  {dvdd}

* the gates are left open, their switches' leakage belongs to dac6_core
Xdut   d0 d1 d2 d3 d4 d5 clk pd
+      dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 dp8 dn8 dp9 dn9
+      dvdd avdd 0  dac6_logic

.control
op
let avdd_na = -i(vavdd) * 1e9
let dvdd_na = -i(vdvdd) * 1e9
echo "avdd_na = $&avdd_na"
echo "dvdd_na = $&dvdd_na"
.endc

.end
