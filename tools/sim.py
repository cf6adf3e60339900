#!/usr/bin/env python3
"""Runs a bench deck at one corner with the kit's models and the leaf cells it instantiates; prints its figures."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CONFIG = spice.ROOT / "signoff" / "godohertyarray.toml"


def config():
    return tomllib.loads(CONFIG.read_text())


def leaf_cells():
    table = config()
    return {cell["name"].lower(): spice.ROOT / cell["schematic"] for cell in table.get("cell", [])}


def text_with_includes(path, seen=None):
    """A deck and every file that it, or they, .include from the project."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()
    parts = [text]
    for match in re.finditer(r"^\s*\.include\s+\"?([^\"\s]+)\"?", text, re.M | re.I):
        name = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(spice.ROOT), match[1])
        target = Path(name) if Path(name).is_absolute() else spice.ROOT / name
        if target.is_file() and spice.ROOT in target.resolve().parents:
            parts.append(text_with_includes(target, seen))
    return "\n".join(parts)


def cells_for(deck_path):
    """Schematics of the leaf cells named in the deck or its includes, children first, each file once."""
    cells = leaf_cells()
    chosen, queue = [], [text_with_includes(deck_path)]
    while queue:
        words = set(re.findall(r"[A-Za-z_]\w*", queue.pop().lower()))
        for name, schematic in cells.items():
            if name in words and name not in chosen:
                if not schematic.is_file():
                    raise spice.SimulationError(f"cell {name}: schematic {schematic} is missing")
                chosen.append(name)
                queue.append(schematic.read_text())
    return list(dict.fromkeys(cells[name] for name in reversed(chosen)))


def deck_text(deck_path, corner, seed=None, params=None, overrides=None):
    """The deck as ngspice runs it: title, corner header, cells, parameters, then the deck's own lines."""
    lines = Path(deck_path).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    cells = "".join(f".include {path}\n" for path in cells_for(deck_path))
    options = config().get("spice", {}).get("options", "")
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    return f"{title}\n{spice.corner_header(corner, seed, overrides)}.option {options}\n{cells}{body}\n{extra}"


def post(deck_path, folder):
    """Runs benches/post/BENCH.py on the run folder, as sign-off does, and returns its figures."""
    script = spice.ROOT / "benches" / "post" / f"{Path(deck_path).stem}.py"
    if not script.is_file():
        return {}
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder).resolve()))
    result = subprocess.run([sys.executable, str(script)], cwd=spice.ROOT, env=environment, capture_output=True, text=True)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"{script.name}: {(result.stderr or result.stdout).strip()}")
    return spice.figures(result.stdout)


def run(deck_path, corner, folder, seed=None, params=None, overrides=None):
    """Deck and post script of one bench at one corner: all figures, the post's last."""
    log = spice.run(deck_text(deck_path, corner, seed, params, overrides), folder)
    figures = spice.figures(log)
    figures.update(post(deck_path, folder))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch sample (1 or more)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--out", help="run folder (default build/sim/DECK/CORNER)")
    arguments = parser.parse_args()
    params = dict(item.split("=", 1) for item in arguments.param)
    name = Path(arguments.deck).stem
    folder = Path(arguments.out or spice.ROOT / "build" / "sim" / name / arguments.corner)
    try:
        figures = run(arguments.deck, arguments.corner, folder, arguments.seed, params)
    except spice.SimulationError as error:
        sys.exit(f"sim: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
