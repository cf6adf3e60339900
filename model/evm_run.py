#!/usr/bin/env python3
"""EVM of the OFDM test signal through one corner's model, with codes and pre-rotation from the typical table."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import amplifier, evm, noise, ofdm, predistortion, tables  # noqa: E402

NOISE_SEED = 7
CONSTELLATION_SYMBOLS = 4


def polar(waveform, rows):
    """Row index and phase command of every sample: the row whose typical amplitude is nearest the
    envelope, peak at full code, and the signal's phase less that row's typical phase."""
    amplitudes = np.array([amplitude for _, amplitude, _ in rows])
    phases = np.radians([phase for _, _, phase in rows])
    envelope = np.abs(waveform.samples) / np.max(np.abs(waveform.samples))
    above = np.clip(np.searchsorted(amplitudes, envelope), 1, len(rows) - 1)
    nearer_below = envelope - amplitudes[above - 1] < amplitudes[above] - envelope
    index = np.where(nearer_below, above - 1, above)
    return index, np.angle(waveform.samples) - phases[index]


def phase_noise(model, parameters, count):
    """White phase noise whose power within the signal band is the model's LO-path floor."""
    variance = 10 ** (model.noise_floor_db / 10) * parameters.sample_rate_hz / (parameters.used_subcarriers * parameters.spacing_hz)
    return np.random.default_rng(NOISE_SEED).normal(0.0, np.sqrt(variance), count)


def transmit(model, waveform, rows):
    """The amplifier's output: the model's complex output of each sample's row, turned by the ideal phase modulator."""
    outputs = np.array([model.output(codes) for codes, _, _ in rows])
    index, command = polar(waveform, rows)
    jitter = phase_noise(model, waveform.parameters, len(index))
    return outputs[index] * np.exp(1j * (command + jitter)), index


def figures(model, folder=None, table=None):
    waveform = ofdm.generate(ofdm.Parameters())
    rows = predistortion.read_table(*([table] if table else []))
    received, index = transmit(model, waveform, rows)
    result = evm.measure(waveform, received)
    if folder is not None:
        points = result.constellation[:CONSTELLATION_SYMBOLS].ravel()
        reference = waveform.constellation[:CONSTELLATION_SYMBOLS].ravel()
        np.savetxt(Path(folder) / "constellation.csv", np.column_stack([points.real, points.imag, reference.real, reference.imag]),
                   delimiter=",", header="i,q,reference_i,reference_q", comments="", fmt="%.5f")
    return {
        "papr_db": waveform.papr_db,
        "rows_used": len(np.unique(index)),
        "noise_floor_db": model.noise_floor_db,
        "gain_db": 20 * np.log10(abs(result.gain)),
        "evm_pct": result.evm_pct,
        "evm_db": result.evm_db,
    }


def recorded_model(folder):
    """The model of a recorded walk: tables.csv, cells.csv, walk.txt and the noise run's noise.dat."""
    walk = tables.read_walk(folder)
    floor = noise.floor_db(*noise.read_density(Path(folder) / "noise.dat"), walk.base_swing_v)
    return amplifier.fit(walk, noise_floor_db=floor)


def main():
    parser = argparse.ArgumentParser(description="EVM of a recorded walk, as the evm bench computes it")
    parser.add_argument("walk", help="folder with the walk's tables.csv, cells.csv, walk.txt and noise.dat")
    parser.add_argument("--table", default=str(predistortion.ROOT / "model" / "predistortion.csv"),
                        help="typical-corner predistortion table")
    arguments = parser.parse_args()
    try:
        model = recorded_model(arguments.walk)
        for name, value in figures(model, table=arguments.table).items():
            print(f"{name} = {value:.6g}")
    except (tables.TableError, evm.RecordError) as error:
        sys.exit(f"evm_run: {error}")


if __name__ == "__main__":
    main()
