# ----------------------------------------------------------------------------
# test_bias_loop.py     bias loop crossover and pulse against hand figures
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from kutsize import bench, spice
from kutsize.cell.relation import thermal_voltage
from kutsize.kit import CORNERS
from kutsize.layout import bias
from kutsize.runner import Job, run_all

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias" / "bench.sp"
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "tests" / "bias_loop"
CORE_CELLS = ("dac6_unit", "dac6_dummy", "dac6_array", "dac6_switch_1", "dac6_switch_2", "dac6_switch_4",
              "dac6_switch_8", "dac6_cascode_1", "dac6_core", "dac6_bias")

IREF = 20e-6
PULSE_AT = 10e-9            # PD falls
CROSSOVER_TOLERANCE = 0.35  # a factor of 2 either way fails
PULSE_TOLERANCE = 0.25


# ============================================================================
# Decks
# ============================================================================

def cells_text():
    return "".join((CELLS / f"{name}.spice").read_text() for name in CORE_CELLS)


def bench_deck(kit, corner):
    """benches/bias.sp with the header that signoff writes, as the crossings script builds it."""
    return bench.deck(kit, corner, DECK.read_text())


def segment_count():
    return sum(1 for device in bias.DEVICES if device.name.startswith("XRd"))


def delay_parts():
    segment = next(d for d in bias.DEVICES if d.name == "XRd1")
    capacitor = next(d for d in bias.DEVICES if d.name == "XCd")
    return segment, capacitor


def pulse_deck(kit, corner):
    """The bias alone as PD falls, with one delay segment and the delay capacitor beside it."""
    segment, capacitor = delay_parts()
    lines = ["dac6_bias one-shot", *kit.model_lines(corner), f".temp {corner.temp}",
             (CELLS / "dac6_unit.spice").read_text(), (CELLS / "dac6_bias.spice").read_text(),
             f"Vavdd avdd 0 {corner.avdd}",
             f"Vpd pd 0 PWL(0 {corner.avdd} {PULSE_AT:g} {corner.avdd} {PULSE_AT + 0.1e-9:g} 0)",
             f"Iref avdd iref PWL(0 0 {PULSE_AT:g} 0 {PULSE_AT + 0.1e-9:g} {IREF:g})",
             "Xbias iref cref vb vcas pd avdd 0 dac6_bias",
             "Rcref cref 0 100k",
             # the delay's parts alone, for the hand figure
             f"Vseg sa 0 1",
             f"XRseg sa 0 0 rppd w={segment.w:g}u l={segment.l:g}u",
             f"Vcap ca 0 0 AC 1",
             f"XCcap ca 0 cap_cmim w={capacitor.w:g}u l={capacitor.l:g}u",
             ".option rshunt=1e12",
             ".control",
             "op", "let r_segment = -1 / i(vseg)", "print r_segment",
             "ac lin 1 1e6 1e6", "let c_delay = imag(-i(vcap)) / (2 * pi * 1e6)", "print c_delay",
             "tran 0.05n 150n",
             f"meas tran pulse_fall when v(xbias.pb)={corner.avdd / 2:g} fall=1",
             f"meas tran pulse_rise when v(xbias.pb)={corner.avdd / 2:g} rise=1",
             "let pulse_s = pulse_rise - pulse_fall", "print pulse_s",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

@pytest.fixture(scope="module")
def runs(kit):
    corner = CORNERS["typ"]
    deck = bench_deck(kit, corner)
    # the deck asks the post script for its probes from run.sp and cells.spice
    jobs = [Job(("bench",), deck, RUNS / "bench", {"cells.spice": cells_text(), "run.sp": deck},
                expect=("crossover_hz", "c_cref_f", "follower_gain", "phase_margin_deg")),
            Job(("pulse",), pulse_deck(kit, corner), RUNS / "pulse",
                expect=("r_segment", "c_delay", "pulse_s"))]
    return run_all(jobs, kit, label="bias loop")


def unit_resistance(kit):
    """The unit's degeneration at typ: its rppd chain, read from the committed unit schematic."""
    text = (CELLS / "dac6_unit.spice").read_text()
    chain = re.findall(r"^XR\d+ \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u", text, re.M)
    deck = "\n".join(["unit chain", *kit.model_lines(CORNERS["typ"]), ".temp 27", "Va a 0 1",
                      *[f"XR{k} {'a' if k == 0 else f'n{k}'} {'0' if k == len(chain) - 1 else f'n{k + 1}'} 0 "
                        f"rppd w={w}u l={l}u" for k, (w, l) in enumerate(chain)],
                      ".control", "op", "let r_unit = -1 / i(va)", "print r_unit", ".endc", ".end"]) + "\n"
    return spice.run(deck, RUNS / "unit_chain", kit)["r_unit"]


# ============================================================================
# Hand figures
# ============================================================================

def hand_crossover(resistance, follower_gain, capacitance, current=IREF, temp_c=27):
    """Gm / C_CREF, with Gm = 1 / (R + VT / I) of the reference unit through the follower's gain."""
    transconductance = 1 / (resistance + thermal_voltage(temp_c) / current)
    return transconductance * follower_gain / (2 * math.pi * capacitance)


def hand_pulse(segments, resistance, capacitance):
    """The RC delay to half the supply, where the first inverter switches."""
    return segments * resistance * capacitance * math.log(2)


def within(measured, hand, tolerance):
    return abs(measured / hand - 1) <= tolerance


# ============================================================================
# Tests
# ============================================================================

def test_crossover_matches_gm_over_c(runs, kit):
    found = runs[("bench",)]
    hand = hand_crossover(unit_resistance(kit), found["follower_gain"], found["c_cref_f"])
    print(f"\ncrossover {found['crossover_hz'] / 1e6:.2f} MHz, hand {hand / 1e6:.2f} MHz, "
          f"C_CREF {found['c_cref_f'] * 1e15:.0f} fF, follower gain {found['follower_gain']:.3f}")
    assert within(found["crossover_hz"], hand, CROSSOVER_TOLERANCE)
    assert not within(2 * found["crossover_hz"], hand, CROSSOVER_TOLERANCE)
    assert not within(found["crossover_hz"] / 2, hand, CROSSOVER_TOLERANCE)
    assert found["phase_margin_deg"] >= 60


def test_pulse_matches_its_rc(runs):
    found = runs[("pulse",)]
    hand = hand_pulse(segment_count(), found["r_segment"], found["c_delay"])
    print(f"\npulse {found['pulse_s'] * 1e9:.1f} ns, hand {hand * 1e9:.1f} ns "
          f"({segment_count()} x {found['r_segment'] / 1e3:.2f} kohm, {found['c_delay'] * 1e15:.0f} fF)")
    assert within(found["pulse_s"], hand, PULSE_TOLERANCE)
    assert not within(2 * found["pulse_s"], hand, PULSE_TOLERANCE)
    assert not within(found["pulse_s"] / 2, hand, PULSE_TOLERANCE)


def test_hand_figures_by_hand():
    # 20 kohm and VT 25.85 mV at 20 uA give 47.0 uS; times 0.8 over 2 pi 0.3 pF is 19.9 MHz
    assert hand_crossover(20e3, 0.8, 0.3e-12) == pytest.approx(19.95e6, rel=2e-3)
    # 13 x 10 kohm into 0.6 pF to half the supply: 54.1 ns
    assert hand_pulse(13, 10e3, 0.6e-12) == pytest.approx(54.06e-9, rel=1e-3)


def test_tolerance_just_past_each_bound():
    assert within(1.349, 1.0, CROSSOVER_TOLERANCE) and not within(1.351, 1.0, CROSSOVER_TOLERANCE)
    assert within(0.651, 1.0, CROSSOVER_TOLERANCE) and not within(0.649, 1.0, CROSSOVER_TOLERANCE)
    assert within(1.249, 1.0, PULSE_TOLERANCE) and not within(1.251, 1.0, PULSE_TOLERANCE)


def test_missing_figure_fails(kit):
    deck = "missing figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    job = Job(("broken",), deck, RUNS / "broken", expect=("crossover_hz",))
    with pytest.raises(Exception, match="no value for crossover_hz"):
        run_all([job], kit, label="broken")
