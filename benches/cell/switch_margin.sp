dac6 bias chain and cells at full scale
* ----------------------------------------------------------------------------
* switch_margin.sp      VCE, VDS margins and bias of the dac6 cells
* ----------------------------------------------------------------------------

* corner.inc holds .temp and the parameters avdd, iref and isink;
* dac6_unit.spice is the unit under test
.include models.inc
.include corner.inc
.include dac6_switch_1.spice
.include dac6_switch_2.spice
.include dac6_switch_4.spice
.include dac6_switch_8.spice
.include dac6_unit.spice

.param low   = 'avdd - 0.315'

* ============================================================================
* Supply and outputs, DP on
* ============================================================================

Vavdd  avdd  0  {avdd}
Vdp    dp    0  {avdd}
Vdn    dn    0  0
Voutp  outp  0  {low}
Voutn  outn  0  {avdd}

* ============================================================================
* Reference loop
* ============================================================================

* IREF into the reference cascode's drain CREF, which drives the follower
Iref       avdd  cref  {iref}
XMrefcas   cref  vcas  cr    0  sg13_hv_nmos  w=16u  l=0.45u  ng=4
Vrefbase   vb    rb    0
XRef       cr    rb    0     dac6_unit

* follower and sink on VB, sizes assumed until the bias block is drawn
XMfollow   avdd  cref  vb    0  sg13_hv_nmos  w=20u  l=0.45u  ng=4
Isink      vb    0     {isink}

* ============================================================================
* Cascode replica for VCAS
* ============================================================================

* copy of the dac6_switch_1 cascode, source held 0.25 V over VB
Vlift      lift  0     0.25
Ecol       rcol  lift  vb    0  1
Ireplica   avdd  vcas  {iref}
XMreplica  vcas  vcas  rcol  0  sg13_hv_nmos  w=16u  l=0.45u  ng=4

* ============================================================================
* Cells at full scale, each on its own units
* ============================================================================

Xswitch1  c1  vcas  dp  dn  outp  outn  0  dac6_switch_1
Vbase1    vb   b1  0
XU1_1     c1  b1  0  dac6_unit

Xswitch2  c2  vcas  dp  dn  outp  outn  0  dac6_switch_2
Vbase2    vb   b2  0
XU2_1     c2  b2  0  dac6_unit
XU2_2     c2  b2  0  dac6_unit

Xswitch4  c4  vcas  dp  dn  outp  outn  0  dac6_switch_4
Vbase4    vb   b4  0
XU4_1     c4  b4  0  dac6_unit
XU4_2     c4  b4  0  dac6_unit
XU4_3     c4  b4  0  dac6_unit
XU4_4     c4  b4  0  dac6_unit

Xswitch8  c8  vcas  dp  dn  outp  outn  0  dac6_switch_8
Vbase8    vb   b8  0
XU8_1     c8  b8  0  dac6_unit
XU8_2     c8  b8  0  dac6_unit
XU8_3     c8  b8  0  dac6_unit
XU8_4     c8  b8  0  dac6_unit
XU8_5     c8  b8  0  dac6_unit
XU8_6     c8  b8  0  dac6_unit
XU8_7     c8  b8  0  dac6_unit
XU8_8     c8  b8  0  dac6_unit
* a start near the answer and a 1 Tohm shunt on every node keep the rppd inner
* nodes out of a singular first step; the shunt draws 1 pA per volt
.nodeset v(vb)=1.1 v(cref)=2.3 v(cr)=1.35 v(vcas)=2.3
.option rshunt=1e12

.control
* PSP103 reports vdss, its saturation voltage at the bias, and vsat = vds - vdss.

* DP on
op
let supply   = v(avdd)
let low      = supply - 0.315
let headroom = supply - v(vcas)
let vce      = v(cr) - v(xref.e)
let ve       = v(xref.e)
let ib       = i(vrefbase)
let refcas   = @n.xmrefcas.nsg13_hv_nmos[vsat]
let follower = @n.xmfollow.nsg13_hv_nmos[vsat]
echo "vb = $&v(vb)"
echo "cref = $&v(cref)"
echo "vcas_headroom = $&headroom"
echo "ref.vce = $&vce"
echo "ref.ve = $&ve"
echo "ref.ib_total = $&ib"
echo "ref.cascode = $&refcas"
echo "follower = $&follower"

let cascode = @n.xswitch1.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch1.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch1.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c1) - v(vb)
let shared  = v(xswitch1.s)
let vce     = v(c1) - v(xu1_1.e)
let ib      = i(vbase1)
echo "n1.dp.cascode = $&cascode"
echo "n1.dp.switch = $&switch"
echo "n1.dp.cascode_vdss = $&vdss"
echo "n1.dp.collector = $&offset"
echo "n1.dp.shared = $&shared"
echo "n1.dp.vce = $&vce"
echo "n1.dp.ib_total = $&ib"

let cascode = @n.xswitch2.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch2.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch2.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c2) - v(vb)
let shared  = v(xswitch2.s)
let vce     = v(c2) - v(xu2_1.e)
let ib      = i(vbase2)
echo "n2.dp.cascode = $&cascode"
echo "n2.dp.switch = $&switch"
echo "n2.dp.cascode_vdss = $&vdss"
echo "n2.dp.collector = $&offset"
echo "n2.dp.shared = $&shared"
echo "n2.dp.vce = $&vce"
echo "n2.dp.ib_total = $&ib"

let cascode = @n.xswitch4.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch4.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch4.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c4) - v(vb)
let shared  = v(xswitch4.s)
let vce     = v(c4) - v(xu4_1.e)
let ib      = i(vbase4)
echo "n4.dp.cascode = $&cascode"
echo "n4.dp.switch = $&switch"
echo "n4.dp.cascode_vdss = $&vdss"
echo "n4.dp.collector = $&offset"
echo "n4.dp.shared = $&shared"
echo "n4.dp.vce = $&vce"
echo "n4.dp.ib_total = $&ib"

let cascode = @n.xswitch8.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch8.xmswitchp.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch8.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c8) - v(vb)
let shared  = v(xswitch8.s)
let vce     = v(c8) - v(xu8_1.e)
let ib      = i(vbase8)
echo "n8.dp.cascode = $&cascode"
echo "n8.dp.switch = $&switch"
echo "n8.dp.cascode_vdss = $&vdss"
echo "n8.dp.collector = $&offset"
echo "n8.dp.shared = $&shared"
echo "n8.dp.vce = $&vce"
echo "n8.dp.ib_total = $&ib"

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
let shared  = v(xswitch1.s)
let vce     = v(c1) - v(xu1_1.e)
let ib      = i(vbase1)
echo "n1.dn.cascode = $&cascode"
echo "n1.dn.switch = $&switch"
echo "n1.dn.cascode_vdss = $&vdss"
echo "n1.dn.collector = $&offset"
echo "n1.dn.shared = $&shared"
echo "n1.dn.vce = $&vce"
echo "n1.dn.ib_total = $&ib"

let cascode = @n.xswitch2.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch2.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch2.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c2) - v(vb)
let shared  = v(xswitch2.s)
let vce     = v(c2) - v(xu2_1.e)
let ib      = i(vbase2)
echo "n2.dn.cascode = $&cascode"
echo "n2.dn.switch = $&switch"
echo "n2.dn.cascode_vdss = $&vdss"
echo "n2.dn.collector = $&offset"
echo "n2.dn.shared = $&shared"
echo "n2.dn.vce = $&vce"
echo "n2.dn.ib_total = $&ib"

let cascode = @n.xswitch4.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch4.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch4.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c4) - v(vb)
let shared  = v(xswitch4.s)
let vce     = v(c4) - v(xu4_1.e)
let ib      = i(vbase4)
echo "n4.dn.cascode = $&cascode"
echo "n4.dn.switch = $&switch"
echo "n4.dn.cascode_vdss = $&vdss"
echo "n4.dn.collector = $&offset"
echo "n4.dn.shared = $&shared"
echo "n4.dn.vce = $&vce"
echo "n4.dn.ib_total = $&ib"

let cascode = @n.xswitch8.xmcascode.nsg13_hv_nmos[vsat]
let switch  = @n.xswitch8.xmswitchn.nsg13_hv_nmos[vsat]
let vdss    = @n.xswitch8.xmcascode.nsg13_hv_nmos[vdss]
let offset  = v(c8) - v(vb)
let shared  = v(xswitch8.s)
let vce     = v(c8) - v(xu8_1.e)
let ib      = i(vbase8)
echo "n8.dn.cascode = $&cascode"
echo "n8.dn.switch = $&switch"
echo "n8.dn.cascode_vdss = $&vdss"
echo "n8.dn.collector = $&offset"
echo "n8.dn.shared = $&shared"
echo "n8.dn.vce = $&vce"
echo "n8.dn.ib_total = $&ib"
.endc

.end
