# ----------------------------------------------------------------------------
# test_dff_search.py    flip-flop setup and hold: search, sweep, readers
# ----------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches.logic import char as logic_char
from kutsize import bench, spice
from kutsize.kit import CORNERS

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "logic" / "cells" / "dff.sp"
TEXT  = DECK.read_text()
RUNS  = ROOT / "build" / "tests" / "dff_search"
LOG   = (ROOT / "tests" / "cases" / "dff_typ_run.txt").read_text()
NAMES = next(deck for deck in logic_char.DECKS if deck.name == "dff").names()
CELLS = ("dac6_dff", "dac6_buf", "dac6_driver")

PUSHOUT = 1.1

# The sweep moves both setup events over one fixed grid of source offsets,
# 40 points 5 ps apart, and reads clock-to-Q at the pins. At typ it placed
# the setup of the rising D edge 0.22 ps and of the falling edge 0.31 ps
# below the search's figures (setup_rise_ns = -0.0163, setup_fall_ns =
# 0.0704), within the search's final bracket of 0.49 ps and the grid's
# interpolation. A factor of 2 moves a figure by 16 ps or 70 ps, and a
# swapped edge by 87 ps.
SWEEP_START   = -70e-12
SWEEP_SPACING = 5e-12
SWEEP_POINTS  = 40
SWEEP_CHUNKS  = 4               # decks of the sweep, run side by side
SWEEP_BOUND   = 0.001           # ns

# Plain trig and targ measures of a PWL stimulus agree with the deck's
# clock-to-Q to 0.001 ps at typ. The swapped Q edge differs by 67 ps.
CLOCK_BOUND = 0.001             # ns
MEASURED = re.compile(r"^(q_rise_s|q_fall_s|qb_rise_s|qb_fall_s)\s*=\s*(\S+)", re.M)


def once(text, old, new):
    assert text.count(old) == 1, f"the deck holds '{old.strip()}' {text.count(old)} times"
    return text.replace(old, new)


def before(title):
    """The deck up to a ruled title, without the rule."""
    head = TEXT[:TEXT.index(f"* {title}\n")]
    return head[:head.rstrip("\n").rindex("\n") + 1]


def setting(text, name, value):
    found = re.findall(rf"^let {re.escape(name)}\s*=.*$", text, re.M)
    assert len(found) == 1, f"the deck sets {name} {len(found)} times"
    return text.replace(found[0], f"let {name} = {value}")


def window(text, entry, low, high):
    return setting(setting(text, f"low[{entry}]", low), f"high[{entry}]", high)


# ============================================================================
# Variants of the deck
# ============================================================================

def sweep_deck(first, count):
    loop = f"""alterparam pattern_at = 1
alterparam events_at = 0
let point = {first}
while point lt {first + count}
  let value = {SWEEP_START} + point * {SWEEP_SPACING}
  alterparam setup_rise = $&value
  alterparam setup_fall = $&value
  reset
  tran 10p 24n
  meas tran clk_1 when v(clk)=$&half rise=2 >> measures.log
  meas tran clk_3 when v(clk)=$&half rise=4 >> measures.log
  meas tran d_1 when v(d)=$&half rise=1 >> measures.log
  meas tran d_3 when v(d)=$&half fall=1 >> measures.log
  meas tran q_1 when v(q)=$&half rise=1 td=$&clk_1 >> measures.log
  meas tran q_3 when v(q)=$&half fall=1 td=$&clk_3 >> measures.log
  let check_1 = clk_1 + 0.4 * cycle
  let check_3 = clk_3 + 0.4 * cycle
  meas tran q_at_1 find v(q) at=$&check_1 >> measures.log
  meas tran q_at_3 find v(q) at=$&check_3 >> measures.log
  meas tran qb_at_1 find v(qb) at=$&check_1 >> measures.log
  meas tran qb_at_3 find v(qb) at=$&check_3 >> measures.log
  let rise_offset = (clk_1 - d_1) * 1e9
  let rise_delay  = (q_1 - clk_1) * 1e9
  let fall_offset = (clk_3 - d_3) * 1e9
  let fall_delay  = (q_3 - clk_3) * 1e9
  set rise = "$&rise_offset $&rise_delay $&q_at_1 $&qb_at_1"
  set fall = "$&fall_offset $&fall_delay $&q_at_3 $&qb_at_3"
  echo "sweep $&point $rise $fall"
  set run = $curplot
  setplot const
  destroy $run
  let point = point + 1
end
.endc

.end
"""
    return before("Bisection, the four searches in each run") + loop


def clock_deck():
    """The pattern's first four bits by a PWL source, clock-to-Q by .meas lines."""
    circuit = TEXT[TEXT.index("Xclock"):TEXT.index(".control")]
    return f"""dac6_dff clock-to-Q by plain measures
Vavdd  avdd  0  {{vdd}}
Vclk   clk_in  0  PULSE(0 {{vdd}} 2.5n 0.1n 0.1n 2.4n 5n)
Vdata  d_in    0  PWL(0 0 5n 0 5.1n {{vdd}} 15n {{vdd}} 15.1n 0)
{circuit}
.meas tran q_rise_s  trig v(clk) val={{vdd/2}} rise=2 targ v(q)  val={{vdd/2}} rise=1
.meas tran qb_fall_s trig v(clk) val={{vdd/2}} rise=2 targ v(qb) val={{vdd/2}} fall=1
.meas tran q_fall_s  trig v(clk) val={{vdd/2}} rise=4 targ v(q)  val={{vdd/2}} fall=1 td=10n
.meas tran qb_rise_s trig v(clk) val={{vdd/2}} rise=4 targ v(qb) val={{vdd/2}} rise=1 td=10n
.control
tran 10p 20n
.endc
.end
"""


def narrow_deck(resolution):
    """One bisection step. The setup windows lie wholly on one side of the
    criterion and 1.5 ps wide, so that they end narrower than any resolution
    here; the hold windows straddle it and end 1 ns wide. The pattern's
    expected bits have the fifth one flipped."""
    text = setting(TEXT, "steps", 1)
    text = setting(text, "resolution", resolution)
    text = window(text, 0, "1e-9", "1.0015e-9")
    text = window(text, 1, "-0.5e-9", "-0.4985e-9")
    return once(text, "compose pattern values 0 1 1 0 0 1", "compose pattern values 0 1 1 0 1 1")


# ============================================================================
# Runs
# ============================================================================

def simulate(kit, cells, text, name):
    folder = RUNS / name
    spice.run(bench.deck(kit, CORNERS["typ"], text), folder, kit, files={"cells.spice": cells})
    return (folder / "ngspice.out").read_text()


@pytest.fixture(scope="module")
def logs(kit, extracted):
    """Every run of this file at typ, side by side on the session's cores."""
    cells = "".join(extracted[cell] + "\n" for cell in CELLS)
    chunk = SWEEP_POINTS // SWEEP_CHUNKS
    decks = {"search": TEXT, "clock": clock_deck(),
             "just_wider": narrow_deck("0.999e-9"), "just_narrower": narrow_deck("1.001e-9"),
             **{f"sweep{index}": sweep_deck(index * chunk, chunk) for index in range(SWEEP_CHUNKS)}}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(simulate, kit, cells, text, name) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures(log):
    return logic_char.read_log(log, NAMES)


# ============================================================================
# Search at typ
# ============================================================================

def test_the_search_converges_at_typ(logs):
    found, problems = figures(logs["search"])
    assert problems == []
    assert found["dff_function_errors"] == 0
    for search in ("setup", "hold", "setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        assert found[f"{search}_converged"] == 1
        assert found[f"{search}_steps"] == 12
    assert found["setup_ns"] == max(found["setup_rise_ns"], found["setup_fall_ns"])
    assert found["hold_ns"] == max(found["hold_rise_ns"], found["hold_fall_ns"])


def sweep_points(logs):
    rows = [line.split()[1:] for log in logs for line in log.splitlines() if line.startswith("sweep ")]
    assert sorted(int(row[0]) for row in rows) == list(range(SWEEP_POINTS)), \
        f"the sweep printed {len(rows)} of {SWEEP_POINTS} points"
    return [[float(value) for value in row[1:]] for row in rows]


def crossing(points, settled, supply, high):
    """The least pin offset (ns) whose clock-to-Q is within 10% of settled,
    interpolated between the grid points either side of the criterion."""
    limit = PUSHOUT * settled
    ordered = sorted(points)
    passes = [delay <= limit and ((q > 0.9 * supply and qb < 0.1 * supply) if high else
                                  (q < 0.1 * supply and qb > 0.9 * supply))
              for _, delay, q, qb in ordered]
    first = passes.index(True)
    assert 0 < first and all(passes[first:]) and not any(passes[:first]), passes
    (low_offset, low_delay, *_), (high_offset, high_delay, *_) = ordered[first - 1], ordered[first]
    return low_offset + (limit - low_delay) * (high_offset - low_offset) / (high_delay - low_delay)


def test_the_sweep_finds_the_search_setup(logs):
    search, problems = figures(logs["search"])
    assert problems == []
    reference, _ = figures(logs["sweep0"])
    points = sweep_points([logs[f"sweep{index}"] for index in range(SWEEP_CHUNKS)])
    supply = CORNERS["typ"].avdd
    rise = crossing([row[0:4] for row in points], reference["clk_q_rise_ns"], supply, high=True)
    fall = crossing([row[4:8] for row in points], reference["clk_q_fall_ns"], supply, high=False)
    print(f"\nsetup at typ: rising D {rise:.5f} ns by the sweep, {search['setup_rise_ns']:.5f} ns by the "
          f"search; falling D {fall:.5f} ns and {search['setup_fall_ns']:.5f} ns")
    assert abs(rise - search["setup_rise_ns"]) <= SWEEP_BOUND
    assert abs(fall - search["setup_fall_ns"]) <= SWEEP_BOUND
    assert abs(max(rise, fall) - search["setup_ns"]) <= SWEEP_BOUND


def test_clock_to_q_against_plain_measures(logs):
    search, _ = figures(logs["search"])
    plain = {name: float(value) for name, value in MEASURED.findall(logs["clock"])}
    for name, measure in (("clk_q_rise_ns", "q_rise_s"), ("clk_q_fall_ns", "q_fall_s"),
                          ("qb_rise_ns", "qb_rise_s"), ("qb_fall_ns", "qb_fall_s")):
        assert abs(search[name] - plain[measure] * 1e9) <= CLOCK_BOUND, name


# ============================================================================
# Searches that must not converge
# ============================================================================

def test_a_window_on_one_side_does_not_converge(logs):
    for name in ("just_wider", "just_narrower"):
        found, problems = figures(logs[name])
        assert found["setup_rise_converged"] == 0 and found["setup_fall_converged"] == 0
        assert found["setup_converged"] == 0
        assert any("search setup did not converge" in problem for problem in problems)


def test_a_bracket_just_wider_than_the_resolution_does_not_converge(logs):
    found, problems = figures(logs["just_wider"])
    assert found["hold_rise_steps"] == 1
    assert found["hold_rise_converged"] == 0 and found["hold_fall_converged"] == 0
    assert found["hold_converged"] == 0
    assert any("search hold did not converge" in problem for problem in problems)


def test_a_bracket_just_narrower_than_the_resolution_converges(logs):
    found, _ = figures(logs["just_narrower"])
    assert found["hold_rise_converged"] == 1 and found["hold_fall_converged"] == 1
    assert found["hold_converged"] == 1


def test_a_wrong_bit_of_the_pattern_is_one_function_error(logs):
    found, _ = figures(logs["just_wider"])
    assert found["dff_function_errors"] == 1


# ============================================================================
# Worse of the two D edges
# ============================================================================

def worse(kit, found_ns, converged, name):
    block = TEXT[TEXT.index("* worse of the two D edges\n"):]
    block = block[:block.index("\n\n")]
    values = "\n".join(["let found_ns = 0 * vector(4)", "let converged = 0 * vector(4)"]
                       + [f"let found_ns[{index}] = {value}" for index, value in enumerate(found_ns)]
                       + [f"let converged[{index}] = {value}" for index, value in enumerate(converged)])
    text = (f"worse of two edges\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n{values}\n{block}\n"
            "print setup_ns hold_ns setup_converged hold_converged\n.endc\n.end\n")
    return spice.run(text, RUNS / f"worse_{name}", kit)


@pytest.mark.parametrize("found_ns, expected", [
    ((-0.016, 0.070, 0.153, -0.004), (0.070, 0.153)),
    ((0.070, -0.016, -0.004, 0.153), (0.070, 0.153)),
], ids=["falling_worse", "rising_worse"])
def test_the_worse_edge_is_taken_in_either_order(kit, found_ns, expected):
    found = worse(kit, found_ns, (1, 1, 1, 1), "_".join(f"{value:g}" for value in found_ns))
    assert (found["setup_ns"], found["hold_ns"]) == pytest.approx(expected)
    assert (found["setup_converged"], found["hold_converged"]) == (1, 1)


@pytest.mark.parametrize("converged", [(0, 1, 1, 0), (1, 0, 0, 1)], ids=["first_open", "second_open"])
def test_one_open_edge_leaves_its_search_open_in_either_order(kit, converged):
    found = worse(kit, (0.1, 0.2, 0.3, 0.4), converged, "".join(str(flag) for flag in converged))
    assert (found["setup_converged"], found["hold_converged"]) == (0, 0)


# ============================================================================
# Reading the log
# ============================================================================

def test_the_committed_log_reads_whole():
    found, problems = figures(LOG)
    assert problems == []
    assert found["setup_ns"] == pytest.approx(0.07043)
    assert found["hold_ns"] == pytest.approx(0.15303)


SETUP = "setup_ns = 0.07043\n"


@pytest.mark.parametrize("text, words", [
    (LOG.replace(SETUP, ""),                              "setup_ns printed 0 times"),
    (LOG.replace(SETUP, "setup_ns = 0.070.43\n"),         "'0.070.43' is not a finite number"),
    (LOG.replace(SETUP, "setup_ns = \n"),                 "is not a finite number"),
    (LOG.replace("hold_converged = 1", "hold_converged = 0"), "search hold did not converge"),
    (LOG[:LOG.index("setup_rise_ns")],                    "setup_ns printed 0 times"),
    ("",                                                  "clk_q_rise_ns printed 0 times"),
], ids=["missing", "garbled", "empty_value", "unconverged", "cut", "empty"])
def test_a_bad_log_fails(text, words):
    _, problems = figures(text)
    assert any(words in problem for problem in problems), problems
