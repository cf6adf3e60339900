"""Figures of the testmode bench from testmode.dat: detector readings and collector current steps of each way."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIODS = 10
# current steps are read over the last 6 periods, once way 1's lagged enables have settled
CURRENT_PERIODS = 6
DRIFT_PERIODS = 5
DETECTOR_SETTLE_S = 1e-9
WAYS = (1, 2, 3, 4)
FULL_STEP = 4
COLUMNS = ["state", "vdd", "icc", *(f"{name}{way}" for name in ("det", "sel", "unary") for way in WAYS), "term"]


def zero_step(way):
    return 4 * (way - 1) + 1


def raised_step(way):
    return 4 * (way - 1) + 2


def check_row(columns, step, way, start, stop):
    """Fails unless only way's select line is high over the window, way's first unary enable matches the step
    and the termination is on."""
    unary_high = step != zero_step(way)
    for time, supply, *levels in zip(columns["time"], columns["vdd"], *(columns[f"sel{other}"] for other in WAYS),
                                     columns[f"unary{way}"], columns["term"]):
        if start <= time <= stop:
            selects, unary = [level > supply / 2 for level in levels[:4]], levels[4] > supply / 2
            if selects != [other == way for other in WAYS] or unary != unary_high:
                raise measure.MeasureError(
                    f"step {step} at {time * 1e9:.3f} ns: select lines {selects}, unary enable {unary}; "
                    f"expected way {way} and unary {unary_high}, so the state marker is out of step with the sequencer")
            if levels[5] < supply / 2:
                raise measure.MeasureError(f"step {step} at {time * 1e9:.3f} ns: the termination is off")


def figures(columns):
    time = columns["time"]
    spans = {index: (start, end) for index, start, end in measure.states(time, columns["state"])}
    detector_steps = [FULL_STEP, *(zero_step(way) for way in WAYS)]
    current_steps = [step for way in WAYS for step in (zero_step(way), raised_step(way))]
    missing = sorted({*detector_steps, *current_steps} - set(spans))
    if missing:
        raise measure.MeasureError(f"steps {missing} are not in the record")

    windows = {}
    for step in sorted({*detector_steps, *current_steps}):
        start, stop = measure.window(spans[step][1], PERIODS)
        if start - DRIFT_PERIODS / measure.F0 < spans[step][0]:
            raise measure.MeasureError(f"step {step} is shorter than {PERIODS + DRIFT_PERIODS} lo periods")
        if step in detector_steps and start - spans[step][0] < DETECTOR_SETTLE_S:
            raise measure.MeasureError(f"step {step} leaves the detectors less than 1 ns to settle before their window")
        check_row(columns, step, (step - 1) // 4 + 1, start, stop)
        windows[step] = start, stop

    # the reading falls as the primary swing rises, so zero row less full row is positive
    result, drift = {}, 0.0
    for way in WAYS:
        detector = columns[f"det{way}"]
        levels = {}
        for step in (zero_step(way), FULL_STEP):
            start, stop = windows[step]
            levels[step] = measure.average(time, detector, start, stop)
            shift = DRIFT_PERIODS / measure.F0
            drift = max(drift, abs(levels[step] - measure.average(time, detector, start - shift, stop - shift)))
        result[f"det_delta_way{way}_mv"] = 1e3 * (levels[zero_step(way)] - levels[FULL_STEP])
    result["det_delta_min_mv"] = min(result[f"det_delta_way{way}_mv"] for way in WAYS)

    # change of a reading over the last five periods, which shows a detector still settling
    result["det_drift_max_mv"] = 1e3 * drift

    for way in WAYS:
        before = measure.average(time, columns["icc"], *measure.window(spans[zero_step(way)][1], CURRENT_PERIODS))
        after = measure.average(time, columns["icc"], *measure.window(spans[raised_step(way)][1], CURRENT_PERIODS))
        result[f"vcc_step_way{way}_ma"] = 1e3 * (after - before)
    result["vcc_step_min_ma"] = min(result[f"vcc_step_way{way}_ma"] for way in WAYS)
    return result


def main():
    measure.report("testmode.dat", COLUMNS, figures, "testmode")


if __name__ == "__main__":
    main()
