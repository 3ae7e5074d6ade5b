# dac6 logic cells

## 1. Design

The digital front end of dac6 runs on AVDD, 3.0 V to 3.6 V, so its cells are built from sg13_hv_nmos and sg13_hv_pmos devices. The kit's standard cells are 1.2 V thin-oxide cells and are not used. Only the input receivers touch DVDD, through one small thin-oxide inverter each. The set holds seven cells, which dac6_logic is built from.

Every cell is drawn by kutsize/layout/logic.py from the kit's device PCells (nmosHV, pmosHV, and nmos and pmos for the receiver's DVDD inverter), and the same device table types out its schematic in cells/. `make layout` draws the cells into build/gds together with the rest of dac6, and `make schematics` renews the committed schematics.

The cells share one row height of 21.40 um. The VSS rail (Metal1, 0.60 um) runs along the bottom edge over a ptap1 strip, and the AVDD rail (Metal1, 1.40 um) along the top edge over an ntap1 strip that ties the NWell of the PMOS row. The NMOS devices stand in a row above the VSS rail and the PMOS devices in a row below the AVDD rail. Between the two rows lies a channel of 13 horizontal Metal3 tracks at a 0.70 um pitch, one track for each net that is not a rail. Each NMOS terminal rises to its track on a Metal2 stub, and each PMOS terminal drops to its track on a Metal4 stub, so that stubs from the two rows never meet. A source on a rail runs straight to its rail on Metal1. Metal5 and above are left free for the routing of dac6_logic.

ThickGateOx, the NWell of the PMOS row and the ntap1's buried layer reach both sides of every cell, so that they merge with the neighbours' in a row. The cells abut side by side and, flipped, on a shared AVDD rail. dac6_logic_row places every cell once in a row and once in a second row, reversed and flipped onto the first row's AVDD rail. It is a cell of signoff/dac6.toml, so the kit's DRC deck sees each cell beside its neighbours and across the shared rail from a flipped row.

## 2. Cells

The cells, their functions and their outlines are listed in the table below. Every port is labelled on its Metal3 track in the channel, and the rails on Metal1.

| Cell | Ports | Function | Outline |
|---|---|---|---|
| dac6_inv | A Y AVDD VSS | inverter | 2.93 um x 21.40 um |
| dac6_buf | A Y AVDD VSS | buffer, two inverters, the second four times the first | 7.65 um x 21.40 um |
| dac6_nand2 | A B Y AVDD VSS | two-input NAND | 5.16 um x 21.40 um |
| dac6_nor2 | A B Y AVDD VSS | two-input NOR | 6.82 um x 21.40 um |
| dac6_dff | D CLK Q QB AVDD VSS | master-slave flip-flop on the rising CLK edge, true and complementary outputs | 27.46 um x 21.40 um |
| dac6_driver | A PD DP DN AVDD VSS | switch-pair driver, DP = A and DN = not A, never low together, both low while PD is high | 28.55 um x 21.40 um |
| dac6_rx | A Y DVDD AVDD VSS | input receiver from DVDD to AVDD, Y = A | 35.47 um x 21.40 um |

## 3. Circuits

The devices of each cell are given in the table below, all at L = 0.45 um unless stated. W is the total width, over the fingers given.

| Cell | Devices |
|---|---|
| dac6_inv | NMOS 1 um, PMOS 2 um |
| dac6_buf | first inverter NMOS 1 um and PMOS 2 um; second NMOS 4 um (2 fingers) and PMOS 8 um (4 fingers) |
| dac6_nand2 | series NMOS 2 um each, parallel PMOS 2 um each |
| dac6_nor2 | parallel NMOS 1 um each, series PMOS 4 um each (2 fingers) |
| dac6_dff | clock inverters CKB and CK, input gate, master latch with keeper, slave gate, slave latch with keeper, output inverters; every inverter NMOS 1 um and PMOS 2 um, every transmission gate NMOS 1 um and PMOS 2 um |
| dac6_driver | see the text below |
| dac6_rx | see section 7 |

The flip-flop passes D into the master while CLK is low and closes the master on the rising edge, when the slave gate opens. Q is the inverse of the slave's input node SA, and QB the inverse of SB, the slave's output node one inverter later, so QB lags Q (section 5).

The driver turns one flip-flop output into the gate pair of a switch pair. Two NAND gates, X = NAND(not A, DN) and Y = NAND(A, DP), are fed back from the driver's own outputs. An output can only fall after the other one has risen through its whole path, so DP and DN are never low together and the two switches are never off together, which would pull the cascode's drain down and disturb the collector. Each output is a NOR of the inverted NAND output and PD (NMOS 2 um each, series PMOS 6 um each in 2 fingers), so PD high holds both outputs low.

## 4. Delays

The delays were measured at commit 44be1b1 by the script of `make characterise` with --jobs 6 (benches/logic_char.py then, benches/logic/char.py now), in 32 runs of every cell deck at the four corners of the specification, on the netlists that `signoff extract` wrote from that commit's layouts. Each input is driven through a copy of the same cell, so its edge is a real one, and the load is one or four copies of the same cell on the output, taken on their A input. The other input of dac6_nand2 is held high and that of dac6_nor2 low. Delays run from the input crossing AVDD/2 to the output crossing AVDD/2. The table below gives each arc at the slow corner (ss, 3.0 V, 125 C) and at typ (tt, 3.3 V, 27 C), in ns, rise and fall of the output.

| Cell | Arc | 1 load, slow | 4 loads, slow | 1 load, typ | 4 loads, typ |
|---|---|---|---|---|---|
| dac6_inv | A to Y | 0.148 / 0.131 | 0.329 / 0.253 | 0.098 / 0.086 | 0.223 / 0.172 |
| dac6_buf | A to Y | 0.250 / 0.294 | 0.302 / 0.343 | 0.175 / 0.191 | 0.210 / 0.224 |
| dac6_nand2 | A to Y | 0.200 / 0.144 | 0.412 / 0.268 | 0.131 / 0.089 | 0.279 / 0.173 |
| dac6_nand2 | B to Y | 0.235 / 0.140 | 0.444 / 0.260 | 0.154 / 0.087 | 0.301 / 0.168 |
| dac6_nor2 | A to Y | 0.205 / 0.210 | 0.418 / 0.360 | 0.137 / 0.140 | 0.280 / 0.247 |
| dac6_nor2 | B to Y | 0.169 / 0.166 | 0.382 / 0.317 | 0.112 / 0.109 | 0.254 / 0.216 |
| dac6_driver | A to DP | 0.771 / 1.162 | 0.989 / 1.526 | 0.508 / 0.763 | 0.652 / 1.003 |
| dac6_driver | A to DN | 0.607 / 1.322 | 0.822 / 1.689 | 0.404 / 0.865 | 0.546 / 1.106 |

On these arcs the fast corner (ff, 3.6 V, -40 C) is 23% to 30% faster than typ, and the hot corner (ff, 3.6 V, 125 C) lies within -4% to +7% of typ. build/reports/dac6_cells.json holds every figure at every corner.

The driver's falling output always follows the other output's rise, so it is the slower edge by design. The higher of DP and DN never falls below 2.62 V during a transition at any corner with four loads (2.87 V with one), so the two switches are never off together. While PD is high, both outputs stay at or below 18 mV whatever A does, and both are below 10% of AVDD within 0.34 ns of PD rising at slow with one load (0.74 ns with four). A to DN is one stage shorter than A to DP, so the rising edges differ by 0.16 ns at slow. The falling output crosses AVDD/2 0.36 ns after the rising one at typ and 0.55 ns after it at slow (one load), so both switches of a pair conduct together for that long. The third review found a settling time of 1.71 ns at slow from the gate edge with 100 ps edges and 50 ps of such overlap. The drawn driver's 0.36 ns to 0.55 ns is longer, so the glitch area that the overlap adds is to be measured on dac6, whose glitch row allows at most 2 pVs on the 31 to 32 carry.

The input capacitance of every pin, from benches/logic/cells/cap.sp in the same run, is given in the table below in fF. Each pin is read by a 1 V AC source at 1 MHz with the pin held at VSS and at its supply, and the figure is the mean of the two. Outputs are left open. The other input of dac6_nand2 is held high and that of dac6_nor2 low, D is read with CLK low, CLK with D low, A of the driver with PD low, and PD with A low.

| Cell | Pin | typ | slow | fast | hot |
|---|---|---|---|---|---|
| dac6_inv | A | 7.58 | 7.51 | 7.68 | 7.73 |
| dac6_buf | A | 7.59 | 7.52 | 7.69 | 7.75 |
| dac6_nand2 | A, B | 9.03, 8.93 | 8.94, 8.84 | 9.17, 9.07 | 9.26, 9.19 |
| dac6_nor2 | A, B | 9.36, 10.03 | 9.24, 9.90 | 9.52, 10.18 | 9.63, 10.26 |
| dac6_dff | D, CLK | 24.41, 7.45 | 24.63, 7.38 | 24.35, 7.55 | 24.64, 7.61 |
| dac6_driver | A, PD | 16.39, 22.83 | 16.22, 22.64 | 16.60, 23.16 | 16.77, 23.42 |
| dac6_rx | A | 59.59 | 57.97 | 61.24 | 61.20 |

D of the flip-flop carries the open master's node behind its input gate, and A of the receiver the two wide pull-downs of its DVDD inverter and shifter.

## 5. Flip-flop timing

benches/logic/cells/dff.sp drives CLK and D through a dac6_buf each and loads Q and QB with the A input of a dac6_driver, which follows the flip-flop in dac6. Clock-to-Q runs from CLK crossing AVDD/2 to Q crossing AVDD/2 with D settled long before. Setup and hold are found by a bisection of 12 steps over a 2 ns window in the deck. A D edge passes when Q still crosses AVDD/2 no more than 10% later than its settled clock-to-Q, and Q and QB hold the captured value 0.4 periods after the edge. Setup is the least time from the D edge to the CLK edge that passes, and hold the least time from the CLK edge to a later D edge that passes, each the worse of a rising and a falling D. The final bracket is 0.49 ps wide against a resolution of 1 ps, and every search converged at every corner. The figures are given in the table below, in ns, from the same run as section 4.

| Figure | typ | slow | fast | hot |
|---|---|---|---|---|
| clock-to-Q, Q rising | 0.627 | 0.947 | 0.451 | 0.635 |
| clock-to-Q, Q falling | 0.559 | 0.854 | 0.401 | 0.556 |
| clock-to-QB, QB rising | 0.741 | 1.129 | 0.530 | 0.735 |
| clock-to-QB, QB falling | 0.796 | 1.209 | 0.573 | 0.808 |
| setup (falling D sets it) | 0.070 | 0.144 | 0.033 | 0.070 |
| setup, rising D | -0.016 | -0.010 | -0.015 | -0.014 |
| hold (rising D sets it) | 0.153 | 0.215 | 0.121 | 0.160 |
| hold, falling D | -0.004 | -0.019 | 0.006 | 0.003 |

A 10-bit pattern was captured without error at every corner. Hold is positive for a rising D, because the master's input gate closes only when CK, two inverters after CLK, has risen, and a rising D passes well through its PMOS. The hold of at most 0 ns that dac6 needs at its D pins is therefore left to the D paths of dac6_logic, which are delayed to match its CLK tree. QB comes through one more inverter than Q and lags it by 0.12 ns to 0.28 ns.

## 6. Leakage

benches/logic/cells/leak.sp reads the supply current of each cell, fed from a source of its own, with every input low and with every input high. The combinational cells are read at an operating point. The flip-flop is read at the end of a transient, after a rising CLK edge has set its state, and the driver is also read with PD high and A low, the state that it holds in power-down. The hot corner (ff, 3.6 V, DVDD 1.32 V, 125 C) gives the currents in the table below, in nA, from the same run as section 4.

| Cell | Inputs low | Inputs high |
|---|---|---|
| dac6_inv | 0.21 | 0.25 |
| dac6_buf | 1.23 | 1.00 |
| dac6_nand2 | 0.08 | 0.51 |
| dac6_nor2 | 0.42 | 0.24 |
| dac6_dff | 1.95 | 1.95 |
| dac6_driver | 2.71 | 2.54 (2.49 with PD high and A low) |
| dac6_rx, AVDD | 4.27 | 4.15 |
| dac6_rx, DVDD | 10.98 | 11.15 |

Ten drivers, ten flip-flops and eight receivers draw 81 nA from AVDD at hot, inside the 200 nA that the leakage split gives the hv logic, level shifters and drivers. The eight receivers' DVDD inverters draw 88 nA with every input low and 89 nA with every input high, inside their 100 nA share. They stay inside it although their devices are wider than the minimum, because at minimum width the receiver is too slow (section 7).

## 7. Receiver

dac6_rx turns a DVDD-level input into an AVDD-level output. The inverter XIdn and XIdp on DVDD (sg13_lv_nmos 1.2 um, L = 0.13 um, and sg13_lv_pmos 8 um in four fingers, L = 0.5 um) gives AB. These are wider than the minimum, because at minimum width the receiver took 2.8 ns to 3.3 ns at slow. The PMOS is the widest that keeps the receiver's DVDD leakage at hot under 12.5 nA, its share of the 100 nA of eight DVDD inverters. The pull-downs XMn1 (14 um, gate A) and XMn2 (16 um, gate AB) are sg13_hv_nmos with a gate drive of DVDD only, 22 uA/um at the slow corner. Each node of the cross-coupled pair, OB and O, is pulled up by a PMOS gated by the other node (XMp1, 1.5 um, and XMp2, 5 um) in series with an enable PMOS (XMe1, 3 um, and XMe2, 6 um). The enables are driven by a side chain, E and EB, from the first output inverter. They open before their node must rise and shut once it has risen, so a pull-down meets only the 0.3 um x 1 um keeper (XMk1, XMk2) that holds the node, and the pull-ups can be strong. The output inverters XIo1 (O to OI) and XIo2 (OI to Y) drive the load.

The bench benches/rx/bench.sp drives the extracted receiver with an ideal 100 MHz square wave from 0 V to DVDD with 100 ps edges and loads it with the input of a dac6_buf, whose input draws 1.5% more charge per edge than the CLK pin of dac6_dff. Delays and duty cycle are read on the eighth period, and benches/rx/post.py counts the input edges of the run that Y does not follow within half a period. signoff judges the rows in the table below at the four corners on the extracted netlist (`signoff run signoff/dac6.toml` at commit 44be1b1).

| Row | Limit | typ | slow | fast | hot |
|---|---|---|---|---|---|
| rx_delay_rise (stretch) | at most 0.5 ns | 0.439 | 0.725 | 0.302 | 0.414 |
| rx_delay_fall (stretch) | at most 0.5 ns | 0.431 | 0.735 | 0.283 | 0.391 |
| rx_duty | 40% to 60% | 49.92 | 50.10 | 49.81 | 49.77 |
| rx_missed | 0 | 0 | 0 | 0 | 0 |

The 0.5 ns delay limit is the receiver's share of the 1.5 ns CLK-to-gate budget at slow, and it is missed at slow by 0.23 ns. The delay rows are stretch rows, and the miss is listed as kutsize:miss:rx_delay. The falling edge passes four stages (AB 118 ps, O 278 ps, OI 215 ps and Y 100 ps at slow, read with the DVDD PMOS at 10 um), and the pull-down of O is the slow one, with about 40 fF on O, 16 fF of it wiring. The sizing attempts are listed in the table below, each at slow on the extracted receiver and load, rise and fall, from design runs of the receiver bench whose scripts were not kept.

| Attempt | Delay at slow |
|---|---|
| cross-coupled shifter, 0.3 um x 1 um pull-ups, minimum-width DVDD inverter | 2.78 ns / 3.31 ns |
| the same, pull-downs 14 um and 16 um, DVDD inverter 1.2 um and 10 um, 1 um pull-ups | 0.95 ns / 0.68 ns |
| the same with 2 um pull-ups | 0.83 ns / 0.84 ns |
| enabled pull-ups switched off from Y and its inverse (31 sizings) | 0.80 ns at best |
| enabled pull-ups switched off from the side chain E and EB, DVDD PMOS 10 um | 0.72 ns / 0.71 ns, with 13.9 nA of DVDD leakage at hot |
| the same with the DVDD PMOS 8 um, the cell as drawn | 0.72 ns / 0.73 ns, with 11.1 nA |
| the same with the DVDD PMOS 8 um at L = 0.6 um, or 10 um at L = 0.6 um or 0.8 um | 0.79 ns, 0.76 ns and 0.87 ns falling |
| the same with XMe1 gated by OB and no EB inverter | 0.77 ns |
| the same with keepers of L = 2 um | 0.75 ns |

The crossings ran once outside CI, by the receiver's crossings script at commit 44be1b1 (now `python3 -m benches.rx.crossings`), on the same bench and the extracted receiver and load at the MOS corners ss, ff, sf and fs, at -40 C and 125 C, with AVDD 3.6 V and DVDD 1.08 V (hl) and with AVDD 3.0 V and DVDD 1.32 V (lh), all with typical passives. build/reports/rx_crossings.json holds the run, and its results are given in the table below.

| Crossing | MOS | Temperature | AVDD / DVDD | Rise, ns | Fall, ns | Duty, % | Missed of 20 |
|---|---|---|---|---|---|---|---|
| ss_cold_hl | ss | -40 C | 3.6 V / 1.08 V | 0.502 | 0.552 | 50.50 | 0 |
| ss_cold_lh | ss | -40 C | 3 V / 1.32 V | 0.453 | 0.381 | 49.27 | 0 |
| ss_hot_hl | ss | 125 C | 3.6 V / 1.08 V | 0.676 | 0.743 | 50.67 | 0 |
| ss_hot_lh | ss | 125 C | 3 V / 1.32 V | 0.617 | 0.527 | 49.10 | 0 |
| ff_cold_hl | ff | -40 C | 3.6 V / 1.08 V | 0.341 | 0.377 | 50.37 | 0 |
| ff_cold_lh | ff | -40 C | 3 V / 1.32 V | 0.335 | 0.290 | 49.55 | 0 |
| ff_hot_hl | ff | 125 C | 3.6 V / 1.08 V | 0.473 | 0.518 | 50.45 | 0 |
| ff_hot_lh | ff | 125 C | 3 V / 1.32 V | 0.465 | 0.404 | 49.38 | 0 |
| sf_cold_hl | sf | -40 C | 3.6 V / 1.08 V | 0.423 | 0.472 | 50.50 | 0 |
| sf_cold_lh | sf | -40 C | 3 V / 1.32 V | 0.386 | 0.334 | 49.47 | 0 |
| sf_hot_hl | sf | 125 C | 3.6 V / 1.08 V | 0.577 | 0.639 | 50.62 | 0 |
| sf_hot_lh | sf | 125 C | 3 V / 1.32 V | 0.531 | 0.462 | 49.31 | 0 |
| fs_cold_hl | fs | -40 C | 3.6 V / 1.08 V | 0.396 | 0.436 | 50.41 | 0 |
| fs_cold_lh | fs | -40 C | 3 V / 1.32 V | 0.387 | 0.329 | 49.42 | 0 |
| fs_hot_hl | fs | 125 C | 3.6 V / 1.08 V | 0.544 | 0.597 | 50.53 | 0 |
| fs_hot_lh | fs | 125 C | 3 V / 1.32 V | 0.534 | 0.458 | 49.24 | 0 |

The receiver flips on every edge in every case, and its duty cycle lies within 49.10% (ss_hot_lh) and 50.67% (ss_hot_hl). The hard case of the shifter, ss and cold with AVDD 3.6 V and DVDD 1.08 V, takes 0.502 ns and 0.552 ns. The longest delay, 0.743 ns falling, is at ss, 125 C, AVDD 3.6 V and DVDD 1.08 V. Eight of the 16 cases exceed 0.5 ns on one edge or both, and they are part of kutsize:miss:rx_delay. The enables depend on the order of internal edges, which holds in all 20 cases above, and neither mismatch nor slower input edges have been run.

## 8. Checks of the figures

The figures of sections 4 to 7 are checked against second measurements by the tests in the table below.

| Figure | Second measurement | Result |
|---|---|---|
| dac6_inv, output fall into four loads, typ (tests/test_logic_hand.py) | C dV / I, with the node's capacitance from an AC run (36.4 fF and 34.1 fF at the two rails) and twice the A-to-Y capacitance, and the mean NMOS current from operating points at VDS = 3.3 V and 1.65 V (533 uA and 490 uA) | 172.3 ps against 135.3 ps, ratio 1.27, accepted within 1.10 to 1.45; the rise gives 1.25 |
| input capacitance of dac6_inv, typ (tests/test_logic_hand.py) | the charge that a 10 mV step draws into A held at either rail, from a transient run | 7.578 fF against 7.579 fF, accepted within 5% |
| leakage of dac6_inv and dac6_dff at hot (tests/test_logic_hand.py) | a single off device with the extracted parameters, and the flip-flop held in one state at an operating point | within 5% |
| setup of dac6_dff, typ (tests/test_dff_search.py) | a sweep of the D edge over 40 points 5 ps apart, by the same 10% rule | 0.22 ps and 0.31 ps from the search, accepted within 1 ps |
| clock-to-Q of dac6_dff, typ (tests/test_dff_search.py) | a second run with a PWL stimulus and plain trig and targ measures | within 0.001 ps, accepted within 1 ps |
| delays of dac6_rx, typ (tests/test_rx_crossings.py) | the edge times read from the raw waveform of the same run in Python | within 1 fs, accepted within 0.1 ps; rise and fall differ by 8 ps |

The overlap and power-down figures of the driver have no second measurement. Hold is found by the search alone, and setup is swept at typ only.

## 9. Sign-off

Every cell, and dac6_logic_row, passes DRC, LVS and extraction in `signoff run signoff/dac6.toml`, and `make layout` measures LU.b and the wide-metal rules on each of them. The receiver's duty-cycle and missed-edge rows hold at the four corners, and its delay rows are stretch rows that miss at slow. The cells' own figures in sections 4 to 6 are the project's characterisation and carry no rows of the specification.
