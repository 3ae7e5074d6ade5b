# dac6_logic

## 1. Design

dac6_logic is the digital front end of dac6. It takes the code D[5:0], CLK and PD at DVDD levels and gives the twenty switch gates DP0 to DP9 and DN0 to DN9 of dac6_core, swinging between VSS and AVDD. It is built from the cells of doc/dac6_logic_cells.md only: eight receivers, the thermometer decoder of the three top bits, delays on the three bottom bits, a clock buffer, a power-down buffer, ten retiming flip-flops on the clock buffer and ten switch drivers.

A code is loaded on the rising edge of CLK, and every switch gate changes on that edge. While PD is high every gate is low, so every switch is off, and the flip-flops keep the code. They are not cleared by PD and their clock is not gated, so with CLK stopped the code loaded last returns when PD falls, and a CLK edge while PD is high still loads D.

## 2. Pins

The pins are listed in the table below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| D0 to D5 | input | DVDD | code, offset binary, loaded on the rising edge of CLK |
| CLK | input | DVDD | update clock, 100 MHz at most |
| PD | input | DVDD | power-down, active high: every gate low |
| DP0 to DP9 | output | AVDD | gate of the switch to IOUTP of cell C0 to C9, high when the cell is on |
| DN0 to DN9 | output | AVDD | gate of the switch to IOUTN, the complement of DPk |
| DVDD | supply | | 1.2 V, the receivers' DVDD inverters only |
| AVDD, VSS | supply | | 3.3 V and ground |

Cell C0 carries one unit, C1 two and C2 four, and they follow D0, D1 and D2. C3 to C9 carry eight units each and are the thermometer code of D5 to D3, C3 switching first (on from code 8) and C9 last (on from code 56), as in the table below, where b is the value of D5 to D3.

| Cell | On when |
|---|---|
| C3 | b >= 1 |
| C4 | b >= 2 |
| C5 | b >= 3 |
| C6 | b >= 4 |
| C7 | b >= 5 |
| C8 | b >= 6 |
| C9 | b = 7 |

## 3. Circuit

kutsize/place/logic_block.py holds the block as one table of instances, each with its cell, its row and the nets on its ports, and `kutsize place` types out cells/dac6_logic.spice from it and draws the layout from it. The paths from the pins to the flip-flops are the following.

- D0 to D2: receiver, two dac6_buf and two dac6_inv.
- D3 and D4: receiver and dac6_buf (b0 and b1), then the first level of the decoder: an inverter gives not b1, a NOR gives not (b1 or b0) and a NAND not (b1 and b0).
- D5: receiver, dac6_inv and dac6_buf, which give not b2 strongly enough for the seven gates of the second level.
- Second level: C3 to C5 are NAND gates of not b2 with the first level, C6 an inverter of not b2, and C7 to C9 NOR gates of not b2 with the first level.
- CLK: receiver and one dac6_buf, which drives the CLK pins of all ten flip-flops.
- PD: receiver and one dac6_buf, which drives the PD pins of all ten drivers.

The first dac6_buf of every D path delays it beyond the clock buffer, so that hold at the D pins is not positive although the flip-flop alone needs 0.2 ns. The second dac6_buf of the bottom bits matches their delay to the decoder's, whose gates drive longer wires and, for not b2, seven loads. Each flip-flop's Q drives the A input of its driver, and each driver gives DP = Q and DN = not Q, never low together.

## 4. Layout

The cells stand in four rows of the cells' common height (21.40 um), each row abutted from the left: the ten drivers at the bottom, C0 to C9 from left to right, the ten flip-flops above them in the same order, the decoder, delays and the two buffers, and the eight receivers at the top (D0, D1, D2, CLK, D3, D4, D5, PD). Between the rows lie routing channels, joined by the router of kutsize/place/channel.py. A port is reached where a PMOS stub of the cell meets the port's Metal3 track, by a Via4 on that stub, or elsewhere on the track by a stacked Via3 and Via4 clear of the cell's own Metal4. A Metal5 line runs from there over the cell to a Metal4 track of the channel next to it. Lines of different nets keep 0.5 um apart between centres wherever they could meet, so a channel needs no vertical ordering of its tracks, which are given by the left-edge rule. The PD net of the drivers runs in two channels, which meet in a Metal5 spine right of the rows. The router checks the spacing and the connection of every net it draws.

The inputs and DVDD leave at the top edge and the twenty gates at the bottom edge, on Metal5, each labelled where it leaves. The gates leave in the order DP0, DN0, DP1 and so on to DN9, from left to right, the order of the switch row of dac6_core, at the x positions in the table below. AVDD and VSS are labelled on two Metal2 straps at the left edge, which join the rails of every row.

| Gate | x, um | Gate | x, um |
|---|---|---|---|
| DP0 | 15.40 | DN0 | 30.67 |
| DP1 | 43.95 | DN1 | 59.22 |
| DP2 | 72.50 | DN2 | 87.77 |
| DP3 | 101.05 | DN3 | 116.32 |
| DP4 | 129.60 | DN4 | 144.87 |
| DP5 | 158.15 | DN5 | 173.42 |
| DP6 | 186.70 | DN6 | 201.97 |
| DP7 | 215.25 | DN7 | 230.52 |
| DP8 | 243.80 | DN8 | 259.07 |
| DP9 | 272.35 | DN9 | 287.62 |

The inputs leave at x = 11.31 (D0), 46.78 (D1), 82.25 (D2), 117.72 (CLK), 153.19 (D3), 188.66 (D4), 224.13 (D5), 259.60 (PD) and 32.05 (DVDD) um. The block measures 292.00 um x 99.67 um. Its three channels hold 2, 6 and 11 tracks from the bottom up.

## 5. Benches

signoff judges every row of the table below at the four corners of the specification on the extracted block (`signoff run signoff/dac6.toml`). The rows are the project's own.

The figures below are those of CI at commit ecf3f3a (`signoff run signoff/dac6.toml` in .ci/run on a clean clone), on the extracted block. The delays and skews are in ns, the currents in nA.

| Row | Limit | typ | slow | fast | hot |
|---|---|---|---|---|---|
| logic_wrong_codes | 0 | 0 | 0 | 0 | 0 |
| logic_missed_edges | 0 | 0 | 0 | 0 | 0 |
| logic_pd_errors | 0 | 0 | 0 | 0 | 0 |
| logic_clk_to_gate (stretch) | at most 1.5 ns | 2.679 | 4.137 | 1.913 | 2.643 |
| logic_skew_rise (stretch) | at most 0.3 ns | 0.296 | 0.477 | 0.224 | 0.294 |
| logic_skew_fall (stretch) | at most 0.3 ns | 0.363 | 0.597 | 0.277 | 0.365 |
| logic_setup | at most 2 ns | 0.609 | 0.938 | 0.416 | 0.569 |
| logic_hold | at most 0 ns | -0.141 | -0.188 | -0.109 | -0.131 |
| logic_leak_avdd, inputs low / high | at most 200 nA | 8.08 / 7.92 | 17.73 / 15.81 | 9.00 / 8.76 | 108.23 / 102.91 |
| logic_leak_dvdd, inputs low / high | at most 100 nA | 2.69 / 0.25 | 4.10 / 13.92 | 6.63 / 0.03 | 88.12 / 89.18 |

benches/logic/codes.sp, typed out by benches/logic/codes.py, clocks in the codes 0 to 63 and then 0 and 63, one a period at 100 MHz, with D changing half a period before each rising CLK edge and 100 ps edges at the pins. Each gate pair drives its own extracted switch cell (dac6_switch_1, _2, _4 or _8), whose cascode carries the cell's current from an ideal sink with both outputs held at AVDD - 0.16 V, plus 10 fF for its line to the switch row. benches/logic/codes_post.py checks at 0.2 ns before each next edge that every gate shows its code (above 90% of AVDD for a high gate, below 10% for a low one), and counts the codes that do not. It takes the delay from the CLK pin crossing DVDD/2 to every gate crossing AVDD/2 on every edge where the gate changes, and the skew as the spread of the twenty gates' rising delays (DP on the step from 0 to 63, DN on the step from 63 to 0), and likewise falling. After the last code CLK stops, PD rises and every gate must be low 6 ns later, and 10 ns after PD falls the gates must show code 63 again.

benches/logic/timing.py finds setup and hold at each D pin, for a rising and a falling D, by a bisection of the D edge against the CLK edge at the pins. One step runs every search at once, in two runs side by side of three groups each. A group moves one top bit, with the three bottom bits, over the other two top bits at 0 or at 1, because the worst path of a search can run through the NAND or the NOR gates of the decoder. For each direction of the move a group has three edges: a preset edge that loads the old code, a setup edge ahead of which the pins move to the new code, and a hold edge behind which they move back. D has then stood at the hold edge's old code for at least half a period plus 0.3 ns, and the bench fails if a setup time comes within two resolutions of that. A setup test passes when each flip-flop that the search decides holds the new code 0.1 ns before the next edge and switched no more than 10% later than with D settled, and a hold test when each holds the old code without a crossing. The first step runs with every D edge 1.2 ns from the CLK edge and a CLK period of 3 ns. It must pass, and it gives each flip-flop's settled delay from the CLK pin. The six bisection steps that follow run with a period of the longest settled delay times 1.1, plus 0.3 ns, rounded up to 0.1 ns and kept between 2 ns and 3 ns, over a window that ends 0.3 ns inside half that period (1.2 ns at most). Each figure is the least passing offset, to one sixty-fourth of the window (37.5 ps with the 3 ns period of slow), and every search must have passed and failed at some step. Setup is the time from the D edge to the CLK edge, and hold from the CLK edge to a later D edge, both at the pins. The figures at every corner are given in the table below, in ns.

| Pin | Edge | Setup typ | Setup slow | Setup fast | Setup hot | Hold typ | Hold slow | Hold fast | Hold hot |
|---|---|---|---|---|---|---|---|---|---|
| D0 | rising | 0.281 | 0.412 | 0.219 | 0.284 | -0.141 | -0.188 | -0.109 | -0.131 |
| D0 | falling | 0.375 | 0.600 | 0.241 | 0.350 | -0.305 | -0.487 | -0.197 | -0.306 |
| D1 | rising | 0.281 | 0.450 | 0.219 | 0.284 | -0.141 | -0.188 | -0.109 | -0.131 |
| D1 | falling | 0.375 | 0.600 | 0.241 | 0.350 | -0.281 | -0.487 | -0.197 | -0.306 |
| D2 | rising | 0.305 | 0.450 | 0.241 | 0.306 | -0.164 | -0.188 | -0.131 | -0.241 |
| D2 | falling | 0.375 | 0.600 | 0.263 | 0.372 | -0.352 | -0.487 | -0.219 | -0.328 |
| D3 | rising | 0.328 | 0.525 | 0.241 | 0.350 | -0.164 | -0.263 | -0.175 | -0.153 |
| D3 | falling | 0.609 | 0.938 | 0.416 | 0.569 | -0.258 | -0.412 | -0.175 | -0.241 |
| D4 | rising | 0.445 | 0.713 | 0.328 | 0.438 | -0.234 | -0.338 | -0.175 | -0.153 |
| D4 | falling | 0.586 | 0.900 | 0.394 | 0.547 | -0.305 | -0.487 | -0.197 | -0.284 |
| D5 | rising | 0.375 | 0.600 | 0.263 | 0.372 | -0.234 | -0.450 | -0.175 | -0.241 |
| D5 | falling | 0.516 | 0.750 | 0.372 | 0.503 | -0.258 | -0.412 | -0.175 | -0.284 |
| all | largest | 0.609 | 0.938 | 0.416 | 0.569 | -0.141 | -0.188 | -0.109 | -0.131 |
| | period of the steps | 2.1 | 3.0 | 2.0 | 2.0 | | | | |
| | resolution, ps | 23.4 | 37.5 | 21.9 | 21.9 | | | | |

The top block's static bench is to change D at the largest setup time before the CLK edge on even codes and at the largest hold time after it on odd codes, from this table. The hold found depends on what the flip-flops did before: an earlier form of the bench, which put each hold edge after a preset edge (CI at commit d87b698), found every corner's largest hold 0.04 ns to 0.11 ns more negative (-0.211, -0.300, -0.153 and -0.219 ns), so the figures above, with each hold edge right after a setup edge, are the ones to use.

Every bench steps at most 100 ps, which keeps CI within its time. Against the same benches at most 50 ps apart (CI at commit 55a53f0, with the earlier form of the setup and hold bench), the CLK-to-gate delays come 30 ps to 43 ps later, the skews move by 22 ps at most, and setup and hold by one resolution at most (setup at typ 23 ps higher, hold at fast 22 ps higher, the other corners unchanged). A design run of the code bench at slow with 10 ps steps put the gate crossings of the first 60 ns 57 ps earlier than 100 ps steps and 9.5 ps earlier than 50 ps steps.

benches/logic/leak.sp holds PD high, sets every D pin and CLK to 0 V and then to DVDD, and reads the AVDD and DVDD currents at an operating point with the gates open. The share of the 1000 nA power-down budget is 200 nA for the hv logic and 100 nA for the eight DVDD inverters.

## 6. Checks of the figures

The figures are compared with second measurements as in the table below. The two checks of benches/logic/checks.py (benches/logic_checks.py at those commits) ran at slow, outside CI, at commit fa23e47 and again at ecf3f3a with the same results, into build/reports/dac6_logic_checks.json (7 steps of two runs and 9 sweep points).

| Figure | Second measurement | Result |
|---|---|---|
| decoder function (tests/test_logic_block.py) | the table's gates evaluated as logic for all 64 codes | every code gives its ten cells |
| CLK-to-gate delay at slow (benches/logic/checks.py) | the sum of the characterised delays along the path of the longest delay: receiver rising, dac6_buf rising into four loads, flip-flop clock-to-Q and driver into four loads, each with the edge that the path takes | DN3 falling on the step from 0 to 63: 0.725 + 0.302 + 0.947 (Q rising) + 1.689 = 3.662 ns against 4.137 ns, ratio 0.885, accepted within 0.85 to 1.15; the swapped driver edge gives 0.68 and a factor of 2 0.44 or 1.77, but the swapped flip-flop edge (Q falling, 0.854 ns) gives 0.86 and passes. The sum is short because the clock buffer drives ten CLK pins and the driver an 8-unit switch gate, heavier than four loads of their own kind |
| setup at slow (benches/logic/checks.py) | a sweep of the D edge of the search with the largest setup, nine offsets one resolution apart, the other searches at their least passing offsets | setup_d3_fall: the sweep fails at 0.900 ns and passes from 0.9375 ns on, which is the bisection's figure, accepted within one resolution (37.5 ps); the other edge of D3 is 0.525 ns |
| leakage at hot | a hand calculation from the cells' currents of doc/dac6_logic_cells.md, section 6: 10 drivers with PD high (24.9 nA), 10 flip-flops (19.5 nA), 8 receivers (34.2 nA AVDD, 87.8 nA to 89.2 nA DVDD), and 11 buffers, 9 inverters, 4 NAND and 4 NOR gates at the mean of their two input states (16.7 nA) | AVDD 95.3 nA against 108.2 nA (inputs low) and 102.9 nA (inputs high), 12% under; DVDD within 0.3 nA |
| pattern check, delays and skew (tests/test_logic_codes_post.py) | made-up waveforms with known delays, one wrong gate, a gate at 0.899 and 0.901 of AVDD, and a gate left high in power-down | delays within 5 ps, every planted error counted once |
| bisection (tests/test_logic_timing.py) | a made-up block whose searches pass above known thresholds | every threshold bracketed within one resolution, the worst taken in both orders |

The leakage sum takes the gates at the mean of their two input states, not at the states they hold in the block, and the 12% between the two figures has not been traced further.

## 7. Misses

The CLK-to-gate delay misses its budget of 1.5 ns at slow by 2.6 ns (stretch row logic_clk_to_gate, listed as kutsize:miss:clk_to_gate). With it, the full-scale step of dac6 fails the specification's 5 ns settling at slow. The longest path is CLK to DN3 falling as C3 turns on: the receiver (0.73 ns), the clock buffer, the flip-flop (0.95 ns) and the driver's falling output, which waits for the other output to rise so that the two switches are never off together, into the gate of an 8-unit switch. Together with the 1.45 ns that the output pole needs, 4.1 ns leaves no room in the 5 ns settling row of the specification, so the top block is to measure the settling before the cells are changed. Faster cells (a driver whose falling output does not wait for the full rise of the other, a stronger clock-to-Q) or a new split of the settling time are needed.

The skew among the twenty gates exceeds 0.3 ns on both edges at slow and on the falling edge at typ and hot (stretch rows logic_skew_rise and logic_skew_fall, listed as kutsize:miss:gate_skew). One driver cell drives gates of 1 to 8 units, so the binary cells switch earlier than the unary ones, and DN comes one stage sooner than DP.

The block has not run at the crossings of the specification. The function bench loads each gate pair with its switch cell and 10 fF of line, not with the lines that the top block will draw.
