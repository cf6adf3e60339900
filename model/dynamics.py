#!/usr/bin/env python3
"""Estimates of what the static model leaves out: the enable offsets between the ways, and the
memory that the make steps record shows between a row reached from below and from above."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import evm_run, ofdm, predistortion, tables  # noqa: E402

# turn-on and turn-off lag of each way's enables behind ways 3 and 4, in ps (driver_offset at tt)
OFFSETS_PS = {1: (145.0, 43.0), 2: (39.0, 0.0), 3: (0.0, 0.0), 4: (0.0, 0.0)}
STEPS = 64


def held_codes(waveform, rows):
    index, command = evm_run.polar(waveform, rows)
    return np.array([rows[row][0] for row in index]), command


def output_waveform(model, codes, command, period_s, offsets_ps):
    """The output at STEPS points a code sample, each way taking its new code after its own lag."""
    cache = {}

    def output(row):
        if row not in cache:
            cache[row] = model.output(row)
        return cache[row]

    previous = np.vstack([codes[:1], codes[:-1]])
    moments = (np.arange(STEPS) + 0.5) * period_s / STEPS
    result = np.empty((len(codes), STEPS), dtype=complex)
    for sample, (old, new) in enumerate(zip(previous, codes)):
        lags = [offsets_ps[way][0 if b > a else 1] * 1e-12 for way, a, b in zip(tables.WAYS, old, new)]
        for step, moment in enumerate(moments):
            row = tuple(int(b) if moment >= lag else int(a) for a, b, lag in zip(old, new, lags))
            result[sample, step] = output(row)
    return (result * np.exp(1j * command)[:, None]).ravel()


def in_band(samples, parameters):
    """Spectrum of an oversampled record within the used subcarriers' band."""
    spectrum = np.fft.fft(samples)
    frequencies = np.fft.fftfreq(len(samples), 1 / (parameters.sample_rate_hz * STEPS))
    edge = (parameters.used_subcarriers / 2 + 0.5) * parameters.spacing_hz
    return spectrum[np.abs(frequencies) <= edge]


def offset_evm_db(model, offsets_ps=OFFSETS_PS):
    """In-band error of the output with the enable offsets against the output without them, relative
    to the output's in-band power, at the best alignment of the phase path in steps of a 64th of a sample."""
    parameters = ofdm.Parameters()
    waveform = ofdm.generate(parameters)
    codes, command = held_codes(waveform, predistortion.read_table())
    period = 1 / parameters.sample_rate_hz
    reference = in_band(output_waveform(model, codes, command, period, {way: (0.0, 0.0) for way in tables.WAYS}), parameters)
    delayed = output_waveform(model, codes, command, period, offsets_ps)
    results = {}
    for shift in range(0, STEPS // 4):
        shifted = in_band(np.roll(delayed, -shift), parameters)
        gain = np.vdot(reference, shifted) / np.vdot(reference, reference)
        error = np.sum(np.abs(shifted / gain - reference) ** 2) / np.sum(np.abs(reference) ** 2)
        results[shift] = 10 * np.log10(error)
    return results[0], min(results.values())


def memory_error_db(model, spread):
    """In-band error of an output whose amplitude stands spread/2 high after a step up and spread/2 low
    after a step down, as the rows held after steps in the two directions differ in the steps record."""
    parameters = ofdm.Parameters()
    waveform = ofdm.generate(parameters)
    codes, command = held_codes(waveform, predistortion.read_table())
    outputs = np.array([model.output(tuple(int(code) for code in row)) for row in codes]) * np.exp(1j * command)
    direction = np.sign(np.diff(codes[:, 0], prepend=codes[0, 0]))
    error = outputs * direction * spread / 2
    frequencies = np.fft.fftfreq(len(outputs), 1 / parameters.sample_rate_hz)
    band = np.abs(frequencies) <= (parameters.used_subcarriers / 2 + 0.5) * parameters.spacing_hz
    return 10 * np.log10(np.sum(np.abs(np.fft.fft(error)[band]) ** 2) / np.sum(np.abs(np.fft.fft(outputs)[band]) ** 2))


def read_steps(path):
    """(codes, peak Vce) of every state of one make steps record."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", Path(path).read_text(), re.M))
    states = sorted({int(name[9:11]) for name in values if name.startswith("vce_state")})
    if not states:
        raise tables.TableError(f"{path}: no states")
    return [(tuple(int(float(values[f"code{way}_state{state:02d}"])) for way in tables.WAYS),
             float(values[f"vce_state{state:02d}_v"])) for state in states]


def held_levels(states, rising):
    """Peak Vce by the row that a state's span holds settled. A code reaches the cells 19 to 25 of the
    23 periods after its edge, so the span of state n holds state n-1's row for most of its length
    and ends with the step into state n's row. Only spans that end on a falling step are kept, so
    the peak is the held row's own, and only rows entered from below (rising) or from above."""
    levels = {}
    for number in range(2, len(states)):
        before, (held, _), (after, peak) = states[number - 2][0], states[number - 1], states[number]
        if after[0] < held[0] and (before[0] < held[0]) == rising:
            levels[held] = peak
    return levels


def memory_v(folder=ROOT / "results" / "steps"):
    """Rows that steps_carry holds after a one-code step up and steps_down after a step down from the
    row above, with both peaks and the row's swing over the zero-code Vce, at tt."""
    below = held_levels(read_steps(Path(folder) / "steps_carry_tt.txt"), rising=True)
    above = held_levels(read_steps(Path(folder) / "steps_down_tt.txt"), rising=False)
    zero = read_steps(Path(folder) / "steps_up_tt.txt")[0][1]
    return {row: (below[row], above[row], below[row] - zero) for row in below if row in above}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--walk", required=True, help="run folder of a model walk (tables.csv, cells.csv, walk.txt, noise.dat)")
    parser.add_argument("--steps", default=str(ROOT / "results" / "steps"))
    arguments = parser.parse_args()
    try:
        model = evm_run.recorded_model(arguments.walk)
        aligned, best = offset_evm_db(model)
        print(f"offset_error_db = {aligned:.2f} (phase path with ways 3 and 4)")
        print(f"offset_error_best_db = {best:.2f} (phase path at its best alignment)")
        spreads = []
        for codes, (from_below, from_above, swing) in memory_v(arguments.steps).items():
            spreads.append((from_below - from_above) / swing)
            print(f"codes {'/'.join(map(str, codes))}: {from_below:.4f} V held after a step up, {from_above:.4f} V after a step down, "
                  f"{1e3 * (from_below - from_above):.1f} mV on {swing:.3f} V of swing")
        print(f"memory_error_db = {memory_error_db(model, max(spreads)):.2f} (spread {100 * max(spreads):.2f} %)")
    except tables.TableError as error:
        sys.exit(f"dynamics: {error}")


if __name__ == "__main__":
    main()
