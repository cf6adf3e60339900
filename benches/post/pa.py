"""Figures of the pa bench from pa.dat: zero, three back-off codes, full, back to zero, and full and zero again."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIODS = 6
BACKOFF_DB = 11.5
ZERO, FULL = 0, 4
BACKOFF = (1, 2, 3)
MEASURED = (ZERO, *BACKOFF, FULL)
# states 6 and 7 step zero to full and back with the code skew in the other order
ORDERS = {"a": (0, 1, 2, 3, 4, 5), "b": (6, 7)}
WAYS = (1, 2, 3, 4)
WAY_COLUMNS = [f"{name}{way}" for way in WAYS
               for name in ("base", "primary", "icp", "icn", "trough", "vce", "mid")]


def way_figures(columns, way, start, stop):
    """One way at full code: its current, how much of it reaches the fundamental, its tuning and its headroom."""
    time = columns["time"]
    current = (measure.average(time, columns[f"icp{way}"], start, stop)
               + measure.average(time, columns[f"icn{way}"], start, stop))
    differential = [(p - n) / 2 for p, n in zip(columns[f"icp{way}"], columns[f"icn{way}"])]
    current_amplitude, current_phase = measure.fundamental(time, differential, start, stop)
    _, voltage_phase = measure.fundamental(time, columns[f"primary{way}"], start, stop)
    return {
        f"way{way}_current_ma": 1e3 * current,
        f"way{way}_fundamental_pct": measure.fundamental_fraction_pct(current_amplitude, current),
        f"way{way}_tuning_deg": measure.load_phase_deg(voltage_phase, current_phase),
        f"way{way}_base_swing_mv": 1e3 * measure.fundamental(time, columns[f"base{way}"], start, stop)[0],
        f"way{way}_primary_swing_v": measure.fundamental(time, columns[f"primary{way}"], start, stop)[0],
        f"way{way}_trough_bias_v": measure.extreme(time, columns[f"trough{way}"], start, stop, max),
        f"way{way}_vce_steady_v": measure.extreme(time, columns[f"vce{way}"], start, stop, max),
        f"way{way}_tail_vds_min_v": measure.extreme(time, columns[f"mid{way}"], start, stop, min),
    }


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
    }
    for number, index in enumerate(BACKOFF, start=1):
        result[f"pout_backoff{number}_dbm"] = pout[index]
        result[f"eff_backoff{number}_pct"] = efficiency[index]
    backoff = measure.interpolate_at([(pout[index] - pout[FULL], efficiency[index]) for index in BACKOFF], -BACKOFF_DB)
    if backoff is not None:
        result["eff_backoff_pct"] = backoff
    for order, indices in ORDERS.items():
        missing = [index for index in indices if index not in spans]
        if missing:
            raise measure.MeasureError(f"states {missing} are not in the record")
        peaks = {index: measure.extreme(time, columns["vce_any"], *spans[index], max) for index in indices}
        for index, peak in peaks.items():
            result[f"vce_state{index}_v"] = peak
        result[f"vce_peak_order_{order}_v"] = max(peaks.values())
    full_window = measure.window(spans[FULL][1], PERIODS)
    for way in WAYS:
        result.update(way_figures(columns, way, *full_window))
    return result


def main():
    measure.report("pa.dat", ["state", "rf", "pcc", "pdd", "vbase", "vce_any", *WAY_COLUMNS], figures, "pa")


if __name__ == "__main__":
    main()
