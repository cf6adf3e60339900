#!/usr/bin/env python3
"""Runs a bench deck outside sign-off at chosen corners, crossed passive corners or mismatch seeds, and records the figures."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
import spice  # noqa: E402

# cap and HBT corners crossed, which the locked corners tie together
CROSSED = {
    "tt_capwcs_hbtbcs": ("tt", {"cap": "wcs", "hbt": "bcs"}),
    "tt_capbcs_hbtwcs": ("tt", {"cap": "bcs", "hbt": "wcs"}),
    "ss_hot_capbcs": ("ss_hot", {"cap": "bcs"}),
    "ff_cold_capwcs": ("ff_cold", {"cap": "wcs"}),
}


def jobs(arguments):
    for corner in arguments.corner:
        for seed in arguments.seeds or [None]:
            yield (f"{corner}" + (f"_seed{seed}" if seed else ""), corner, seed, None)
    if arguments.crossed:
        for name, (corner, overrides) in CROSSED.items():
            yield (name, corner, None, overrides)


def run_one(bench, job):
    name, corner, seed, overrides = job
    deck = spice.ROOT / "benches" / f"{bench}.sp"
    folder = spice.ROOT / "build" / "runs" / bench / name
    try:
        return name, sim.run(deck, corner, folder, seed, None, overrides), None
    except spice.SimulationError as error:
        return name, {}, str(error)


def sweep_table(figures):
    """The per-amplitude rows that the sweep bench prints as pout_dbm_NN and eff_pct_NN."""
    rows = sorted({int(match[1]) for key in figures if (match := re.fullmatch(r"pout_dbm_(\d+)", key))})
    lines = ["amplitude  codes (way 1-4)     pout (dBm)  collector eff (%)"]
    for row in rows:
        codes = " ".join(f"{int(figures.get(f'code{way}_{row:02d}', -1)):3d}" for way in range(1, 5))
        lines.append(f"{row:>2}/16      {codes}     {figures[f'pout_dbm_{row:02d}']:8.2f}  {figures.get(f'eff_pct_{row:02d}', float('nan')):8.2f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--seeds", nargs="*", type=int, default=[])
    parser.add_argument("--crossed", action="store_true", help="also the crossed cap and HBT corners")
    parser.add_argument("--record", help="CSV file that keeps every run's figures, misses included")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    if not (spice.ROOT / "benches" / f"{arguments.bench}.sp").is_file():
        sys.exit(f"run_bench: no bench benches/{arguments.bench}.sp")
    try:
        known = spice.corners()
    except (OSError, ValueError) as error:
        sys.exit(f"run_bench: {error}")
    unknown = [corner for corner in arguments.corner if corner not in known]
    if unknown:
        sys.exit(f"run_bench: unknown corner {', '.join(unknown)}; known: {', '.join(known)}")

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(lambda job: run_one(arguments.bench, job), jobs(arguments)))

    failed = 0
    for name, figures, error in results:
        print(f"== {arguments.bench} {name}")
        if error:
            failed += 1
            print(f"   FAILED: {error}")
            continue
        if arguments.bench == "sweep":
            print(sweep_table(figures))
        for key, value in figures.items():
            if arguments.bench != "sweep" or not re.match(r"(pout_dbm|eff_pct|code\d)_", key):
                print(f"   {key} = {value:.6g}")

    if arguments.record:
        keys = sorted({key for _, figures, _ in results for key in figures})
        path = spice.ROOT / arguments.record
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["run", "error"] + keys)
            for name, figures, error in results:
                writer.writerow([name, error or ""] + [f"{figures[key]:.6g}" if key in figures else "" for key in keys])
        print(f"recorded in {arguments.record}")
    if failed:
        sys.exit(f"run_bench: {failed} run(s) failed")


if __name__ == "__main__":
    main()
