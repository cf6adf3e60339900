"""Figures of the lo_zero bench from lo_zero.dat: LO leakage at zero code and the base tanks' phases."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIODS = 6
WAYS = (1, 2, 3, 4)
DESIGNED_DEG = {2: 90.0, 3: 180.0, 4: 270.0}


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def figures(columns):
    time = columns["time"]
    start, stop = measure.window(time[-1], PERIODS)
    leakage, _ = measure.fundamental(time, columns["rf"], start, stop)
    swing, phase, primary = {}, {}, {}
    for way in WAYS:
        swing[way], phase[way] = measure.fundamental(time, columns[f"base{way}"], start, stop)
        primary[way], _ = measure.fundamental(time, columns[f"primary{way}"], start, stop)
        if swing[way] <= 0 or primary[way] <= 0:
            raise measure.MeasureError(f"way {way} has no lo at its base or primary")

    result = {"lo_leakage_dbm": measure.power_dbm(leakage)}
    # each way's own feedthrough, primary against base, apart from how the combiner sums the ways
    for way in WAYS:
        result[f"way{way}_base_swing_mv"] = 1e3 * swing[way]
        result[f"way{way}_primary_mv"] = 1e3 * primary[way]
        result[f"way{way}_feedthrough_db"] = 20 * math.log10(primary[way] / swing[way])
    result["feedthrough_worst_db"] = max(result[f"way{way}_feedthrough_db"] for way in WAYS)
    errors = []
    for way, designed in DESIGNED_DEG.items():
        relative = math.degrees(phase[way] - phase[1]) % 360.0
        error = wrapped(relative - designed)
        result[f"way{way}_phase_deg"] = relative
        result[f"way{way}_phase_error_deg"] = error
        errors.append(abs(error))
    result["lo_phase_error_deg"] = max(errors)
    return result


def main():
    measure.report("lo_zero.dat", ["rf", *(f"{name}{way}" for name in ("base", "primary") for way in WAYS)],
                   figures, "lo_zero")


if __name__ == "__main__":
    main()
