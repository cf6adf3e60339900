from pathlib import Path

import pytest

import typ_table

CASES = Path(__file__).resolve().parent / "cases"


def test_table_rows():
    lines = typ_table.table_lines(typ_table.read_figures(CASES / "typ_post.log"))
    assert lines[0].startswith("| Row | m |")
    assert lines[2] == "| 0 | 0.0000 | 0 | 0 | 0 | 0 | -20.00 | 0.0 |"
    assert lines[18] == "| 16 | 1.0000 | 63 | 63 | 63 | 63 | 12.00 | 24.0 |"
    assert lines[-1] == "Smallest rise between rows: 2.00 dB"


def test_missing_row_fails(tmp_path):
    text = (CASES / "typ_post.log").read_text().replace("pout_dbm_07 = -6\n", "")
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(typ_table.TableError, match="pout_dbm_07"):
        typ_table.table_lines(typ_table.read_figures(path))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text((CASES / "typ_post.log").read_text().replace("eff_pct_03 = 4.5", "eff_pct_03 = 4.5x"))
    with pytest.raises(typ_table.TableError, match="unparsed"):
        typ_table.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(typ_table.TableError, match="did not finish"):
        typ_table.read_figures(tmp_path / "post.log")
