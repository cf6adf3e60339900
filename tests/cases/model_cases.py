import math
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import code_table  # noqa: E402
from model import noise, predistortion, tables  # noqa: E402

# a walk whose amplitude and phase are straight lines in m, every cell at its weight times 0.4 mA
CELL_MA = 0.4
AMPLITUDE_V = (0.02, 1.6)
PHASE_DEG = (120.0, -30.0)
BASE_SWING_V = 0.3

# the noise run's spectrum: density squared rises linearly across the band about its value at f0,
# so its integral is exactly DENSITY_V ** 2 * BANDWIDTH_HZ
DENSITY_V = 3e-9
DENSITY_SLOPE = 0.5


def walk():
    points = []
    for m in tables.WALK_M:
        amplitude = AMPLITUDE_V[0] + AMPLITUDE_V[1] * m
        phase = PHASE_DEG[0] + PHASE_DEG[1] * m
        points.append(tables.Point(m=m, codes=code_table.code(m), held_out=m in tables.HELD_OUT_M, amplitude_v=amplitude,
                                   phase_deg=phase, collector_mw=100.0 * m))
    currents = {(way, cell): CELL_MA * weight for way in tables.WAYS for cell, weight in zip(tables.CELLS, tables.WEIGHTS)}
    return tables.Walk("tt", tuple(points), currents, BASE_SWING_V)


def spectrum():
    low = noise.F0 - noise.BANDWIDTH_HZ / 2
    frequencies = [low + noise.BANDWIDTH_HZ * index / (noise.POINTS - 1) for index in range(noise.POINTS)]
    densities = [DENSITY_V * math.sqrt(1 + DENSITY_SLOPE * (frequency - noise.F0) / (noise.BANDWIDTH_HZ / 2))
                 for frequency in frequencies]
    return frequencies, densities


def spectrum_lines(frequencies, densities):
    return [" frequency       onoise_spectrum"] + [f" {frequency:.8e}  {density:.8e} " for frequency, density in zip(frequencies, densities)]


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")


def variant(name, edit):
    """A copy of the good walk folder with one file edited: edit(folder)."""
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(HERE / "model_walk", folder)
    edit(folder)


def replace(path, old, new):
    text = path.read_text()
    if old not in text:
        raise SystemExit(f"{path}: {old!r} not found")
    path.write_text(text.replace(old, new, 1))


def main():
    good = HERE / "model_walk"
    shutil.rmtree(good, ignore_errors=True)
    good.mkdir()
    tables.write_walk(walk(), good)
    write_lines(good / "noise.dat", spectrum_lines(*spectrum()))

    # failures, each edited from the good walk
    variant("model_walk_no_cells", lambda folder: (folder / "cells.csv").unlink())
    variant("model_walk_nan", lambda folder: replace(folder / "tables.csv", ",1.52,", ",nan,"))
    variant("model_walk_garbled", lambda folder: replace(folder / "tables.csv", "0.5000,32,16,0,0,0,", "0.5000,32,16,0,0,0,0.8x"))
    variant("model_walk_short", lambda folder: write_lines(folder / "tables.csv", (folder / "tables.csv").read_text().splitlines()[:-1]))
    variant("model_walk_wrong_codes", lambda folder: replace(folder / "tables.csv", "0.5000,32,16,0,0", "0.5000,32,15,0,0"))
    variant("model_walk_no_swing", lambda folder: write_lines(folder / "walk.txt", ["corner = tt"]))
    variant("model_walk_cell_missing", lambda folder: write_lines(folder / "cells.csv", (folder / "cells.csv").read_text().splitlines()[:-1]))

    frequencies, densities = spectrum()
    write_lines(HERE / "noise_garbled.dat", spectrum_lines(frequencies, densities)[:3] + [" 2.95e+10  x"])
    write_lines(HERE / "noise_negative.dat", spectrum_lines(frequencies, [-density for density in densities]))
    write_lines(HERE / "noise_nan.dat", spectrum_lines(frequencies, densities[:3] + [math.nan] + densities[4:]))
    write_lines(HERE / "noise_one_point.dat", spectrum_lines(frequencies[:1], densities[:1]))
    write_lines(HERE / "noise_no_header.dat", spectrum_lines(frequencies, densities)[1:])

    table = [predistortion.HEADER, "m,code1,code2,code3,code4,amplitude,phase_deg"]
    table += [f"{m:.6f},{','.join(map(str, code_table.code(m)))},{0.01 + m:.4f},{60 - 40 * m:.2f}" for m in (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)]
    write_lines(HERE / "predistortion_good.csv", table)
    write_lines(HERE / "predistortion_short.csv", table[:2])
    write_lines(HERE / "predistortion_nan.csv", table[:6] + [",".join(table[6].split(",")[:5] + ["nan", "1.00"])] + table[7:])
    write_lines(HERE / "predistortion_garbled.csv", table[:6] + [table[6].replace(",", ";")] + table[7:])
    write_lines(HERE / "predistortion_falling.csv", table[:6] + [table[7], table[6]] + table[8:])
    write_lines(HERE / "predistortion_no_header.csv", table[1:])


if __name__ == "__main__":
    main()
