# ----------------------------------------------------------------------------
# report.py             dac6_logic report from the sign-off's values
# ----------------------------------------------------------------------------

"""Writes build/reports/dac6_logic.json from the values of the last signoff run:
every row of dac6_logic at every corner, and the setup and hold times at which
the top block's static bench changes D."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from kutsize.bench import ROOT

CONFIG  = ROOT / "signoff" / "dac6.toml"
VALUES  = ROOT / "build" / "signoff" / "dac6" / "spec" / "values.csv"
REPORT  = ROOT / "build" / "reports" / "dac6_logic.json"
CELL    = "dac6_logic"
LIMITS  = {"setup_ns": "logic_setup", "hold_ns": "logic_hold"}


class ReportError(Exception):
    pass


def rows_of(config):
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    found = {row["name"]: row for row in rows if row.get("cell") == CELL}
    if not found:
        raise ReportError(f"{config} holds no row of {CELL}")
    corners = [corner["name"] for corner in tomllib.loads(
        (ROOT / "signoff" / "dac6.limits.toml").read_text()).get("corner", [])]
    return found, corners


def read_values(path, rows, corners):
    """Each row's value at each corner; a row that holds at, e.g. inputs=0, keeps each case."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff run signoff/dac6.toml")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                name, where, text = record["row"], record["where"], record["value"]
            except KeyError as error:
                raise ReportError(f"{path} has no column {error}") from None
            if name not in rows:
                continue
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise ReportError(f"{path}: row {name} at {where} holds '{text}', not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: row {name} at {where} is not finite")
            found.setdefault(name, {})[where] = value
    for name in rows:
        for corner in corners:
            if not any(where.split()[0] == corner for where in found.get(name, {})):
                raise ReportError(f"{path} holds no value of row {name} at {corner}")
    return found


def report(values, rows, corners):
    limits = {corner: {key: values[row][corner] for key, row in LIMITS.items()} for corner in corners}
    return {"cell": CELL, "source": str(VALUES.relative_to(ROOT)),
            "static_bench": {"about": "D changes setup_ns before the CLK edge on even codes and hold_ns "
                                      "after it on odd codes; each is the largest over the D pins and edges",
                             "corners": limits},
            "rows": {name: {"unit": rows[name].get("unit", ""), "stretch": rows[name].get("stretch", False),
                            "values": values[name]} for name in rows}}


def main():
    parser = argparse.ArgumentParser(description="dac6_logic report from the sign-off's values")
    parser.add_argument("--values", default=str(VALUES), help="signoff's values.csv (default %(default)s)")
    parser.add_argument("--out", default=str(REPORT), help="report written, JSON (default %(default)s)")
    args = parser.parse_args()
    rows, corners = rows_of(CONFIG)
    found = report(read_values(args.values, rows, corners), rows, corners)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(found, indent=2) + "\n")
    for corner, limits in found["static_bench"]["corners"].items():
        print(f"{corner:5s} setup {limits['setup_ns']:.4f} ns  hold {limits['hold_ns']:.4f} ns")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"logic report: {error}")
