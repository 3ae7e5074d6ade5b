# ----------------------------------------------------------------------------
# crossings.py          bias bench at the kit's crossing corners
# ----------------------------------------------------------------------------

import re
import sys

from kutsize.bench import BUILD, ROOT
from kutsize.crossing import Crossings, main
from kutsize.kit import CROSSINGS

# column, source figure, scale, format
COLUMNS = (
    ("full_scale_ma",        "full_scale_ma",        1.0,   "{:.4f}"),
    ("vce_static_v",         "vce_static_v",         1.0,   "{:.3f}"),
    ("vce_replica_static_v", "vce_replica_static_v", 1.0,   "{:.3f}"),
    ("vce_wake_v",           "vce_wake_v",           1.0,   "{:.3f}"),
    ("vce_replica_wake_v",   "vce_replica_wake_v",   1.0,   "{:.3f}"),
    ("wake_ns",              "wake_ns",              1.0,   "{:.1f}"),
    ("phase_margin_deg",     "phase_margin_deg",     1.0,   "{:.1f}"),
    ("pole_ratio",           "pole_ratio",           1.0,   "{:.2f}"),
    ("crossover_mhz",        "crossover_hz",         1e-6,  "{:.3f}"),
    ("c_cref_ff",            "c_cref_f",             1e15,  "{:.1f}"),
    ("cascode_margin_v",     "cascode_margin_v",     1.0,   "{:.3f}"),
    ("follower_gm_ms",       "follower_gm_ms",       1.0,   "{:.3f}"),
    ("vcas_v",               "vcas_v",               1.0,   "{:.3f}"),
    ("vb_v",                 "vb_v",                 1.0,   "{:.3f}"),
    ("cref_v",               "cref_v",               1.0,   "{:.3f}"),
    ("ipd_na",               "ipd_na",               1.0,   "{:.1f}"),
)

BENCH = Crossings(
    name    = "bias",
    cell    = "dac6_bias",
    deck    = ROOT / "benches" / "bias" / "bench.sp",
    post    = "benches.bias.post",
    raw     = "wake.raw",
    cells   = ("dac6_bias", "dac6_core"),
    printed = ("pd_fall_s", "full_scale_ma", "vb_v", "cref_v", "vcas_v", "iref_pin_v",
               "iavdd_ua", "vcas_hold_na", "crossover_hz", "phase_at", "phase_margin_deg",
               "vb_pole_hz", "pole_ratio", "c_cref_f", "loop_dc", "follower_gain", "ipd_na"),
    error   = re.compile(r"^\s*(error|fatal)\b|could not find|unknown (model|subckt)", re.I),
    columns = COLUMNS,
    corners = CROSSINGS,
    runs    = BUILD / "crossings",
    report  = BUILD / "reports" / "bias_crossings.json",
)


if __name__ == "__main__":
    sys.exit(main(BENCH))
