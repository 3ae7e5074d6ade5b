# dac6 cells: unit tile and cascode/switch cell

## 1. Unit tile dac6_unit

dac6_unit is one array position of the dac6 current-source array. It holds the unit current source of the provisional design point, two npn13G2 (Nx = 1, two separate instances) in parallel, whose joined emitters return to VSS through four rppd segments in series (w = 0.5 um, l = 9.42 um each). The kit's model gives 19.69 kohm for the chain at the typical corner, so the unit carries 20 uA with about 0.39 V across its degeneration. The tile is drawn with the kit's SG13_dev PCells (npn13G2, rppd, ptap1) and the project's own routing.

The tile outline is 13.8 um x 13.7 um, and the array steps it at exactly that pitch in both directions. The npn13G2 outlines meet at the left and right edges, so their pSD rings merge with the neighbours'. The VSS rail along the bottom edge and the VSS strap at the right meet the rail of the tile above, so the ground of every row is joined through the tiles. The base rail runs across the full width, so the bases of one row join by abutment. The abutment is checked by dac6_unit_abut, a block of three by three tiles that signoff checks for DRC and LVS beside the tile itself.

The ports of the tile are listed in the table below.

| Port | Layer | Place | Function |
|---|---|---|---|
| C | Metal3 | pad at the tile centre, 1.13 um above the emitters | joined collectors |
| B | Metal2 | rail across the tile, 2.74 um to 2.97 um above the bottom edge | joined bases |
| VSS | Metal1 | rail along the bottom edge, and strap at x = 13.3 um to 13.6 um up to the top edge | emitter return and substrate ties |

A ptap1 strip under the VSS rail ties the substrate. Every N+ region of the tile lies within 5 um of it, inside the 20 um of rule LU.b. The project's own LU.b measurement is not built yet.

## 2. Cascode and switch cell dac6_switch_N

dac6_switch_N is the cascode and switch pair of a cell of N units (N = 1, 2, 4, 8), with N x 20 uA at full current. Every device is an sg13_hv_nmos with L = 0.45 um and 4 um fingers, so the cells differ only in finger count. The cascode has 16 um of width per unit and a VDSsat of 0.175 V at the slow corner. With 8 um per unit it reaches 0.199 V there, 1 mV under the 0.2 V that the design review asks for (the margin bench of section 3 run once with every cascode and its replica halved, at commit fbc1dee). The switches have 8 um per unit.

The device sizes of each cell are given in the table below.

| N | Cascode W / fingers | Each switch W / fingers | Outline |
|---|---|---|---|
| 1 | 16 um / 4 | 8 um / 2 | 6.25 um x 14.02 um |
| 2 | 32 um / 8 | 16 um / 4 | 9.57 um x 14.02 um |
| 4 | 64 um / 16 | 32 um / 8 | 16.21 um x 14.02 um |
| 8 | 128 um / 32 | 64 um / 16 | 29.49 um x 14.02 um |

The cascode is placed under the switch pair, and all three devices share one contact-column grid of 0.83 um. The cascode's sources (C) join on a Metal2 bar, the node S between the cascode and the switches runs on Metal3, and the two drains (IOUTP, IOUTN) have a Metal2 bar each. Substrate ties run along the top and bottom edges and are joined at the left edge.

The ports of the cell are listed in the table below.

| Port | Layer | Function |
|---|---|---|
| C | Metal2 | cascode source, to the collectors of the cell's units |
| VCAS | Metal1 | cascode gate |
| DP, DN | Metal1 | switch gates |
| IOUTP, IOUTN | Metal2 | switch drains, the outputs |
| VSS | Metal1 | substrate ties |

## 3. Measured figures

The unit's collector current at a forced base of 1.1 V and a collector of 1.5 V, typical corner, is compared with a hand calculation in tests/test_unit_current.py. The hand calculation takes VBE from the model card's IS, its base-charge terms (VER = 5.3 V lifts VBE by about 4 mV at this bias) and its emitter resistance, and the resistance from the rppd sheet resistance and head resistance. The figures below come from `python3 -m pytest -s tests/test_unit_current.py` at commit fbc1dee.

| Case | Simulated | Hand calculation |
|---|---|---|
| dac6_unit schematic | 19.010 uA | 18.982 uA |
| dac6_unit extracted by signoff | 19.010 uA | |
| one npn13G2 removed | 18.132 uA | 18.102 uA |
| rppd segments of twice the length | 10.076 uA | 10.063 uA |

The test allows 1% between simulation and hand calculation, so the missing npn13G2 (4.6% less current) and the doubled resistor both fail against the nominal hand value.

The VDS - VDSsat margins of dac6_switch at full current are measured by tests/test_switch_margin.py on benches/cell/switch_margin.sp, which holds the bias chain of the plan. IREF of 20 uA flows into the reference cascode's drain CREF, which drives a source follower onto VB, and the reference dac6_unit sits under its own cascode. A cascode replica with its source held 0.25 V above VB sets VCAS. Every cell carries its own dac6_unit tiles at full scale, with the on switch's drain at AVDD - 0.315 V. The follower (20 um x 0.45 um), the 20 uA sink on VB and the ideal 0.25 V lift of the replica stand in for the bias block, which is not drawn yet. VDSsat is the PSP103 model's own vdss at the bias. The margins are the same for every N and for either switch on, and they are given in the table below, from `python3 -m pytest -s tests/test_switch_margin.py` at commit 5e3c076.

| Corner | VB | AVDD - VCAS | Cascode VDS - VDSsat | Cascode VDSsat | Switch VDS - VDSsat |
|---|---|---|---|---|---|
| typ | 1.121 V | 1.016 V | 0.719 V | 0.136 V | 0.603 V |
| slow | 1.057 V | 0.750 V | 0.434 V | 0.175 V | 0.578 V |
| fast | 1.152 V | 1.338 V | 1.038 V | 0.110 V | 0.599 V |
| hot | 0.958 V | 1.609 V | 1.184 V | 0.172 V | 0.510 V |
| slow, cold crossing (ss, wcs, 3.0 V, -40 C) | 1.240 V | 0.491 V | 0.297 V | 0.113 V | 0.672 V |

The extracted cells hold the nodes C and S within 0.01 mV of the schematic at slow and at the slow, cold crossing (the test allows 5 mV). The same bench runs at every corner and crossing in `kutsize cell` with the unit that it chooses (doc/unit_sizing.md).

## 4. Sign-off

`signoff run signoff/dac6.toml` checks DRC, LVS and extraction of dac6_unit, dac6_unit_abut and dac6_switch_1, _2, _4 and _8, and every one passes in `signoff run signoff/dac6.toml --only drc,lvs,pex` at commit fbc1dee. Its extraction is capacitance only, and the area and wiring capacitance that it reports (report.json of that run) are given in the table below.

| Cell | Area | Wiring capacitance |
|---|---|---|
| dac6_unit | 189.1 um2 | 10.45 fF |
| dac6_unit_abut | 1701.5 um2 | 93.91 fF |
| dac6_switch_1 | 87.6 um2 | 8.85 fF |
| dac6_switch_2 | 134.2 um2 | 16.50 fF |
| dac6_switch_4 | 227.3 um2 | 31.78 fF |
| dac6_switch_8 | 413.4 um2 | 62.35 fF |

No specification row is judged yet, because the top block and its benches are not built. Every row stays on signoff/pending until then.
