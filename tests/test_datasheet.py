import sys
from pathlib import Path

import pytest

import datasheet
import record


def finished_run(folder, names=record.CONFIGURATIONS):
    for name in names:
        run = folder / name / "spec" / "pa" / "tt"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvce_peak_v = 1.5\n")
        (folder / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvce_peak,tt,1.5,V,schematic\n")


def test_record_without_values_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    run = tmp_path / "run"
    finished_run(run)
    (run / "crossed" / "spec" / "values.csv").unlink()
    monkeypatch.setattr(record, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["record.py", str(run)])
    with pytest.raises(SystemExit) as failure:
        record.main()
    assert "crossed/spec/values.csv is missing" in str(failure.value)
    assert "nothing was written" in str(failure.value)
    assert not (tmp_path / "results").exists()


def test_datasheet_without_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make record"):
        datasheet.read_record(tmp_path / "results" / "signoff", "godohertyarray")


def test_figure_parser_rejects_malformed_line():
    good = "Doing analysis at TEMP = 27.0 and TNOM = 27.0\npout_dbm = 12.3\nitail  =  1.2e-03 from=  1e-09 to=  2e-09\n"
    assert record.parse_figures(good, "run.log") == [("pout_dbm", "12.3"), ("itail", "1.2e-03")]
    with pytest.raises(record.RecordError, match="run.log:2"):
        record.parse_figures("pout_dbm = 12.3\ngain_db = 12.3 dB\n", "run.log")
    with pytest.raises(record.RecordError):
        record.parse_figures("eff_pct = \n", "post.log")


def test_row_missing_at_a_corner_shows_not_recorded():
    row = datasheet.Row("pout_sat", "pa", "Saturated output power", "dBm", "at least 11", ["tt", "ss_hot"], 0, False,
                        "pout_full_dbm")
    signoff = datasheet.Record("godohertyarray", Path("."), {"run": "build/signoff/godohertyarray"},
                               {("pout_sat", "tt"): (13.5, "dBm")}, {("pa", "tt"): {"pout_full_dbm": 13.5}}, {})
    corners = [{"name": "tt", "vdd": 1.0, "temp": 27}, {"name": "ss_hot", "vdd": 0.95, "temp": 85}]
    text = datasheet.main_tables([row], corners, signoff, None, {})
    lines = [line for line in text.splitlines() if line.startswith("| pout_sat |")]
    assert lines == ["| pout_sat | at least 11 | dBm | 13.50 | not run | extracted layout |",
                     "| pout_sat | at least 11 | dBm | not recorded | not run | extracted layout |"]


def test_missing_model_and_evm_files_show_not_recorded(tmp_path):
    signoff = datasheet.Record("godohertyarray", tmp_path, {}, {}, {}, {})
    corners = [{"name": "tt"}, {"name": "ss_hot"}]
    assert "not recorded" in datasheet.model_section(signoff, corners, tmp_path)
    assert "not recorded" in datasheet.evm_section(signoff, tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_constellation_is_thinned():
    rows = [record.EVM_COLUMNS] + [[str(index)] * 4 for index in range(4999)]
    thinned = record.thin(rows, record.CONSTELLATION_POINTS)
    assert thinned[0] == record.EVM_COLUMNS
    assert len(thinned) - 1 <= record.CONSTELLATION_POINTS
    assert thinned[1][0] == "0"
