"""Peak Vce of every state of a make steps record, with the codes it stepped from and to."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import bench_codes  # noqa: E402
import code_table  # noqa: E402
import measure  # noqa: E402

VCE_MAX_V = 1.6


def figures(columns, schedule):
    time = columns["time"]
    spans = {index: (start, end) for index, start, end in measure.states(time, columns["state"])}
    missing = [index for index in range(len(schedule)) if index not in spans]
    if missing:
        raise measure.MeasureError(f"states {missing} are not in the record")
    result, peaks = {}, []
    for index, (m, _) in enumerate(schedule):
        peak = measure.extreme(time, columns["vce_any"], *spans[index], max)
        peaks.append(peak)
        result[f"vce_state{index:02d}_v"] = peak
        result[f"m_state{index:02d}"] = m
        for way, value in enumerate(code_table.code(m), start=1):
            result[f"code{way}_state{index:02d}"] = value
    worst = max(range(len(peaks)), key=peaks.__getitem__)
    result["vce_peak_v"] = peaks[worst]
    result["worst_state"] = worst
    result["states_over_limit"] = sum(peak > VCE_MAX_V for peak in peaks)
    return result


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in bench_codes.SCHEDULES:
        sys.exit("steps post: give one of " + ", ".join(name for name in bench_codes.SCHEDULES if name.startswith("steps")))
    bench = sys.argv[1]
    schedule = bench_codes.SCHEDULES[bench]
    measure.report("steps.dat", ["state", "vce_any"], lambda columns: figures(columns, schedule), bench)


if __name__ == "__main__":
    main()
