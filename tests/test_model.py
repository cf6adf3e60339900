import cmath
import math
import types
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import code_table
from model import amplifier, evm_run, noise, predistortion, tables
from tests.cases import model_cases

CASES = Path(__file__).resolve().parent / "cases"
RATIOS = {1: 0.9, 2: 0.6, 3: 0.5, 4: 0.4}


# held-out errors

def straight_walk(power_errors, phase_errors, phase_offset=150.0):
    """A walk whose table rows lie on straight lines in D, so the fit is exact between them, with the
    held-out rows moved off the lines by the given errors (model less transistors)."""
    currents = {(way, cell): 0.4 * weight for way in tables.WAYS for cell, weight in zip(tables.CELLS, tables.WEIGHTS)}
    points, held = [], iter(zip(power_errors, phase_errors))
    for m in tables.WALK_M:
        level = amplifier.drive(code_table.code(m), currents, RATIOS)
        amplitude, phase = 0.05 + 0.7 * level, phase_offset + 25.0 * level
        if m in tables.HELD_OUT_M:
            power, turn = next(held)
            amplitude, phase = amplitude * 10 ** (-power / 20), phase - turn
        points.append(tables.Point(m=m, codes=code_table.code(m), held_out=m in tables.HELD_OUT_M, amplitude_v=amplitude,
                                   phase_deg=amplifier.wrapped_deg(phase), collector_mw=1.0))
    return tables.Walk("tt", tuple(points), currents, 0.3)


@pytest.mark.parametrize("power_errors, phase_errors, worst_power, worst_phase", [
    ((0.3, -0.5, 0.1, 0.0), (1.5, -2.5, 0.2, -0.1), 0.5, 2.5),
    ((-0.3, 0.5, -0.1, 0.0), (-1.5, 2.5, -0.2, 0.1), 0.5, 2.5),
    ((0.2, 0.05, -0.45, 0.3), (0.4, 1.2, -0.3, -1.9), 0.45, 1.9),
    ((-0.2, -0.05, 0.45, -0.3), (-0.4, -1.2, 0.3, 1.9), 0.45, 1.9),
])
def test_held_out_errors_are_model_less_transistors(power_errors, phase_errors, worst_power, worst_phase):
    walk = straight_walk(power_errors, phase_errors)
    errors = amplifier.held_out_errors(amplifier.fit(walk, ratios=RATIOS), walk)
    assert [error.point.m for error in errors] == list(tables.HELD_OUT_M)
    assert [error.pout_db for error in errors] == pytest.approx(power_errors, abs=1e-9)
    assert [error.phase_deg for error in errors] == pytest.approx(phase_errors, abs=1e-9)
    assert amplifier.pout_error_db(errors) == pytest.approx(worst_power, abs=1e-9)
    assert amplifier.phase_error_deg(errors) == pytest.approx(worst_phase, abs=1e-9)


def test_phase_error_across_180_degrees():
    # the model's phase at the second held-out row is 180.4 degrees (-179.6) and the transistors' 179.4
    level = amplifier.drive(code_table.code(tables.HELD_OUT_M[1]), straight_walk((0,) * 4, (0,) * 4).currents, RATIOS)
    walk = straight_walk((0, 0, 0, 0), (0.5, 1.0, -0.5, 0.25), phase_offset=180.4 - 25.0 * level)
    assert walk.points[tables.WALK_M.index(tables.HELD_OUT_M[1])].phase_deg == pytest.approx(179.4)
    errors = amplifier.held_out_errors(amplifier.fit(walk, ratios=RATIOS), walk)
    assert [error.phase_deg for error in errors] == pytest.approx([0.5, 1.0, -0.5, 0.25], abs=1e-9)
    assert amplifier.phase_error_deg(errors) == pytest.approx(1.0, abs=1e-9)


def test_a_walk_without_held_out_rows_fails():
    walk = straight_walk((0, 0, 0, 0), (0, 0, 0, 0))
    walk = replace(walk, points=tuple(replace(point, held_out=False) for point in walk.points))
    with pytest.raises(tables.TableError, match="no held-out"):
        amplifier.held_out_errors(amplifier.fit(walk, ratios=RATIOS), walk)


# interpolation

def test_pchip_slopes_by_hand():
    # equal widths: secants 1 and 2, interior slope 6 / (3/1 + 3/2) = 4/3, ends take their secants
    assert amplifier.slopes([0, 1, 2], [0, 1, 3]) == pytest.approx([1, 4 / 3, 2])
    # widths 1 and 2, secants 2 and 0.5: weights 2*2 + 1 = 5 and 2 + 2*1 = 4, slope 9 / (5/2 + 4/0.5) = 6/7
    assert amplifier.slopes([0, 1, 3], [0, 2, 3]) == pytest.approx([2, 6 / 7, 0.5])
    # a local maximum gets a flat slope, so the cubic does not overshoot it
    assert amplifier.slopes([0, 1, 2], [0, 1, 0])[1] == 0


def test_pchip_values_by_hand():
    x, y = [0, 1, 3], [0, 2, 3]
    gradient = amplifier.slopes(x, y)
    # at x = 2, t = 1/2 on the second interval: 2/2 + 2*(6/7)/8 + 3/2 - 2*0.5/8 = 2.5892857
    assert amplifier.pchip(x, y, gradient, 2.0) == pytest.approx(2.5 + 3 / 14 - 0.125)
    # at x = 0.5 on the first: 0 + 2/8 + 2/2 - (6/7)/8 = 1.1428571
    assert amplifier.pchip(x, y, gradient, 0.5) == pytest.approx(1.25 - 6 / 56)
    assert [amplifier.pchip(x, y, gradient, node) for node in x] == pytest.approx(y)
    # straight on beyond the ends, with the end slopes
    assert amplifier.pchip(x, y, gradient, -1.0) == pytest.approx(-2.0)
    assert amplifier.pchip(x, y, gradient, 5.0) == pytest.approx(4.0)


def test_pchip_is_exact_on_a_line():
    x = [0.0, 0.2, 0.5, 0.55, 1.3]
    y = [3 - 2 * value for value in x]
    gradient = amplifier.slopes(x, y)
    for value in np.linspace(-0.2, 1.5, 35):
        assert amplifier.pchip(x, y, gradient, value) == pytest.approx(3 - 2 * value)


def test_model_output_between_table_rows():
    walk = straight_walk((0, 0, 0, 0), (0, 0, 0, 0))
    model = amplifier.fit(walk, ratios=RATIOS)
    codes = (37, 25, 12, 0)
    level = 0.9 * 37 / 63 + 0.6 * 25 / 63 + 0.5 * 12 / 63
    expected = (0.05 + 0.7 * level) * cmath.exp(1j * math.radians(150.0 + 25.0 * level))
    assert abs(model.output(codes) - expected) < 1e-12


def test_drive_counts_each_cell_current():
    currents = {(way, cell): 0.4 * weight for way in tables.WAYS for cell, weight in zip(tables.CELLS, tables.WEIGHTS)}
    currents[(1, "u0")] *= 1.1
    # code 9 of way 1 turns on b0 and u0: (0.4 + 3.52) / (0.4 * 63 + 0.32)
    assert amplifier.way_fraction(1, 9, currents) == pytest.approx(3.92 / 25.52)
    assert amplifier.drive((9, 0, 0, 63), currents, RATIOS) == pytest.approx(0.9 * 3.92 / 25.52 + 0.4)


# noise floor

def test_band_power_of_a_known_density():
    frequencies, densities = noise.read_density(CASES / "model_walk" / "noise.dat")
    assert len(frequencies) == noise.POINTS
    assert frequencies[-1] - frequencies[0] == pytest.approx(noise.BANDWIDTH_HZ)
    # density squared is linear across the band about 9e-18 V^2/Hz at f0, so it integrates to 9e-18 * 3e8
    assert noise.band_power_v2(frequencies, densities) == pytest.approx(model_cases.DENSITY_V ** 2 * noise.BANDWIDTH_HZ, rel=1e-7)
    assert noise.band_power_v2(frequencies, densities) == pytest.approx(2.7e-9, rel=1e-7)


def test_noise_floor_of_a_known_density():
    frequencies, densities = noise.read_density(CASES / "model_walk" / "noise.dat")
    # 2.7e-9 V^2 over a 0.3 V carrier: 10 log10(2.7e-9 / 0.09) = -75.23 dB
    assert noise.floor_db(frequencies, densities, 0.3) == pytest.approx(10 * math.log10(3e-8), abs=1e-6)
    assert noise.floor_db(frequencies, densities, 0.3) == pytest.approx(-75.2288, abs=1e-4)
    # a flat density of 1e-9 V/sqrt(Hz) over 300 MHz on a 1 V carrier: 3e-10 V^2, -95.23 dB
    assert noise.floor_db([0.0, 1.5e8, 3e8], [1e-9] * 3, 1.0) == pytest.approx(-95.2288, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.dat", "unparsed line"),
    ("noise_negative.dat", "not a positive number"),
    ("noise_nan.dat", "not a positive number"),
    ("noise_one_point.dat", "1 points"),
    ("noise_no_header.dat", "not a noise spectrum"),
    ("noise_absent.dat", "No such file"),
])
def test_bad_noise_files_fail(name, message):
    with pytest.raises(tables.TableError, match=message):
        noise.read_density(CASES / name)


def test_noise_floor_needs_a_swing():
    with pytest.raises(tables.TableError, match="not positive"):
        noise.floor_db([0.0, 1.0], [1e-9, 1e-9], 0.0)


# nearest-row look-up

def look_up(envelope, phases, rows):
    samples = np.array(envelope) * np.exp(1j * np.radians(phases))
    return evm_run.polar(types.SimpleNamespace(samples=samples), rows)


def test_nearest_row_between_rows():
    rows = [((0, 0, 0, 0), 0.0, 10.0), ((6, 0, 0, 0), 0.1, 20.0), ((16, 0, 0, 0), 0.25, 30.0),
            ((32, 16, 0, 0), 0.5, 40.0), ((63, 63, 63, 63), 1.0, 50.0)]
    envelope = [1.0, 0.04, 0.06, 0.17, 0.18, 0.37, 0.38, 0.74, 0.76, 0.0, 0.1]
    phases = [0.0, 90.0, -90.0, 45.0, 170.0, -10.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    index, command = look_up(envelope, phases, rows)
    assert list(index) == [4, 0, 1, 1, 2, 2, 3, 3, 4, 0, 1]
    expected = np.radians(phases) - np.radians([rows[row][2] for row in [4, 0, 1, 1, 2, 2, 3, 3, 4, 0, 1]])
    assert np.allclose(np.exp(1j * command), np.exp(1j * expected))

    # the envelope is taken relative to the record's peak
    scaled, _ = look_up(3 * np.array(envelope), phases, rows)
    assert list(scaled) == list(index)


# tables on file

def test_walk_round_trip(tmp_path):
    walk = model_cases.walk()
    tables.write_walk(walk, tmp_path)
    assert tables.read_walk(tmp_path) == tables.read_walk(CASES / "model_walk")
    for read, written in zip(tables.read_walk(tmp_path).points, walk.points):
        assert (read.m, read.codes, read.held_out) == (written.m, written.codes, written.held_out)
        assert (read.amplitude_v, read.phase_deg) == pytest.approx((written.amplitude_v, written.phase_deg), rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("model_walk_no_cells", "unreadable tables"),
    ("model_walk_nan", "not a finite number"),
    ("model_walk_garbled", "unreadable tables"),
    ("model_walk_short", "are not"),
    ("model_walk_wrong_codes", "codes are not the table's"),
    ("model_walk_no_swing", "base_swing_v"),
    ("model_walk_cell_missing", "positive current for each"),
    ("model_walk_absent", "unreadable tables"),
])
def test_bad_walks_fail(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_walk(CASES / name)


def test_predistortion_table_reads():
    rows = predistortion.read_table(CASES / "predistortion_good.csv")
    assert len(rows) == 10
    assert rows[1] == ((6, 0, 0, 0), 0.11, 56.0)


@pytest.mark.parametrize("name, message", [
    ("predistortion_short.csv", "not a predistortion table"),
    ("predistortion_nan.csv", "unparsed line"),
    ("predistortion_garbled.csv", "unparsed line"),
    ("predistortion_falling.csv", "do not rise"),
    ("predistortion_no_header.csv", "not a predistortion table"),
    ("predistortion_absent.csv", "No such file"),
])
def test_bad_predistortion_tables_fail(name, message):
    with pytest.raises(tables.TableError, match=message):
        predistortion.read_table(CASES / name)


def test_committed_predistortion_table_reads():
    rows = predistortion.read_table()
    assert rows[-1][0] == code_table.code(1.0)
    assert rows[-1][1] == pytest.approx(1.0)


def test_phase_turns_at_a_way_start():
    # phase straight in D on either side of way 2's start, with its slope changed there from 25 to
    # -40 degrees per unit of D; every held-out row lies on its own side's line
    currents = {(way, cell): 0.4 * weight for way in tables.WAYS for cell, weight in zip(tables.CELLS, tables.WEIGHTS)}
    knee = amplifier.drive(code_table.code(0.33), currents, RATIOS)
    points = []
    for m in tables.WALK_M:
        level = amplifier.drive(code_table.code(m), currents, RATIOS)
        phase = 100.0 + 25.0 * min(level, knee) - 40.0 * max(level - knee, 0.0)
        points.append(tables.Point(m=m, codes=code_table.code(m), held_out=m in tables.HELD_OUT_M,
                                   amplitude_v=0.05 + 0.7 * level, phase_deg=phase, collector_mw=1.0))
    walk = tables.Walk("tt", tuple(points), currents, 0.3)
    errors = amplifier.held_out_errors(amplifier.fit(walk, ratios=RATIOS), walk)
    assert amplifier.phase_error_deg(errors) == pytest.approx(0.0, abs=1e-9)
    assert amplifier.pout_error_db(errors) == pytest.approx(0.0, abs=1e-9)


def test_a_table_without_a_node_at_a_start_fails():
    walk = straight_walk((0, 0, 0, 0), (0, 0, 0, 0))
    walk = replace(walk, points=tuple(point for point in walk.points if point.m != 0.5))
    with pytest.raises(tables.TableError, match="node at every way's start"):
        amplifier.fit(walk, ratios=RATIOS)


# records

def evm_run_folder(tmp_path):
    """A finished run of the evm bench whose sample folder holds the test walk."""
    import shutil
    run = tmp_path / "run"
    folder = run / "godohertyarray" / "spec" / "evm" / "ss_hot_sample_1"
    shutil.copytree(CASES / "model_walk", folder)
    (folder / "command.log").write_text("evm_db = -32.5\n")
    (run / "godohertyarray" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return run, folder


def test_record_keeps_each_walk(tmp_path, monkeypatch):
    import record
    monkeypatch.setattr(record, "provenance", lambda folder: ("0" * 40, "clean"))
    run, _ = evm_run_folder(tmp_path)
    files = record.collect(run, "godohertyarray")
    walk = {name.split("/")[-1] for name in files if name.startswith("walks/evm_ss_hot_sample_1/")}
    assert walk == {"tables.csv", "cells.csv", "walk.txt", "noise.dat"}
    assert files["walks/evm_ss_hot_sample_1/noise.dat"] == (CASES / "model_walk" / "noise.dat").read_text()


def test_record_of_a_walk_without_its_noise_fails(tmp_path):
    import record
    run, folder = evm_run_folder(tmp_path)
    (folder / "noise.dat").unlink()
    with pytest.raises(record.RecordError, match="noise.dat is missing"):
        record.collect(run, "godohertyarray")


# step memory from the steps record

def steps_file(path, rows):
    lines = []
    for state, (codes, peak) in enumerate(rows):
        lines.append(f"vce_state{state:02d}_v = {peak}")
        lines += [f"code{way}_state{state:02d} = {code}" for way, code in zip(tables.WAYS, codes)]
    path.write_text("\n".join(lines) + "\n")


def test_rows_held_after_steps_up_and_down(tmp_path):
    from model import dynamics
    row = lambda code: (code, 0, 0, 0)  # noqa: E731
    steps_file(tmp_path / "steps_carry_tt.txt", [(row(0), 0.5), (row(7), 0.9), (row(8), 1.0), (row(7), 1.03), (row(15), 1.1)])
    steps_file(tmp_path / "steps_down_tt.txt", [(row(16), 1.3), (row(12), 1.25), (row(8), 1.2), (row(4), 1.01), (row(0), 0.9)])
    steps_file(tmp_path / "steps_up_tt.txt", [(row(0), 0.5), (row(4), 0.8)])
    # the span of a state holds the row before it: code 8 after 7 (up) peaks at 1.03, after 12 (down) at 1.01
    assert dynamics.memory_v(tmp_path) == {row(8): pytest.approx((1.03, 1.01, 0.53))}
    (tmp_path / "steps_up_tt.txt").write_text("vce_peak_v = 1.4\n")
    with pytest.raises(tables.TableError, match="no states"):
        dynamics.memory_v(tmp_path)
