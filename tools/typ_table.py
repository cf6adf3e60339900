#!/usr/bin/env python3
"""Prints the typical-corner code sweep as a table, from the sweep bench's figures in its post.log."""

import argparse
import re
import sys
from pathlib import Path

ROWS = 17
LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(RuntimeError):
    pass


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing; the sweep did not finish")
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError as error:
            raise TableError(f"{path}: unparsed value in {line!r}") from error
    return figures


def table_lines(figures):
    names = [f"{name}_{row:02d}" for row in range(ROWS) for name in ("pout_dbm", "eff_pct", "code1", "code2", "code3", "code4")]
    missing = [name for name in [*names, "min_step_db"] if name not in figures]
    if missing:
        raise TableError(f"the sweep printed no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    lines = ["| Row | m | Way 1 | Way 2 | Way 3 | Way 4 | Output (dBm) | Collector efficiency (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in range(ROWS):
        codes = " | ".join(f"{figures[f'code{way}_{row:02d}']:.0f}" for way in range(1, 5))
        lines.append(f"| {row} | {row / 16:.4f} | {codes} | {figures[f'pout_dbm_{row:02d}']:.2f} | {figures[f'eff_pct_{row:02d}']:.1f} |")
    lines.append("")
    lines.append(f"Smallest rise between rows: {figures['min_step_db']:.2f} dB")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("post_log")
    arguments = parser.parse_args()
    try:
        print("\n".join(table_lines(read_figures(arguments.post_log))))
    except TableError as error:
        sys.exit(f"typ_table: {error}")


if __name__ == "__main__":
    main()
