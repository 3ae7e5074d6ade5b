# ----------------------------------------------------------------------------
# test_logic_hand.py    logic delay and leakage against hand figures
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from benches.logic import char as logic_char
from kutsize import spice
from kutsize.bench import header as corner_header
from kutsize.kit import CORNERS

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "logic_hand"
FREQUENCY = 1e8             # Hz, where the node's admittance is read

# The hand delay leaves out the finite edge at A, which brings the NMOS to
# full drive only after A's 50% point, and the PMOS current that fights the
# discharge while A rises; both lengthen the real edge. At typ the measured
# fall is 1.27 times the hand figure (172.3 ps against 135.3 ps). A swapped
# edge gives 1.64 (the rise against the fall's figure) or 0.97 (the fall
# against the rise's), and a factor of 2 gives 2.55 or 0.64.
DELAY_RATIO = (1.10, 1.45)

# The hand leakage is the off device of each state alone; it agrees with the
# cell's supply current at hot to 1e-4.
LEAK_TOLERANCE = 0.05


def deck_named(name):
    return next(deck for deck in logic_char.DECKS if deck.name == name)


def device(netlist, model):
    """Instance parameters of the first device of a model in an extracted cell.

    They are taken whole, pre_layout=0 with them, because the flag moves the
    sg13_hv_pmos off current by a tenth at hot.
    """
    found = re.search(rf"^X\S+(?: \S+){{4}} {model} (.*)$", netlist, re.M)
    assert found, f"no {model} in the extracted cell"
    return found.group(1)


def header(kit, corner):
    # the header that the script puts ahead of a deck, without its cells
    return [line for line in corner_header(kit, corner) if line != ".include cells.spice"]


def bench(kit, name, corner, cells):
    figures, problems, _ = logic_char.run(kit, CORNERS[corner], deck_named(name), cells, runs=RUNS)
    assert problems == []
    return figures


# ============================================================================
# Hand figures
# ============================================================================

def hand_delay(capacitance, coupling, current_full, current_half, supply):
    """Y discharged from the supply to half of it: C dV / I.

    C is the node's capacitance at A's final level, the mean of its values with
    Y at either rail, plus twice the A-to-Y capacitance, because A rises by the
    whole supply while Y falls by half. I is the mean drain current at full
    gate drive with VDS at the supply and at half of it, the ends of the swing.
    """
    charge = (capacitance + 2 * coupling) * supply / 2
    return charge / ((current_full + current_half) / 2)


def within(ratio, bounds):
    low, high = bounds
    return low <= ratio <= high


def test_hand_figures_by_hand():
    # (40 + 2 x 3) fF x 1.65 V over 500 uA is 151.8 ps
    assert hand_delay(40e-15, 3e-15, 520e-6, 480e-6, 3.3) == pytest.approx(151.8e-12, rel=1e-6)


def test_bounds_just_past_each_end():
    assert within(1.10, DELAY_RATIO) and not within(1.099, DELAY_RATIO)
    assert within(1.45, DELAY_RATIO) and not within(1.451, DELAY_RATIO)


# ============================================================================
# Delay: dac6_inv, Y falling into four inverters, at typ
# ============================================================================

def delay_deck(kit, corner, netlist):
    supply = corner.avdd
    nmos, pmos = device(netlist, "sg13_hv_nmos"), device(netlist, "sg13_hv_pmos")
    loads = [f"Xl{index} y l{index} avdd 0 dac6_inv" for index in range(1, 5)]
    lines = ["dac6_inv hand figures", *header(kit, corner), ".include cells.spice",

             # drive currents, gate at the full swing
             f"Vgate g 0 {supply}",
             f"Vnfull nfull 0 {supply}", f"Vnhalf nhalf 0 {supply / 2}",
             f"Xnfull nfull g 0 0 sg13_hv_nmos {nmos}", f"Xnhalf nhalf g 0 0 sg13_hv_nmos {nmos}",
             f"Vsource s 0 {supply}",
             "Vpfull pfull 0 0", f"Vphalf phalf 0 {supply / 2}",
             f"Xpfull pfull 0 s s sg13_hv_pmos {pmos}", f"Xphalf phalf 0 s s sg13_hv_pmos {pmos}",

             # Y of the inverter under four loads, held by a source
             f"Vavdd avdd 0 {supply}", f"Va a 0 DC {supply} AC 0", "Vy y 0 DC 0 AC 1",
             "Xdut a y avdd 0 dac6_inv", *loads,
             ".control",
             "op",
             "let n_full = -i(vnfull)", "let n_half = -i(vnhalf)",
             "let p_full = i(vpfull)", "let p_half = i(vphalf)",
             "print n_full n_half p_full p_half"]

    # the node at either rail with A high (the fall) and with A low (the rise)
    for state, level in (("high", supply), ("low", 0)):
        lines.append(f"alter va dc = {level}")
        for rail, value in (("0", 0), ("1", supply)):
            lines += [f"alter vy dc = {value}", "alter vy ac = 1", "alter va ac = 0",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c_{state}_{rail} = imag(-i(vy)) / (2 * pi * {FREQUENCY:g})",
                      f"print c_{state}_{rail}",
                      "alter vy ac = 0", "alter va ac = 1",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let k_{state}_{rail} = imag(i(vy)) / (2 * pi * {FREQUENCY:g})",
                      f"print k_{state}_{rail}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def delay(kit, extracted):
    netlist = extracted["dac6_inv"]
    measured = bench(kit, "inv", "typ", netlist)
    corner = CORNERS["typ"]
    found = spice.run(delay_deck(kit, corner, netlist), RUNS / "delay_hand", kit,
                      files={"cells.spice": netlist})
    supply = corner.avdd
    def mean(name):
        return (found[f"{name}_0"] + found[f"{name}_1"]) / 2

    fall = hand_delay(mean("c_high"), mean("k_high"), found["n_full"], found["n_half"], supply)
    rise = hand_delay(mean("c_low"), mean("k_low"), found["p_full"], found["p_half"], supply)
    print(f"\nY fall into four loads at typ {measured['a_y_fall_4load_ns'] * 1e3:.1f} ps, "
          f"hand {fall * 1e12:.1f} ps (node {found['c_high_0'] * 1e15:.1f} and "
          f"{found['c_high_1'] * 1e15:.1f} fF, A to Y {found['k_high_0'] * 1e15:.2f} fF, "
          f"NMOS {found['n_full'] * 1e6:.0f} and {found['n_half'] * 1e6:.0f} uA); "
          f"rise {measured['a_y_rise_4load_ns'] * 1e3:.1f} ps, hand {rise * 1e12:.1f} ps")
    return measured["a_y_fall_4load_ns"] * 1e-9, measured["a_y_rise_4load_ns"] * 1e-9, fall, rise


def test_fall_matches_c_dv_over_i(delay):
    measured, _, hand, _ = delay
    assert within(measured / hand, DELAY_RATIO)


def test_rise_matches_c_dv_over_i(delay):
    # the PMOS's own edge, 1.25 times its hand figure (222.5 ps against 178.1 ps)
    _, measured, _, hand = delay
    assert within(measured / hand, DELAY_RATIO)


def test_a_factor_of_two_fails(delay):
    measured, _, hand, _ = delay
    assert not within(2 * measured / hand, DELAY_RATIO)
    assert not within(measured / 2 / hand, DELAY_RATIO)


def test_the_rise_taken_for_the_fall_fails(delay):
    measured_fall, measured_rise, hand_fall, hand_rise = delay
    assert not within(measured_rise / hand_fall, DELAY_RATIO)
    assert not within(measured_fall / hand_rise, DELAY_RATIO)


# ============================================================================
# Leakage: dac6_inv and dac6_dff at hot
# ============================================================================

def leak_deck(kit, corner, netlist):
    supply = corner.avdd
    nmos, pmos = device(netlist, "sg13_hv_nmos"), device(netlist, "sg13_hv_pmos")
    lines = ["dac6_inv off devices", *header(kit, corner),
             f"Vnd nd 0 {supply}", f"Xnoff nd 0 0 0 sg13_hv_nmos {nmos}",
             f"Vps ps 0 {supply}", f"Vpg pg 0 {supply}", f"Xpoff 0 pg ps ps sg13_hv_pmos {pmos}",
             ".control", "op",
             "let n_off = -i(vnd)", "let p_off = -i(vps)", "print n_off p_off",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The flip-flop's inner nets in each state that leak.sp reads, CLK low after
# capturing D low and CLK high after capturing D high. An operating point
# started at these values lands in the same state without a clock edge.
STATES = {"low":  {"d": 0, "clk": 0, "ck": 0, "ckb": 1, "ma": 0, "mb": 1, "mf": 0, "sa": 1, "sb": 0, "sf": 1},
          "high": {"d": 1, "clk": 1, "ck": 1, "ckb": 0, "ma": 1, "mb": 0, "mf": 1, "sa": 0, "sb": 1, "sf": 0}}


def dff_deck(kit, corner):
    supply = corner.avdd
    lines = ["dac6_dff held at an operating point", *header(kit, corner), ".include cells.spice"]
    for state, levels in STATES.items():
        lines += [f"Vs{state} s{state} 0 {supply}",
                  f"Vd{state} d{state} 0 {levels['d'] * supply}",
                  f"Vc{state} c{state} 0 {levels['clk'] * supply}",
                  f"X{state} d{state} c{state} q{state} qb{state} s{state} 0 dac6_dff",
                  ".nodeset " + " ".join(f"v(x{state}.{net})={levels[net] * supply}"
                                         for net in ("ck", "ckb", "ma", "mb", "mf", "sa", "sb", "sf"))]
    return "\n".join(lines + [".control", "op",
                              "let low_na = -i(vslow) * 1e9", "let high_na = -i(vshigh) * 1e9",
                              "let low_q = v(qlow)", "let high_q = v(qhigh)",
                              "print low_na high_na low_q high_q", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def leakage(kit, extracted):
    cells = "".join(extracted[cell] + "\n" for cell in logic_char.CELLS)
    measured = bench(kit, "leak", "hot", cells)
    found = spice.run(leak_deck(kit, CORNERS["hot"], extracted["dac6_inv"]), RUNS / "leak_hand", kit)
    found.update(spice.run(dff_deck(kit, CORNERS["hot"]), RUNS / "leak_dff", kit,
                           files={"cells.spice": extracted["dac6_dff"]}))
    print(f"\ndac6_inv at hot: A low {measured['inv_low_na']:.4f} nA, NMOS off {found['n_off'] * 1e9:.4f} nA; "
          f"A high {measured['inv_high_na']:.4f} nA, PMOS off {found['p_off'] * 1e9:.4f} nA; "
          f"dac6_dff low {measured['dff_low_na']:.4f} nA, high {measured['dff_high_na']:.4f} nA, at an "
          f"operating point {found['low_na']:.4f} and {found['high_na']:.4f} nA")
    return measured, found


def close(measured, hand):
    return abs(measured / hand - 1) <= LEAK_TOLERANCE


def test_leakage_is_the_off_device(leakage):
    measured, found = leakage
    assert close(measured["inv_low_na"], found["n_off"] * 1e9)
    assert close(measured["inv_high_na"], found["p_off"] * 1e9)


def test_leakage_of_the_other_state_or_twice_fails(leakage):
    measured, found = leakage
    assert not close(measured["inv_low_na"], found["p_off"] * 1e9)
    assert not close(measured["inv_high_na"], found["n_off"] * 1e9)
    assert not close(2 * measured["inv_low_na"], found["n_off"] * 1e9)


def test_flip_flop_leakage_after_an_edge_matches_its_operating_point(leakage):
    measured, found = leakage
    supply = CORNERS["hot"].avdd
    assert found["low_q"] < 0.1 * supply and found["high_q"] > 0.9 * supply
    for state in ("low", "high"):
        assert close(measured[f"dff_{state}_na"], found[f"{state}_na"])
        assert not close(2 * measured[f"dff_{state}_na"], found[f"{state}_na"])


# ============================================================================
# Input capacitance: dac6_inv at typ
# ============================================================================

# The pin's charge for a 10 mV step, held at either rail, gave 7.578 fF at typ
# against 7.579 fF by the AC run of cap.sp; the bound keeps a factor of 2 out.
CAP_TOLERANCE = 0.05


def step_deck(kit, corner):
    supply = corner.avdd
    lines = ["dac6_inv input charge for a small step", *header(kit, corner), ".include cells.spice"]
    for index, level in enumerate((0.0, supply)):
        lines += [f"Va{index} a{index} 0 PWL(0 {level} 5n {level} 6n {level + 0.01})",
                  f"X{index} a{index} y{index} avdd 0 dac6_inv"]
    lines += [f"Vavdd avdd 0 {supply}", ".control", "tran 5p 40n",
              "let q0 = -integ(i(va0))", "let q1 = -integ(i(va1))",
              "let last = length(time) - 1",
              "let step_cap_ff = (q0[last] + q1[last]) / 2 / 0.01 * 1e15",
              "print step_cap_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def capacitance(kit, extracted):
    cells = "".join(extracted[cell] + "\n" for cell in logic_char.CELLS)
    measured = bench(kit, "cap", "typ", cells)
    found = spice.run(step_deck(kit, CORNERS["typ"]), RUNS / "cap_step", kit,
                      files={"cells.spice": extracted["dac6_inv"]})
    print(f"\ndac6_inv A at typ: {measured['cin_inv_a_ff']:.3f} fF by AC, {found['step_cap_ff']:.3f} fF by a step")
    return measured["cin_inv_a_ff"], found["step_cap_ff"]


def test_input_capacitance_matches_the_step_charge(capacitance):
    by_ac, by_step = capacitance
    assert abs(by_ac / by_step - 1) <= CAP_TOLERANCE


def test_input_capacitance_twice_or_halved_fails(capacitance):
    by_ac, by_step = capacitance
    for wrong in (2 * by_ac, by_ac / 2):
        assert abs(wrong / by_step - 1) > CAP_TOLERANCE
