#!/usr/bin/env python3
"""Copies the records of a finished sign-off run into results/signoff/, for tools/datasheet.py."""

import argparse
import csv
import io
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("godohertyarray", "crossed", "array_main")
LOGS = ("run.log", "post.log", "command.log")
MODEL_COLUMNS = ["m", "code1", "code2", "code3", "code4", "held_out", "amplitude_v", "phase_deg", "pout_dbm", "collector_mw"]
EVM_COLUMNS = ["i", "q", "reference_i", "reference_q"]
WALK_FILES = ("cells.csv", "walk.txt", "noise.dat")
CONSTELLATION_POINTS = 2000

# a figure line as meas and print write it; ngspice's own messages have several words before '='
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE_VALUE = re.compile(rf"({NUMBER}|failed)(?:,[-+]?0(?:\.0*)?(?:[eE][-+]?\d+)?)?(?:\s+(?:at|from|to|targ|trig)=\s*(?:{NUMBER}))*",
                          re.IGNORECASE)


class RecordError(RuntimeError):
    pass


def parse_figures(text, source):
    """(name, value) of every figure line in a log, in order. A line of the form 'name = ...' that does not hold
    one number is an error, so a garbled figure never drops out of the record unseen."""
    figures = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        value = FIGURE_VALUE.fullmatch(match[2])
        if not value:
            raise RecordError(f"{source}:{number}: '{line.strip()}' is not 'name = number'")
        figures.append((match[1].lower(), value[1].lower()))
    return figures


def run_folders(spec):
    """(bench, where, folder) of every run folder under a configuration's spec/ folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, folder.name, folder


def read_csv(path, columns):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        raise RecordError(f"{path}: expected the columns {','.join(columns)}, found {','.join(rows[0]) if rows else 'nothing'}")
    body = rows[1:]
    for number, row in enumerate(body, start=2):
        if len(row) != len(columns):
            raise RecordError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        for field in row:
            try:
                if not math.isfinite(float(field)):
                    raise ValueError
            except ValueError:
                raise RecordError(f"{path}:{number}: '{field}' is not a finite number") from None
    return [columns] + body


def thin(rows, count):
    """The header and at most count rows, every k-th in order."""
    step = max(1, math.ceil((len(rows) - 1) / count))
    return rows[:1] + rows[1::step]


def csv_text(rows):
    buffer = io.StringIO()
    csv.writer(buffer, lineterminator="\n").writerows(rows)
    return buffer.getvalue()


def git(folder, *arguments):
    done = subprocess.run(["git", "--no-optional-locks", "-C", str(folder), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed in {folder}: {done.stderr.strip()}")
    return done.stdout


def provenance(folder):
    """The commit of the work tree that holds the run folder, and whether that tree is clean."""
    commit = git(folder, "rev-parse", "HEAD").strip()
    changed = git(folder, "status", "--porcelain", "--untracked-files=normal").strip()
    return commit, "clean" if not changed else f"modified ({len(changed.splitlines())} paths changed or untracked)"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def check(run, names):
    for name in names:
        folder = run / name
        if not folder.is_dir():
            raise RecordError(f"{shown(folder)} is missing; the run has no configuration {name}")
        if not (folder / "spec" / "values.csv").is_file():
            raise RecordError(f"{shown(folder / 'spec' / 'values.csv')} is missing; the run of {name} did not finish")


def walk_files(path, into, tables):
    """A model walk's own files, from which its model, and so its EVM, can be rebuilt (model/evm_run.py)."""
    files = {f"{into}/tables.csv": tables}
    for name in WALK_FILES:
        if not (path / name).is_file():
            raise RecordError(f"{shown(path / name)} is missing beside the walk's tables.csv")
        files[f"{into}/{name}"] = (path / name).read_text()
    return files


def collect(run, name):
    """The files of one configuration's record, as {file name: text}."""
    folder = run / name
    files = {"values.csv": (folder / "spec" / "values.csv").read_text()}
    table = folder / "spec" / "table.md"
    if table.is_file():
        files["table.md"] = table.read_text()

    figures = [["bench", "where", "name", "value"]]
    for bench, where, path in run_folders(folder / "spec"):
        logs = [path / log for log in LOGS if (path / log).is_file()]
        if not logs:
            raise RecordError(f"{shown(path)} holds none of {', '.join(LOGS)}")
        for log in logs:
            figures += [[bench, where, key, value] for key, value in parse_figures(log.read_text(errors="replace"), shown(log))]
        if bench in ("model", "evm") and (path / "tables.csv").is_file():
            tables = csv_text(read_csv(path / "tables.csv", MODEL_COLUMNS))
            if bench == "model":
                files[f"model_{where}.csv"] = tables
            files.update(walk_files(path, f"walks/{bench}_{where}", tables))
        if bench == "evm" and (path / "constellation.csv").is_file():
            files[f"evm_{where}.csv"] = csv_text(thin(read_csv(path / "constellation.csv", EVM_COLUMNS), CONSTELLATION_POINTS))
    files["figures.csv"] = csv_text(figures)

    commit, tree = provenance(folder)
    files["run.txt"] = f"run = {shown(folder)}\ncommit = {commit}\ntree = {tree}\n"
    return files


def write(into, name, files):
    """Replaces results/.../NAME whole, so no file of an older record is left beside the new one."""
    staging = into / f".{name}.new"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    for file, text in files.items():
        (staging / file).parent.mkdir(parents=True, exist_ok=True)
        (staging / file).write_text(text)
    target = into / name
    if target.exists():
        shutil.rmtree(target)
    staging.rename(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a finished run, holding one folder per configuration")
    parser.add_argument("--into", default="results/signoff", help="record folder under results/")
    parser.add_argument("--config", nargs="+", default=list(CONFIGURATIONS), help="configurations to record")
    arguments = parser.parse_args()

    into = (ROOT / arguments.into).resolve()
    if not into.is_relative_to(ROOT / "results"):
        sys.exit(f"record: {arguments.into} is not under results/")
    run = Path(arguments.run).resolve()

    # every configuration is read before anything is written
    try:
        if not run.is_dir():
            raise RecordError(f"{arguments.run} is not a folder")
        check(run, arguments.config)
        records = {name: collect(run, name) for name in arguments.config}
    except RecordError as error:
        sys.exit(f"record: {error}; nothing was written")

    for name, files in records.items():
        write(into, name, files)
        figures = files["figures.csv"].count("\n") - 1
        extra = sorted(file for file in files if file.startswith(("model_", "evm_")))
        walks = sorted({str(Path(file).parent) for file in files if file.startswith("walks/")})
        print(f"record: {shown(into / name)} from {shown(run / name)}, {figures} figures"
              + (f", {', '.join(extra)}" if extra else "") + (f", {', '.join(walks)}" if walks else ""))


if __name__ == "__main__":
    main()
