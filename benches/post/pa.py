"""Figures of the pa bench from pa.dat: zero, three back-off codes, full, then back to zero."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIODS = 12
BACKOFF_DB = 11.5
ZERO, FULL = 0, 4
BACKOFF = (1, 2, 3)
MEASURED = (ZERO, *BACKOFF, FULL)


def figures(columns):
    time = columns["time"]
    spans = {index: (start, end) for index, start, end in measure.states(time, columns["state"])}
    missing = [index for index in MEASURED if index not in spans]
    if missing:
        raise measure.MeasureError(f"states {missing} are not in the record")

    pout, efficiency, supply, vbase = {}, {}, {}, {}
    for index in MEASURED:
        start, stop = measure.window(spans[index][1], PERIODS)
        amplitude, _ = measure.fundamental(time, columns["rf"], start, stop)
        collector = measure.average(time, columns["pcc"], start, stop)
        pout[index] = measure.power_dbm(amplitude)
        efficiency[index] = measure.collector_efficiency_pct(amplitude, collector)
        supply[index] = collector + measure.average(time, columns["pdd"], start, stop)
        vbase[index] = measure.average(time, columns["vbase"], start, stop)

    result = {
        "pout_full_dbm": pout[FULL],
        "eff_full_pct": efficiency[FULL],
        "lo_feedthrough_dbc": pout[ZERO] - pout[FULL],
        "power_full_mw": 1e3 * supply[FULL],
        "min_step_db": measure.min_step([pout[index] for index in MEASURED]),
        "vbase_zero_v": vbase[ZERO],
        "vbase_shift_mv": 1e3 * (vbase[FULL] - vbase[ZERO]),
        "base_swing_full_mv": 1e3 * measure.fundamental(time, columns["base1"], *measure.window(spans[FULL][1], PERIODS))[0],
    }
    for number, index in enumerate(BACKOFF, start=1):
        result[f"pout_backoff{number}_dbm"] = pout[index]
        result[f"eff_backoff{number}_pct"] = efficiency[index]
    backoff = measure.interpolate_at([(pout[index] - pout[FULL], efficiency[index]) for index in BACKOFF], -BACKOFF_DB)
    if backoff is not None:
        result["eff_backoff_pct"] = backoff
    return result


def main():
    measure.report("pa.dat", ["state", "rf", "pcc", "pdd", "vbase", "base1"], figures, "pa")


if __name__ == "__main__":
    main()
