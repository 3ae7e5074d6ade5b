# ----------------------------------------------------------------------------
# test_logic_report.py  dac6_logic report from the sign-off's values
# ----------------------------------------------------------------------------

import pytest

from benches.logic import report as logic_report


def values(path, skip=None, garble=None):
    rows, corners = logic_report.rows_of(logic_report.CONFIG)
    lines = ["row,where,value,unit,netlist"]
    for name, row in rows.items():
        for index, corner in enumerate(corners):
            cases = [f"{corner} inputs={level}" for level in (0, 1)] if "at" in row else [corner]
            for case in cases:
                if (name, corner) == skip:
                    continue
                value = "x1" if (name, corner) == garble else f"{0.1 * (index + 1):.3f}"
                if name == "logic_hold":
                    value = f"-{value}" if value != "x1" else value
                lines.append(f"{name},{case},{value},ns,layout")
    path.write_text("\n".join(lines) + "\n")
    return rows, corners


def test_the_report_takes_setup_and_hold_at_each_corner(tmp_path):
    rows, corners = values(tmp_path / "values.csv")
    found = logic_report.report(logic_report.read_values(tmp_path / "values.csv", rows, corners), rows, corners)
    limits = found["static_bench"]["corners"]
    assert limits["slow"] == {"setup_ns": pytest.approx(0.2), "hold_ns": pytest.approx(-0.2)}
    assert set(limits) == set(corners)
    assert found["rows"]["logic_leak_avdd"]["values"]["hot inputs=1"] == pytest.approx(0.4)


@pytest.mark.parametrize("fault, says", [("skip", "no value of row logic_hold at fast"),
                                         ("garble", "not a number")])
def test_a_missing_or_garbled_value_fails(tmp_path, fault, says):
    rows, corners = values(tmp_path / "values.csv", **{fault: ("logic_hold", "fast")})
    with pytest.raises(logic_report.ReportError, match=says):
        logic_report.read_values(tmp_path / "values.csv", rows, corners)


def test_a_missing_file_fails(tmp_path):
    rows, corners = logic_report.rows_of(logic_report.CONFIG)
    with pytest.raises(logic_report.ReportError, match="does not exist"):
        logic_report.read_values(tmp_path / "values.csv", rows, corners)
