#!/usr/bin/env python3
"""Sign-off command benches of the error model: `model` (agreement with the transistors) and `evm`."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import amplifier, noise, tables  # noqa: E402


def walk_and_model(env):
    """Simulates the code walk and the LO path's noise at the corner, then fits the model."""
    walk = tables.simulate(env)
    tables.write_walk(walk, env["SIGNOFF_DIR"])
    floor = noise.floor_db(*noise.density_v(env), walk.base_swing_v)
    return walk, amplifier.fit(walk, noise_floor_db=floor)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def emit_held_out(model, walk):
    errors = amplifier.held_out_errors(model, walk)
    for number, error in enumerate(errors, start=1):
        emit(f"held_out{number}_m", error.point.m)
        emit(f"held_out{number}_pout_dbm", error.point.pout_dbm)
        emit(f"held_out{number}_error_db", error.pout_db)
        emit(f"held_out{number}_phase_error_deg", error.phase_deg)
    emit("pout_error_db", amplifier.pout_error_db(errors))
    emit("phase_error_deg", amplifier.phase_error_deg(errors))


def model_bench(env):
    walk, model = walk_and_model(env)
    full = walk.points[-1]
    phases = [amplifier.wrapped_deg(point.phase_deg - full.phase_deg) for point in walk.points if point.m >= 0.165]
    emit("pout_full_dbm", full.pout_dbm)
    emit("am_pm_span_deg", max(phases) - min(phases))
    emit("noise_floor_db", model.noise_floor_db)
    emit_held_out(model, walk)


def evm_bench(env):
    from model import evm_run
    walk, model = walk_and_model(env)
    emit_held_out(model, walk)
    for name, value in evm_run.figures(model, Path(env["SIGNOFF_DIR"])).items():
        emit(name, value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "evm"))
    arguments = parser.parse_args()
    try:
        env = tables.environment()
        (model_bench if arguments.bench == "model" else evm_bench)(env)
    except tables.TableError as error:
        sys.exit(f"{arguments.bench}: {error}")


if __name__ == "__main__":
    main()
