dac6_array cell currents at full scale
* ----------------------------------------------------------------------------
* dc.sp                 collector current of every dac6_array cell
* ----------------------------------------------------------------------------

* signoff supplies the models, the temperature and the extracted dac6_array;
* VSS is ground, and every cell conducts, so each sees the full-scale drop

* ============================================================================
* Array
* ============================================================================

XArray  c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cref vb 0  dac6_array

* ============================================================================
* Collectors at VB + 0.25 V, fed the full-scale current
* ============================================================================

* The eleven collectors share 1.28 mA from TOP and VB follows TOP 0.25 V
* lower, so one operating point finds the full-scale base voltage, as a
* diode-connected mirror input would. The base current comes from Ebase.
Ifull  0     top   1.28m
Vlift  lift  0     -0.25
Ebase  vb    lift  top  0  1

Vc0    top  c0    0
Vc1    top  c1    0
Vc2    top  c2    0
Vc3    top  c3    0
Vc4    top  c4    0
Vc5    top  c5    0
Vc6    top  c6    0
Vc7    top  c7    0
Vc8    top  c8    0
Vc9    top  c9    0
Vcref  top  cref  0

* a start near the answer and a 1 Tohm shunt on every node keep the rppd inner
* nodes out of a singular first step; the shunt draws 1 pA per volt
.nodeset v(vb)=1.1 v(top)=1.35
.option rshunt=1e12

.control
op
let vb     = v(vb)
let i_c0   = i(vc0)
let i_c1   = i(vc1)
let i_c2   = i(vc2)
let i_c3   = i(vc3)
let i_c4   = i(vc4)
let i_c5   = i(vc5)
let i_c6   = i(vc6)
let i_c7   = i(vc7)
let i_c8   = i(vc8)
let i_c9   = i(vc9)
let i_cref = i(vcref)
print vb i_c0 i_c1 i_c2 i_c3 i_c4 i_c5 i_c6 i_c7 i_c8 i_c9 i_cref
.endc

.end
