# ----------------------------------------------------------------------------
# wakeup.py             predicted wake-up time of the bias loop
# ----------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass

from kutsize.cell import relation

FULL_SCALE = 63          # units switched at code 63
BAND_LSB   = 0.5
POLE_RATIO = 4           # VB pole over the loop's crossover


@dataclass(frozen=True)
class Bias:
    """The bias block's values, assumed until the block is drawn."""
    cref_f: float = 0.7e-12             # largest capacitance on CREF
    decap_f: float = 2e-12              # cmim on VB
    sink_a: float = 20e-6               # VB sink
    slope: float = 1.3                  # follower slope factor
    pulse_s: float = 40e-9              # pre-charge pulse
    replica_v: float = 0.020            # pre-charge error of the replica
    precharge_a: float = 200e-6         # drive of the pre-charge transistor
    output_s: float = 250 * 1.2e-12     # 250 ohm on 1 pF and 0.2 pF of drains

    def record(self):
        return asdict(self)


def predict(bias, current, emitter_v, emitter_current, temp_c, array_cap, array_charge,
            vbase, cref_v, base_current):
    """Pre-charge, loop settling and output settling after PD falls, at one corner."""
    thermal = relation.thermal_voltage(temp_c)
    resistance = emitter_v / emitter_current
    transconductance = 1 / (resistance + thermal / current)
    tau = bias.cref_f / transconductance

    # 0.5 LSB of full scale moves every unit by 0.5 / 63, which is this VB error
    band = BAND_LSB / FULL_SCALE * current / transconductance
    settle = tau * math.log(bias.replica_v / band) if bias.replica_v > band else 0.0
    output = bias.output_s * math.log(FULL_SCALE / BAND_LSB)

    charge = array_charge + bias.decap_f * vbase + bias.cref_f * cref_v
    precharge = charge / bias.precharge_a

    follower = (bias.sink_a + base_current) / (bias.slope * thermal)
    pole_ratio = (follower / (array_cap + bias.decap_f)) / (transconductance / bias.cref_f)
    sink_needed = (bias.sink_a + base_current) * POLE_RATIO / pole_ratio - base_current
    return {"sink_needed_a": max(sink_needed, bias.sink_a),"r_ohm": resistance, "gm_s": transconductance, "tau_s": tau, "band_v": band,
            "settle_s": settle, "output_s": output, "precharge_s": precharge,
            "precharge_fits": precharge <= bias.pulse_s, "pole_ratio": pole_ratio,
            "wake_s": bias.pulse_s + settle + output}
