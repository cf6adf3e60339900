"""Output power and collector efficiency per amplitude of the sweep bench, and the smallest rise between rows."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import code_table  # noqa: E402
import measure  # noqa: E402

# the last 6 periods of a 32-period row, from 0.88 ns after its code edge, once the drivers have
# passed it to the cells
PERIODS = 6
ROWS = 17


def figures(columns):
    time = columns["time"]
    spans = {index: (start, end) for index, start, end in measure.states(time, columns["state"])}
    missing = [index for index in range(ROWS) if index not in spans]
    if missing:
        raise measure.MeasureError(f"rows {missing} are not in the record")
    result, levels = {}, []
    for index in range(ROWS):
        start, stop = measure.window(spans[index][1], PERIODS)
        amplitude, _ = measure.fundamental(time, columns["rf"], start, stop)
        collector = measure.average(time, columns["pcc"], start, stop)
        pout = measure.power_dbm(amplitude)
        levels.append(pout)
        result[f"pout_dbm_{index:02d}"] = pout
        result[f"eff_pct_{index:02d}"] = measure.collector_efficiency_pct(amplitude, collector)
        for way, value in enumerate(code_table.code(index / 16), start=1):
            result[f"code{way}_{index:02d}"] = value
    result["min_step_db"] = measure.min_step(levels)
    return result


def main():
    measure.report("sweep.dat", ["state", "rf", "pcc"], figures, "sweep")


if __name__ == "__main__":
    main()
