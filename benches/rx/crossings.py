# ----------------------------------------------------------------------------
# crossings.py          receiver bench at the MOS crossing corners
# ----------------------------------------------------------------------------

import re
import sys

from kutsize.bench import BUILD, ROOT
from kutsize.crossing import Crossings, main
from kutsize.kit import Corner

# ============================================================================
# Crossings
# ============================================================================

# Every MOS corner at both temperature ends, each with the widest supply
# split either way; passives typical. These stay out of kutsize.kit's
# CROSSINGS, which other scripts read.
SUPPLIES = {"hl": (3.6, 1.08), "lh": (3.0, 1.32)}
TEMPS    = {"cold": -40, "hot": 125}

CROSSINGS = {
    f"{mos}_{temp}_{split}": Corner(f"{mos}_{temp}_{split}", mos, "typ", avdd, dvdd, TEMPS[temp])
    for mos in ("ss", "ff", "sf", "fs") for temp in TEMPS for split, (avdd, dvdd) in SUPPLIES.items()
}

# ============================================================================
# Bench
# ============================================================================

# column, source figure, scale, format
COLUMNS = (
    ("delay_rise_ns", "delay_rise_ns", 1.0, "{:.3f}"),
    ("delay_fall_ns", "delay_fall_ns", 1.0, "{:.3f}"),
    ("duty_pct",      "duty_pct",      1.0, "{:.2f}"),
    ("missed",        "missed",        1.0, "{:.0f}"),
    ("edges",         "edges",         1.0, "{:.0f}"),
)

BENCH = Crossings(
    name    = "rx",
    cell    = "dac6_rx",
    deck    = ROOT / "benches" / "rx" / "bench.sp",
    post    = "benches.rx.post",
    raw     = "rx.raw",
    cells   = ("dac6_rx", "dac6_buf"),
    printed = ("delay_rise_s", "delay_fall_s", "high_s", "period_s", "delay_rise_ns", "delay_fall_ns", "duty_pct"),
    error   = re.compile(r"^\s*(error|fatal)\b|could not find|unknown (model|subckt)|measure.*failed", re.I),
    columns = COLUMNS,
    corners = CROSSINGS,
    runs    = BUILD / "rx_crossings",
    report  = BUILD / "reports" / "rx_crossings.json",
    workers = 2,
)


# ============================================================================
# Worst cases
# ============================================================================

def worst(results):
    """The longest delay of either edge and the duty cycles furthest below and above 50%, each with its case."""
    delay, low, high = None, None, None
    for name, result in results.items():
        row = result.get("row")
        if not row:
            continue
        for edge in ("rise", "fall"):
            value = row[f"delay_{edge}_ns"]
            if delay is None or value > delay[0]:
                delay = (value, name, edge)
        duty = row["duty_pct"]
        if low is None or duty < low[0]:
            low = (duty, name)
        if high is None or duty > high[0]:
            high = (duty, name)
    return delay, low, high


def summary(results):
    delay, low, high = worst(results)
    lines = []
    if delay:
        lines = [f"longest delay {delay[0]:.3f} ns, {delay[2]} edge, at {delay[1]}",
                 f"duty cycle from {low[0]:.2f}% at {low[1]} to {high[0]:.2f}% at {high[1]}"]
    extra = {"worst": {"delay": delay and {"ns": delay[0], "crossing": delay[1], "edge": delay[2]},
                       "duty_low": low and {"pct": low[0], "crossing": low[1]},
                       "duty_high": high and {"pct": high[0], "crossing": high[1]}}}
    return lines, extra


if __name__ == "__main__":
    sys.exit(main(BENCH, summary))
