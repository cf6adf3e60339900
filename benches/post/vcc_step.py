"""VCC current step of each way raised in turn to code 8, from vcc_step.dat."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIODS = 6
WAYS = (1, 2, 3, 4)


def figures(columns):
    time = columns["time"]
    spans = {index: (start, end) for index, start, end in measure.states(time, columns["state"])}
    missing = [index for index in (0, *WAYS) if index not in spans]
    if missing:
        raise measure.MeasureError(f"states {missing} are not in the record")
    levels = {index: measure.average(time, columns["icc"], *measure.window(spans[index][1], PERIODS))
              for index in (0, *WAYS)}
    result = {f"vcc_step_way{way}_ma": 1e3 * (levels[way] - levels[way - 1]) for way in WAYS}
    result["vcc_step_min_ma"] = min(result.values())
    return result


def main():
    measure.report("vcc_step.dat", ["state", "icc"], figures, "vcc_step")


if __name__ == "__main__":
    main()
