import math

import pytest

import bench_codes
import measure
import steps
from records import stepped, write

F0 = measure.F0


def record(peaks):
    """A steps.dat-like record whose vce_any peaks at the given value in each state."""
    return stepped(peaks, "vce_any", lambda time: -0.2 * (1 + math.cos(2 * math.pi * F0 * time)), 0.5)


def schedule(count):
    return [(index / (count - 1), 1.0) for index in range(count)]


@pytest.mark.parametrize("peaks", [(1.2, 1.7, 1.3, 1.62), (1.62, 1.3, 1.7, 1.2)])
def test_worst_state_and_count_in_either_order(peaks):
    result = steps.figures(record(peaks), schedule(len(peaks)))
    assert result["vce_peak_v"] == pytest.approx(1.7, abs=1e-3)
    assert result["worst_state"] == peaks.index(1.7)
    assert result["states_over_limit"] == 2
    for index, peak in enumerate(peaks):
        assert result[f"vce_state{index:02d}_v"] == pytest.approx(peak, abs=1e-3)


def test_codes_follow_the_table():
    result = steps.figures(record((1.2, 1.3, 1.25)), [(0.0, 1.0), (1.0, 1.0), (0.5, 1.0)])
    assert [result[f"code{way}_state01"] for way in range(1, 5)] == [63, 63, 63, 63]
    assert result["code1_state02"] == 32 and result["code3_state02"] == 0


def test_missing_state_fails():
    with pytest.raises(measure.MeasureError):
        steps.figures(record((1.2, 1.3)), schedule(3))


def test_missing_column_fails(tmp_path, monkeypatch):
    columns = record((1.2, 1.3))
    del columns["vce_any"]
    write(tmp_path / "steps.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["steps.py", "steps_up"])
    with pytest.raises(SystemExit) as stop:
        steps.main()
    assert "vce_any" in str(stop.value)


def test_schedules_cover_every_row_and_carry():
    up = [m for m, _ in bench_codes.SCHEDULES["steps_up"]]
    down = [m for m, _ in bench_codes.SCHEDULES["steps_down"]]
    assert up == [index / 16 for index in range(17)] and down == up[::-1]
    carry = [round(63 * m) for m, _ in bench_codes.SCHEDULES["steps_carry"]]
    for value in range(8, 64, 8):
        assert [value - 1, value, value - 1] in [carry[index:index + 3] for index in range(len(carry))]
