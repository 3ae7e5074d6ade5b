# ----------------------------------------------------------------------------
# test_kit.py           kit layer names and corners
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from kutsize.kit import CORNERS, Kit, KitError

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_kit_stops_with_a_clear_error():
    with pytest.raises(KitError, match="unknown process kit 'nokit'"):
        Kit("nokit")


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit("ihp-sg13g2")


def test_unknown_corner_stops():
    with pytest.raises(KitError, match="unknown corner"):
        Kit("ihp-sg13g2").corner("nocorner")


def test_corners_follow_the_specification():
    limits = tomllib.loads((ROOT / "signoff" / "dac6.limits.toml").read_text())
    for entry in limits["corner"]:
        corner = CORNERS[entry["name"]]
        assert corner.mos == entry["process"]
        assert corner.passive == entry.get("hbt", "typ") == entry.get("res", "typ")
        assert (corner.avdd, corner.dvdd, corner.temp) == (entry["vdd"], entry["params"]["dvdd"],
                                                           entry["temp"])
    assert len(limits["corner"]) == len(CORNERS)


def test_model_lines_name_existing_sections():
    kit = Kit("ihp-sg13g2")
    for line in kit.model_lines(kit.corner("fast")):
        _, path, section = line.split()
        assert section in open(path).read()


def fake_kit(root):
    for folder in ("models", "osdi"):
        (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / folder).mkdir(parents=True)
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "a.lib").write_text("* card\n")
    return root


def test_kit_version_follows_the_model_files(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    kit = Kit("ihp-sg13g2")
    before = kit.version()
    assert before == Kit("ihp-sg13g2").version()
    (kit.models / "a.lib").write_text("* card, changed\n")
    changed = kit.version()
    (kit.osdi / "b.osdi").write_bytes(b"\0")
    assert len({before, changed, kit.version()}) == 3
