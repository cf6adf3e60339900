import math

import pytest

import measure
from records import write
import testmode

F0 = measure.F0
SUPPLY = 1.2
FULL_LEVELS = (0.80, 0.82, 0.84, 0.86)
ZERO_CURRENTS = (0.002, 0.030, 0.045, 0.060)


def record(deltas, steps=14, step_ns=1.6, step_ps=2.0, marker_offset=0):
    """A testmode.dat-like record: detector k reads FULL_LEVELS[k] plus deltas[k] at its way's zero row,
    way k's code-8 row adds (k + 1) mA, the select lines and unary enables follow the sequence and the
    termination is on from step 1."""
    names = ["time", *testmode.COLUMNS]
    columns = {name: [] for name in names}
    time, sample = 0.0, 0
    while time < step_ns * 1e-9 * (steps + 1):
        step = int(time / (step_ns * 1e-9))
        way = (step - 1) // 4 + 1 if step else 0
        ripple = 0.01 * math.sin(2 * math.pi * F0 * time)
        for index in range(4):
            level = FULL_LEVELS[index] + 0.5
            if step == testmode.FULL_STEP:
                level = FULL_LEVELS[index]
            elif step == testmode.zero_step(index + 1):
                level = FULL_LEVELS[index] + 1e-3 * deltas[index]
            columns[f"det{index + 1}"].append(level + ripple)
            columns[f"sel{index + 1}"].append(SUPPLY if way == index + 1 else 0.0)
            unary = way == index + 1 and step != testmode.zero_step(way)
            columns[f"unary{index + 1}"].append(SUPPLY if unary else 0.0)
        current = 0.1
        if way and step in (testmode.zero_step(way), testmode.raised_step(way)):
            current = ZERO_CURRENTS[way - 1] + (1e-3 * way if step == testmode.raised_step(way) else 0.0)
        columns["time"].append(time)
        columns["state"].append(float(step + marker_offset))
        columns["vdd"].append(SUPPLY)
        columns["term"].append(SUPPLY if step else 0.0)
        columns["icc"].append(current + 0.02 * math.cos(2 * math.pi * F0 * time))
        sample += 1
        time += step_ps * 1e-12 * (1.3 if sample % 2 else 0.7)
    return columns


@pytest.mark.parametrize("deltas", [(12.0, 25.0, 38.0, 51.0), (51.0, 38.0, 25.0, 12.0)])
def test_known_levels_give_deltas(deltas):
    result = testmode.figures(record(deltas))
    for way, delta in enumerate(deltas, start=1):
        assert result[f"det_delta_way{way}_mv"] == pytest.approx(delta, abs=0.05)
        assert result[f"vcc_step_way{way}_ma"] == pytest.approx(way, abs=0.01)
    assert result["det_delta_min_mv"] == pytest.approx(12.0, abs=0.05)
    assert result["det_drift_max_mv"] == pytest.approx(0.0, abs=0.05)
    assert result["vcc_step_min_ma"] == pytest.approx(1.0, abs=0.01)


def test_settling_reading_shows_drift():
    columns = record((10.0, 20.0, 30.0, 40.0))
    period = 1 / F0
    for row, time in enumerate(columns["time"]):
        if round(columns["state"][row]) == testmode.zero_step(2):
            columns["det2"][row] += 1e-3 * time / period
    assert testmode.figures(columns)["det_drift_max_mv"] == pytest.approx(testmode.DRIFT_PERIODS, abs=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as failure:
        testmode.main()
    assert "missing" in str(failure.value.code)


def test_garbled_line_fails(tmp_path, monkeypatch):
    write(tmp_path / "testmode.dat", record((10.0, 20.0, 30.0, 40.0)))
    lines = (tmp_path / "testmode.dat").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    (tmp_path / "testmode.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as failure:
        testmode.main()
    assert "unparsed" in str(failure.value.code)


def test_written_record_passes(tmp_path, monkeypatch, capsys):
    write(tmp_path / "testmode.dat", record((10.0, 20.0, 30.0, 40.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    testmode.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["det_delta_min_mv"]) == pytest.approx(10.0, abs=0.05)
    assert float(printed["vcc_step_way4_ma"]) == pytest.approx(4.0, abs=0.01)


def test_missing_step_fails():
    with pytest.raises(measure.MeasureError, match="not in the record"):
        testmode.figures(record((10.0, 20.0, 30.0, 40.0), steps=13))


def test_marker_out_of_step_fails():
    with pytest.raises(measure.MeasureError, match="out of step"):
        testmode.figures(record((10.0, 20.0, 30.0, 40.0), steps=15, marker_offset=1))


def test_short_detector_step_fails():
    with pytest.raises(measure.MeasureError, match="less than 1 ns to settle"):
        testmode.figures(record((10.0, 20.0, 30.0, 40.0), step_ns=1.3))


def test_termination_off_fails():
    columns = record((10.0, 20.0, 30.0, 40.0))
    for row, time in enumerate(columns["time"]):
        if round(columns["state"][row]) == testmode.zero_step(3) and time > 1.6e-9 * testmode.zero_step(3) + 1.3e-9:
            columns["term"][row] = 0.0
    with pytest.raises(measure.MeasureError, match="termination is off"):
        testmode.figures(columns)
