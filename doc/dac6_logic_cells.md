# dac6 logic cells

## 1. Design

The digital front end of dac6 runs on AVDD, 3.0 V to 3.6 V, so its cells are built from sg13_hv_nmos and sg13_hv_pmos devices. The kit's standard cells are 1.2 V thin-oxide cells and are not used. Only the input receivers touch DVDD, through one small thin-oxide inverter each. The set holds seven cells, which dac6_logic is built from.

Every cell is drawn by kutsize/layout/logic.py from the kit's device PCells (nmosHV, pmosHV, and nmos and pmos for the receiver's DVDD inverter), and the same device table types out its schematic in cells/. `make layout` draws the cells into build/gds together with the rest of dac6, and `make schematics` renews the committed schematics.

The cells share one row height of 21.40 um. The VSS rail (Metal1, 0.60 um) runs along the bottom edge over a ptap1 strip, and the AVDD rail (Metal1, 1.40 um) along the top edge over an ntap1 strip that ties the NWell of the PMOS row. The NMOS devices stand in a row above the VSS rail and the PMOS devices in a row below the AVDD rail. Between the two rows lies a channel of 13 horizontal Metal3 tracks at a 0.70 um pitch, one track for each net that is not a rail. Each NMOS terminal rises to its track on a Metal2 stub, and each PMOS terminal drops to its track on a Metal4 stub, so that stubs from the two rows never meet. A source on a rail runs straight to its rail on Metal1. Metal5 and above are left free for the routing of dac6_logic.

ThickGateOx, the NWell of the PMOS row and the ntap1's buried layer reach both sides of every cell, so that they merge with the neighbours' in a row. The cells abut side by side and, flipped, on a shared AVDD rail. dac6_logic_row places every cell once in a row and once in a second row, reversed and flipped onto the first row's AVDD rail. It is a cell of signoff/dac6.toml, so the kit's DRC deck sees each cell beside two others and against its own flipped copy.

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
| dac6_rx | A Y DVDD AVDD VSS | input receiver from DVDD to AVDD, Y = A | 19.36 um x 21.40 um |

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

The flip-flop passes D into the master while CLK is low and closes the master on the rising edge, when the slave gate opens. Q is the inverse of the slave's input node and QB the inverse of the slave's output node, so both outputs pass through one inverter of the same size after the slave.

The driver turns one flip-flop output into the gate pair of a switch pair. Two NAND gates, X = NAND(not A, DN) and Y = NAND(A, DP), are fed back from the driver's own outputs. An output can only fall after the other one has risen through its whole path, so DP and DN are never low together and the two switches are never off together, which would pull the cascode's drain down and disturb the collector. Each output is a NOR of the inverted NAND output and PD (NMOS 2 um each, series PMOS 6 um each in 2 fingers), so PD high holds both outputs low.
