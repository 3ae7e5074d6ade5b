dac6_switch margin at full current
* ----------------------------------------------------------------------------
* switch_margin.sp      VDS margins of the dac6_switch cells
* ----------------------------------------------------------------------------

* corner.inc holds .temp and .param avdd
.include models.inc
.include corner.inc
.include dac6_switch_1.spice
.include dac6_switch_2.spice
.include dac6_switch_4.spice
.include dac6_switch_8.spice
.include dac6_unit.spice

.param low = 'avdd - 0.315'

* ============================================================================
* Supply and outputs, DP on
* ============================================================================

Vavdd  avdd  0  {avdd}
Vdp    dp    0  {avdd}
Vdn    dn    0  0
Voutp  outp  0  {low}
Voutn  outn  0  {avdd}

* ============================================================================
* Unit for VB
* ============================================================================

* The base sits 0.25 V under the collector, so the unit runs at the array's
* VCE and the 20 uA source sets its collector current.
Iunit  0      unitc  20u
Vlift  unitc  vb     0.25
XUnit  unitc  vb     0      dac6_unit

* a start near the answer keeps the rppd's inner node out of a singular first step
.nodeset v(unitc)=1.35 v(vb)=1.1 v(xunit.e)=0.38

* ============================================================================
* Cascode replica for VCAS
* ============================================================================

* copy of the dac6_switch_1 cascode, source at VB + 0.25 V
Ecol       rcol  0     unitc  0  1
Ireplica   0     vcas  20u
XMreplica  vcas  vcas  rcol  0  sg13_hv_nmos  w=16u  l=0.45u  ng=4

* ============================================================================
* Cells at full current
* ============================================================================

Xswitch1  c1  vcas  dp  dn  outp  outn  0  dac6_switch_1
Xswitch2  c2  vcas  dp  dn  outp  outn  0  dac6_switch_2
Xswitch4  c4  vcas  dp  dn  outp  outn  0  dac6_switch_4
Xswitch8  c8  vcas  dp  dn  outp  outn  0  dac6_switch_8

Isink1    c1  0     20u
Isink2    c2  0     40u
Isink4    c4  0     80u
Isink8    c8  0     160u

.control
* PSP103 reports vdss, its saturation voltage at the bias, and vsat = vds - vdss.

* DP on
op
let supply   = v(avdd)
let low      = supply - 0.315
let headroom = supply - v(vcas)
echo "vb = $&v(vb)"
echo "vcas_headroom = $&headroom"

let cascode = @n.xswitch1.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch1.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch1.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c1) - v(vb)
echo "n1.dp.cascode = $&cascode"
echo "n1.dp.switch = $&switch"
echo "n1.dp.cascode_vdss = $&vdss"
echo "n1.dp.collector = $&offset"
let shared = v(xswitch1.s)
echo "n1.dp.shared = $&shared"

let cascode = @n.xswitch2.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch2.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch2.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c2) - v(vb)
echo "n2.dp.cascode = $&cascode"
echo "n2.dp.switch = $&switch"
echo "n2.dp.cascode_vdss = $&vdss"
echo "n2.dp.collector = $&offset"
let shared = v(xswitch2.s)
echo "n2.dp.shared = $&shared"

let cascode = @n.xswitch4.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch4.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch4.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c4) - v(vb)
echo "n4.dp.cascode = $&cascode"
echo "n4.dp.switch = $&switch"
echo "n4.dp.cascode_vdss = $&vdss"
echo "n4.dp.collector = $&offset"
let shared = v(xswitch4.s)
echo "n4.dp.shared = $&shared"

let cascode = @n.xswitch8.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch8.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch8.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c8) - v(vb)
echo "n8.dp.cascode = $&cascode"
echo "n8.dp.switch = $&switch"
echo "n8.dp.cascode_vdss = $&vdss"
echo "n8.dp.collector = $&offset"
let shared = v(xswitch8.s)
echo "n8.dp.shared = $&shared"

* DN on
alter vdp   dc = 0
alter vdn   dc = $&supply
alter voutp dc = $&supply
alter voutn dc = $&low
op

let cascode = @n.xswitch1.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch1.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch1.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c1) - v(vb)
echo "n1.dn.cascode = $&cascode"
echo "n1.dn.switch = $&switch"
echo "n1.dn.cascode_vdss = $&vdss"
echo "n1.dn.collector = $&offset"
let shared = v(xswitch1.s)
echo "n1.dn.shared = $&shared"

let cascode = @n.xswitch2.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch2.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch2.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c2) - v(vb)
echo "n2.dn.cascode = $&cascode"
echo "n2.dn.switch = $&switch"
echo "n2.dn.cascode_vdss = $&vdss"
echo "n2.dn.collector = $&offset"
let shared = v(xswitch2.s)
echo "n2.dn.shared = $&shared"

let cascode = @n.xswitch4.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch4.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch4.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c4) - v(vb)
echo "n4.dn.cascode = $&cascode"
echo "n4.dn.switch = $&switch"
echo "n4.dn.cascode_vdss = $&vdss"
echo "n4.dn.collector = $&offset"
let shared = v(xswitch4.s)
echo "n4.dn.shared = $&shared"

let cascode = @n.xswitch8.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch8.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch8.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c8) - v(vb)
echo "n8.dn.cascode = $&cascode"
echo "n8.dn.switch = $&switch"
echo "n8.dn.cascode_vdss = $&vdss"
echo "n8.dn.collector = $&offset"
let shared = v(xswitch8.s)
echo "n8.dn.shared = $&shared"
.endc

.end
