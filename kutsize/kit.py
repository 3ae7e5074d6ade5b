# ----------------------------------------------------------------------------
# kit.py                process kit paths, models and corners
# ----------------------------------------------------------------------------

import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    pass


# ============================================================================
# Corners
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    passive: str
    avdd: float
    dvdd: float
    temp: float


CORNERS = {
    "typ":  Corner("typ",  "tt", "typ", 3.3, 1.2,   27),
    "slow": Corner("slow", "ss", "wcs", 3.0, 1.08, 125),
    "fast": Corner("fast", "ff", "bcs", 3.6, 1.32, -40),
    "hot":  Corner("hot",  "ff", "bcs", 3.6, 1.32, 125),
}

# crossings that the pin ranges allow, run outside the specification's rows:
# slow at the cold end, fast and hot at the low supply, and passives against
# transistors at both temperature ends, each with the transistors' own supply
CROSSINGS = {
    "slow_cold":     Corner("slow_cold",     "ss", "wcs", 3.0, 1.08, -40),
    "fast_hot_low":  Corner("fast_hot_low",  "ff", "bcs", 3.0, 1.08, 125),
    "ss_bcs_cold":   Corner("ss_bcs_cold",   "ss", "bcs", 3.0, 1.08, -40),
    "ss_bcs_hot":    Corner("ss_bcs_hot",    "ss", "bcs", 3.0, 1.08, 125),
    "ff_wcs_cold":   Corner("ff_wcs_cold",   "ff", "wcs", 3.6, 1.32, -40),
    "ff_wcs_hot":    Corner("ff_wcs_hot",    "ff", "wcs", 3.6, 1.32, 125),
}


# ============================================================================
# Kit
# ============================================================================

def check_name(name):
    if name not in KITS:
        raise KitError(f"unknown process kit '{name}': kutsize knows only " + ", ".join(KITS))


class Kit:
    def __init__(self, name):
        check_name(name)
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"process kit '{name}' is not installed under {root}")
        self.tech = self.root / "libs.tech"
        self.models = self.tech / "ngspice" / "models"
        self.osdi = self.tech / "ngspice" / "osdi"
        self.klayout = self.tech / "klayout"

    def spiceinit(self):
        lines = ["set ngbehavior=hsa", "set num_threads=1"]
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            lines.append(f"osdi '{self.osdi / model}'")
        return "\n".join(lines) + "\n"

    def model_lines(self, corner):
        libs = [("cornerMOShv.lib", f"mos_{corner.mos}"),
                ("cornerMOSlv.lib", f"mos_{corner.mos}"),
                ("cornerHBT.lib",   f"hbt_{corner.passive}"),
                ("cornerRES.lib",   f"res_{corner.passive}"),
                ("cornerCAP.lib",   f"cap_{corner.passive}")]
        return [f".lib {self.models / name} {section}"
                for name, section in libs]

    def version(self):
        """Digest of every model file and compiled model that ngspice loads."""
        digest = hashlib.sha256()
        for folder in (self.models, self.osdi):
            for path in sorted(folder.iterdir()):
                if path.is_file():
                    digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
        return "sha256:" + digest.hexdigest()[:16]

    @property
    def magic_extract(self):
        """Magic's extraction table of the kit: capacitance and resistance of every layer."""
        return self.tech / "magic" / f"{self.name}-extract.tech"

    def section(self, library, name):
        return f".lib {self.models / library} {name}"

    def corner(self, name):
        table = {**CORNERS, **CROSSINGS}
        if name not in table:
            raise KitError(f"unknown corner '{name}'")
        return table[name]
