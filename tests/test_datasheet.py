import pytest

import datasheet


def test_missing_record_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record("results/corners.csv")


def test_corner_table_marks_failed_and_missing_runs():
    rows = [
        {"run": "tt", "error": "", "pout_full_dbm": "12.45", "vce_peak_v": "1.7"},
        {"run": "ss_hot", "error": "ngspice failed", "pout_full_dbm": ""},
    ]
    text = datasheet.corner_table(rows, "a test record")
    power = next(line for line in text.splitlines() if line.startswith("| Saturated output power"))
    assert "12.45" in power and "failed run" in power
    efficiency = next(line for line in text.splitlines() if line.startswith("| Collector efficiency, 11.5 dB"))
    assert "no value" in efficiency


def test_sweep_needs_every_row():
    row = {f"pout_dbm_{index:02d}": "1" for index in range(17)}
    row.update({f"eff_pct_{index:02d}": "2" for index in range(16)})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sweep_curve(row)
