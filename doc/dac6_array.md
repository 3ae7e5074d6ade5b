# dac6_array: the current-source array

## 1. Design

dac6_array holds the 63 weighted units and the reference unit of dac6 in an 8 x 8 core of dac6_unit tiles, inside one ring of 36 dac6_dummy tiles (10 x 10 positions) and a P+ guard ring tied to VSS. Every tile has one orientation and steps at the tile's pitch of 28.0 um x 13.7 um. `kutsize place --cells 7u+3b --pattern cc2d --dummies 1 --out build/dac6.gds` draws it from the unit that `kutsize cell` chose, writes the placement table build/reports/dac6_placement.json, and types out cells/dac6_array.spice from the same table. The outline is 283.7 um x 155.6 um, and signoff reports an area of 44146 um2 (commit 88684fa).

The cells of the array are named as in the table below. The unary cells switch in the decoder's order, C3 first.

| Cell | Units | Function |
|---|---|---|
| C0, C1, C2 | 1, 2, 4 | binary cells of bits 0, 1 and 2 |
| C3 to C9 | 8 each | unary cells of the three MSBs |
| CREF | 1 | reference unit, whose collector is CREF of the bias loop |

## 2. Placement

The pattern cc2d builds every unary cell and C2 from pairs of tiles that are point-symmetric about the array centre, so their centroids lie exactly on it. C1 takes two diagonally opposite positions of the four central ones, and C0 and CREF the other two. A linear gradient cancels within every point-symmetric pair, so only C0 sees one. Among the symmetric assignments a search of 20,000 moves with a fixed seed keeps the one with the least worst INL under a linear gradient of 1% across one core side in any direction and under a bowl of 1% at the core's corners, and then the least under a saddle of 1% at the corners. The map of `make layout` at commit 88684fa is given below, row 9 on top and dummies shown as dots.

```
 9    ..   ..   ..   ..   ..   ..   ..   ..   ..   ..
 8    ..   C3   C9   C7   C2   C6   C4   C3   C5   ..
 7    ..   C5   C8   C9   C4   C8   C6   C7   C9   ..
 6    ..   C7   C6   C4   C5   C8   C7   C9   C8   ..
 5    ..   C4   C6   C5 CREF   C1   C3   C3   C2   ..
 4    ..   C2   C3   C3   C1   C0   C5   C6   C4   ..
 3    ..   C8   C9   C7   C8   C5   C4   C6   C7   ..
 2    ..   C9   C7   C6   C8   C4   C9   C8   C5   ..
 1    ..   C5   C3   C4   C6   C2   C7   C9   C3   ..
 0    ..   ..   ..   ..   ..   ..   ..   ..   ..   ..
       0    1    2    3    4    5    6    7    8    9
```

The INL that each gradient causes is given in the table below for cc2d and for a plain row-by-row assignment, from the placement table of that run. The reference unit moves every unit together, so it is left out.

| Gradient | cc2d | Row by row |
|---|---|---|
| linear, 1% per core side, worst direction | 0.0009 LSB | 0.0778 LSB |
| bowl, 1% at the core's corners | 0.0124 LSB | 0.0452 LSB |
| saddle, 1% at the core's corners, worst direction | 0.0035 LSB | 0.0493 LSB |

The bowl figure of cc2d is set by the step from code 3 to code 4, where C0 and C1 at the centre hand over to C2, and no symmetric assignment with C0 and C1 at the centre does better (tests/test_place_pattern.py).

## 3. Rings

The dummy tiles carry the same devices as the units with every terminal on VSS, so every active tile has an identical neighbour on each side, and inside every tile the active rppd segments have a dummy segment above and below. The guard ring is drawn like the kit's ptap1: 0.6 um of Activ with the Substrate marker, pSD 0.03 um beyond it, contacts at 0.34 um pitch along its middle and Metal1 over it. It lies 1.2 um outside the tiles. The VSS rails and straps of the tiles form one Metal1 grid, which is joined to the ring's Metal1 at the end of every row rail and at both straps of every column, top and bottom.

## 4. Routing

The project's router draws the collector nets C0 to C9 and CREF and the base net VB. Each of the 12 nets has its own Metal4 track in every tile column, 0.4 um wide at a 0.8 um pitch about the column's middle, and its own Metal5 bus row above the guard ring, 0.6 um wide at a 1.2 um pitch. A collector pad reaches its net's track on a Metal3 stub, and the base rail of every active tile reaches the VB track through a via stack from Metal2. Each track runs from its lowest pin to its bus. The router refuses a net for which no track or bus row is left, and names it. It also checks its own shapes, so that the shapes of two nets keep the Metal2 to Metal5 spacing and every net joins one piece that reaches each of its pins. The ports are listed in the table below.

| Port | Layer | Place |
|---|---|---|
| C0 to C9, CREF, VB | Metal5 | left end of each net's bus row above the array, C0 lowest and VB highest |
| VSS | Metal1 | bottom side of the guard ring |

The base rails of one row join by abutment, so VB has a Metal2 path along every row besides its tracks. The VSS return has only the Metal1 grid, which is what the ground IR drop of each cell will be computed from.

## 5. Sign-off and layout check

dac6_array is a cell of signoff/dac6.toml with parasitics = "rc", and it passes DRC, LVS and extraction in the whole `signoff run` at commit 88684fa. Its extracted netlist holds 11,600 wire resistors and 4,715 coupling capacitors, with 2436 fF of wiring capacitance in all.

The project's layout check, `python3 -m kutsize.place.check --gds build/gds/dac6_array.gds --table build/reports/dac6_placement.json`, reads the GDS and the placement table. It fails if the region where Activ and pSD overlap has no hole around all the tiles (an open or missing guard ring), if a ring position has no dac6_dummy tile at its corner, if the centroid of a unary cell is off the centre by even one database unit, or if an instance's position or cell property, or its place, differs from the table. On the array of commit 88684fa it prints the lines below.

```
guard ring: closed, hole 282.400 x 139.400 um around tiles 280.000 x 137.000 um
dummies: 36 of 36
centroids: worst C3 off by 0.000 um (0 nm)
table: 100 of 100 positions match the GDS
layout check: clean
```

Two planted faults of signoff/dac6.toml draw the array again in a patched copy and run the check. guard_ring_removed leaves the ring out and fails the guard ring, and dummy_removed leaves out the dummy at row 0, column 4 and fails the dummies. Both are caught in the whole `signoff run`.

## 6. Ground IR drop

`kutsize place` computes the ground rise at every active tile's resistor bottom at full scale from the drawn Metal1: the row rails, the side straps, their bridges and the guard ring, as one resistor network at the kit's 110 mohm/sq, with each unit's emitter current of 20.03 uA entering at the poly contact where its chain ends, and the VSS pin at the middle of the ring's bottom side as the reference. The chain's last head reaches its strap on a Metal1 bar 0.46 um wide, 0.87 ohm from the contact to the strap's middle. The contact itself is one poly contact of 0.16 um x 0.36 um at 15 ohm (contact pc 15000 mohm in Magic's extraction table of the kit), 0.300 mV at 20.03 uA, the same in every tile. The kit's rppd model carries 9 ohm of each head's contact in its end resistance (rqrc) unless postsim is set, and the extracted netlists set it, so the rise at the resistor bottom is the one that an extracted netlist sees. The rc extraction of a whole `signoff run` holds one resistor of 15.87 ohm at each chain end, the contact and the bar together (read from that run's netlist, which no test reads). A cell's current moves by its rise over I R + VT (0.426 V), so a cell of n units moves by n times its rise against the array mean, divided by 0.426 V, in LSB. The budget is 0.05 LSB a cell against the mean, 2.7 mV for a unary cell. The report of `make layout` at commit 29ae9b3 is given in the table below (build/reports/dac6_irdrop.json).

| Cell | Metal1 at the contact | Resistor bottom | Against the mean | In LSB |
|---|---|---|---|---|
| C0 | 3.433 mV | 3.734 mV | +0.005 mV | +0.00001 |
| C1 | 3.494 mV | 3.795 mV | +0.066 mV | +0.00031 |
| C2 | 3.356 mV | 3.656 mV | -0.073 mV | -0.00069 |
| C3 | 3.463 mV | 3.763 mV | +0.034 mV | +0.00064 |
| C4 | 3.390 mV | 3.690 mV | -0.039 mV | -0.00073 |
| C5 | 3.475 mV | 3.776 mV | +0.047 mV | +0.00088 |
| C6 | 3.370 mV | 3.670 mV | -0.059 mV | -0.00111 |
| C7 | 3.437 mV | 3.737 mV | +0.008 mV | +0.00015 |
| C8 | 3.430 mV | 3.730 mV | +0.001 mV | +0.00002 |
| C9 | 3.457 mV | 3.757 mV | +0.028 mV | +0.00053 |
| CREF | 3.572 mV | 3.872 mV | +0.143 mV | +0.00034 |

Every cell holds the budget by a factor of 45 or more, because cc2d gives every cell the same spread of distances from the pin. tests/test_irdrop.py solves the same network again in ngspice and finds every modelled wire in the drawn Metal1.

A second check does not use the report's network. `python3 -m kutsize.place.raster` reads the Metal1 of build/gds/dac6_array.gds, keeps the polygons that touch the VSS pin shape, and solves them as a sheet on a grid through every drawn edge with no step above 0.25 um, so each cell lies wholly in or out of the metal. Each unit's current enters over the contact of the one rppd segment in its tile that has exactly one head on VSS, and the cells of the pin shape are held at 0 V. The grid of commit 29ae9b3 has 1174 x 611 cells, 76,776 of them in the metal. Its Metal1 rise is given against the report's in the table below. Every cell lies 3.46% to 3.56% under the report, and the check fails beyond 10% (tests/test_raster.py). A grid of 0.1 um moves every figure by about 1% more.

| Cell | Raster | Report | Apart |
|---|---|---|---|
| C0 | 3.312 mV | 3.433 mV | -3.54% |
| C1 | 3.371 mV | 3.494 mV | -3.52% |
| C2 | 3.236 mV | 3.356 mV | -3.55% |
| C3 | 3.343 mV | 3.463 mV | -3.46% |
| C4 | 3.270 mV | 3.390 mV | -3.54% |
| C5 | 3.355 mV | 3.475 mV | -3.46% |
| C6 | 3.250 mV | 3.370 mV | -3.56% |
| C7 | 3.317 mV | 3.437 mV | -3.49% |
| C8 | 3.309 mV | 3.430 mV | -3.52% |
| C9 | 3.338 mV | 3.457 mV | -3.46% |
| CREF | 3.447 mV | 3.572 mV | -3.48% |

An operating point of the rc-extracted array gives far less: 0.99 mV to 1.14 mV at the resistor bottoms, against 3.64 mV to 3.86 mV in the report at the same current. The cause is Magic's extraction table of the kit. Its default variant, which signoff's extraction reads, gives resistance classes to the wells, hvndiffres, the seven metals and the nres, pres and xres resistor bodies, and none to p+ diffusion. The lines for it are commented out:

```
variants (),(lvs)
 resist (pwell,digisub)/well  3000000
 #resist ndiffres/active        67000
 #resist pdiffres/active        79000
 resist hvndiffres/active      67000
 #resist hvpdiffres/active      79000
 resist (allm1)/metal1           110
 ...
 contact alldiffcont   17000
 contact pc            15000
```

The .ext file of the array lists the classes 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000 mohm/sq and no other. The p+ tap diffusion therefore extracts with no resistance. The guard ring is one Activ loop under 2,486 contacts, so it becomes a near-ideal conductor around the array, and every tile's tap strip, 27.6 um of Activ under 81 contacts, bypasses its row rail. The raster solve with the tap diffusion (Activ under the Substrate marker) added at 0 ohm/sq and joined to the Metal1 by 17 ohm a contact gives 0.95 mV to 1.11 mV with the contact's 0.300 mV added, within 3.8% of the extraction at every cell (tests/test_irdrop.py). The same solve with the tap at 1 ohm/sq lowers the Metal1 rise by 3.8%, at 7 ohm/sq by 0.6%, and at the table's commented 79 ohm/sq by 0.05%, so a silicided tap of a few ohm per square changes the drawn Metal1's figure by a few percent at most. The comparison of the report with the extraction stays listed in signoff/pending (kutsize:miss:irdrop_crosscheck, kutsize:crosscheck:ir_drop).

The array's own rows judge the same extracted netlist at every corner. benches/array/dc.sp feeds the eleven collectors 1.28 mA from one node that VB follows 0.25 V lower, so one operating point finds the full-scale VB, and benches/array/post.py builds the 64 codes from the ten cell currents against the endpoint line. The figures of the whole `signoff run` at commit 61287f3 are given in the table below. They stay small because cc2d balances the ground rise, and the extraction's ideal tap diffusion makes them smaller still (section 6).

| Corner | VB | INL | DNL |
|---|---|---|---|
| typ | 1.110 V | 0.0008 LSB | 0.0011 LSB |
| slow | 1.041 V | 0.0007 LSB | 0.0010 LSB |
| fast | 1.144 V | 0.0009 LSB | 0.0013 LSB |
| hot | 0.940 V | 0.0008 LSB | 0.0012 LSB |

## 7. dac6_core

dac6_core places the array under one row of its cascodes and switches: dac6_switch_1, _2 and _4 for C0, C1 and C2, the reference's cascode dac6_cascode_1, and seven dac6_switch_8 for C3 to C9, from left to right, 1 um apart. The switch cells are wider than the tile pitch where they carry 8 units (29.5 um against 28 um) and narrower where they carry fewer, so the row does not follow the tile columns. It sits 2.5 um above the array's bus rows, and its 244 um fit within the array's 280 um. Every cell reaches its collector bus wherever it lies along the row, because each bus runs from the array's left edge to the last column of its net. The binary cells and the reference sit at the left, because their buses end over the middle of the array. A cell's C bar drops on Metal4 to its bus in a gap between the tiles' track groups, and `place` refuses a cell whose C bar has no such place over its bus. The cascode gates join on one Metal2 line, the IOUTP and IOUTN bars rise on Metal4 to two Metal5 buses above the row, and the row has its own P+ guard ring, joined to the array's by three Metal1 links. The outline is 283.8 um x 177.0 um (50224 um2).

The ports are listed in the table below.

| Port | Layer | Place |
|---|---|---|
| IOUTP, IOUTN | Metal5 | left end of their buses above the switch row |
| VCAS | Metal2 | left end of the cascode gate line |
| DP0 to DP9, DN0 to DN9 | Metal1 | the gate bars of each cell's switches |
| CREF | Metal3 | drain of the reference cascode |
| VB | Metal5 | the array's VB bus |
| VSS | Metal1 | middle of the array ring's bottom side |

dac6_core is a cell of signoff/dac6.toml, and it passes DRC, LVS and extraction (capacitance only) in `signoff run signoff/dac6.toml --only drc,lvs,pex` at commit 61287f3. The project's LU.b and wide-metal measurements (kutsize/rules.py) run on every layout in `make layout`, which prints the smallest margin of each rule per cell, writes build/reports/rules.json and fails on a negative margin or on N+ Activ without a substrate tie. At commit 29ae9b3 their smallest margins are 14.7 um for LU.b in dac6_switch_1, and 5 nm for the Metal2 spacing of 0.24 um beside wide lines, between the base rail and the npn13G2's emitter pad in every unit tile.
