# dac6 cells: unit tile, dummy tile and cascode/switch cell

## 1. Unit tile dac6_unit

dac6_unit is one array position of the dac6 current-source array. It holds the unit current source that `kutsize cell` chose (doc/unit_sizing.md), four npn13G2 (Nx = 1, separate instances) in parallel, whose joined emitters return to VSS through two rppd segments in series (w = 0.5 um, l = 19.39 um each). The kit's model gives 19.97 kohm for the chain at the typical corner, so the unit carries 20 uA with 0.40 V across its degeneration. `kutsize place` draws the tile from the figures of build/reports/dac6_unit.json with the kit's SG13_dev PCells (npn13G2, rppd, ptap1) and the project's own routing, and types out cells/dac6_unit.spice from the same figures.

The tile outline is 28.0 um x 13.7 um, and the array steps it at exactly that pitch in both directions. The four npn13G2 stand side by side, and their outlines meet at the left and right edges, so their pSD rings merge with the neighbours'. The two active rppd segments run across the tile above them, with one dummy segment below and one above at the same 1.4 um pitch, so each active segment has the same neighbours at the same spacing. Both ends of every dummy segment are tied to VSS. A VSS strap runs up each side edge, and both meet the VSS rail along the bottom edge and the rail of the tile above, so the ground of the whole array is one Metal1 grid. The base rail runs across the full width, so the bases of one row join by abutment. The abutment is checked by dac6_unit_abut, a block of three by three tiles that signoff checks beside the tile itself, extracted with wire resistance.

The ports of the tile are listed in the table below.

| Port | Layer | Place | Function |
|---|---|---|---|
| C | Metal3 | pad at the tile centre, 1.13 um above the emitters | joined collectors |
| B | Metal2 | rail across the tile, 2.74 um to 2.97 um above the bottom edge | joined bases |
| VSS | Metal1 | rail along the bottom edge, and straps at 0.25 um to 0.55 um from each side edge up to the top edge | emitter return, dummy segments and substrate ties |

A ptap1 strip under the VSS rail ties the substrate. Every N+ region of the tile lies within 5 um of it, inside the 20 um of rule LU.b. The project's own LU.b measurement is not built yet.

## 2. Dummy tile dac6_dummy

dac6_dummy is the ring tile of the array. It has the same outline and devices as dac6_unit, with every terminal on VSS: the collector bar runs to the right strap, the base rail drops to the left strap through a two-cut via, and the emitter end of the chain joins the right strap. Its base rail stops 0.22 um short of both side edges, so it keeps the Metal2 spacing to the base rail of an active neighbour. Its only port is VSS on the bottom rail.

## 3. Cascode and switch cell dac6_switch_N

dac6_switch_N is the cascode and switch pair of a cell of N units (N = 1, 2, 4, 8), with N x 20 uA at full current. Every device is an sg13_hv_nmos with L = 0.45 um and 4 um fingers, so the cells differ only in finger count. The cascode has 16 um of width per unit and a VDSsat of 0.175 V at the slow corner. With 8 um per unit it reaches 0.199 V there, 1 mV under the limit of 0.2 V on a cascode's VDSsat at every corner (the margin bench of section 3 run once with every cascode and its replica halved, at commit fbc1dee). The switches have 8 um per unit.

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

The reference unit has a cascode but no switches. dac6_cascode_1 is the cascode of dac6_switch_1 alone (16 um in four fingers, L = 0.45 um), with its drain brought out on Metal3 as D, which is CREF of the bias loop. Its outline is 5.42 um x 8.72 um, and its ports are C, VCAS, D and VSS.

## 4. Measured figures

The unit's collector current at a forced base of 1.1 V and a collector of 1.5 V, typical corner, is compared with a hand calculation in tests/test_unit_current.py. The hand calculation takes VBE from the model card's IS, its base-charge terms (VER = 5.3 V lifts VBE by about 4 mV at this bias) and its emitter resistance, and the resistance from the rppd sheet resistance and head resistance. The figures below come from `python3 -m pytest -s tests/test_unit_current.py` at commit 88684fa.

| Case | Simulated | Hand calculation |
|---|---|---|
| dac6_unit schematic | 19.625 uA | 19.599 uA |
| dac6_unit extracted by signoff | 19.625 uA | |
| one npn13G2 of four removed | 19.267 uA | 19.240 uA |
| rppd segments of twice the length | 10.311 uA | 10.299 uA |

The test allows 1% between simulation and hand calculation, so the missing npn13G2 (1.8% less current, because the degeneration holds the unit) and the doubled resistor both fail against the nominal hand value.

The VDS - VDSsat margins of dac6_switch at full current are measured by tests/test_switch_margin.py on benches/cell/switch_margin.sp, which holds the DAC's whole bias chain. IREF of 20 uA flows into the reference cascode's drain CREF, which drives a source follower onto VB, and the reference dac6_unit sits under its own cascode. A cascode replica with its source held 0.25 V above VB sets VCAS. Every cell carries its own dac6_unit tiles at full scale, with the on switch's drain at AVDD - 0.315 V. The follower (20 um x 0.45 um), the 20 uA sink on VB and the ideal 0.25 V lift of the replica stand in for the bias block, which is not drawn yet. VDSsat is the PSP103 model's own vdss at the bias. The margins are the same for every N and for either switch on, and they are given in the table below, from `python3 -m pytest -s tests/test_switch_margin.py` at commit 88684fa.

| Corner | VB | AVDD - VCAS | Cascode VDS - VDSsat | Cascode VDSsat | Switch VDS - VDSsat |
|---|---|---|---|---|---|
| typ | 1.108 V | 1.030 V | 0.732 V | 0.136 V | 0.603 V |
| slow | 1.039 V | 0.770 V | 0.451 V | 0.175 V | 0.578 V |
| fast | 1.142 V | 1.349 V | 1.048 V | 0.110 V | 0.599 V |
| hot | 0.939 V | 1.631 V | 1.203 V | 0.172 V | 0.510 V |
| slow, cold crossing (ss, wcs, 3.0 V, -40 C) | 1.232 V | 0.500 V | 0.304 V | 0.113 V | 0.672 V |

The extracted cells hold the nodes C and S within 0.01 mV of the schematic at slow and at the slow, cold crossing (the test allows 5 mV). The same bench runs at every corner and crossing in `kutsize cell` with the unit that it chooses (doc/unit_sizing.md).

## 5. Sign-off

`signoff run signoff/dac6.toml` checks DRC, LVS and extraction of dac6_unit, dac6_dummy, dac6_unit_abut, dac6_array and dac6_switch_1, _2, _4 and _8, and every one passes in the whole run at commit 88684fa. The extraction of dac6_unit_abut and dac6_array carries wire resistance, and the others carry capacitance only. The area and wiring capacitance that signoff reports (report.json of that run) are given in the table below.

| Cell | Area | Wiring capacitance |
|---|---|---|
| dac6_unit | 383.6 um2 | 20.57 fF |
| dac6_dummy | 383.6 um2 | 10.28 fF |
| dac6_unit_abut | 3452.4 um2 | 184.77 fF |
| dac6_array | 44146 um2 | 2436.1 fF |
| dac6_switch_1 | 87.6 um2 | 8.85 fF |
| dac6_switch_2 | 134.2 um2 | 16.50 fF |
| dac6_switch_4 | 227.3 um2 | 31.78 fF |
| dac6_switch_8 | 413.4 um2 | 62.35 fF |

No specification row is judged yet, because the top block and its benches are not built. Every row stays on signoff/pending until then.
