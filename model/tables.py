"""AM-AM and AM-PM tables of the whole amplifier at one corner and mismatch sample, from a short code walk."""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
import bench_codes  # noqa: E402
import code_table  # noqa: E402
import measure  # noqa: E402

# ten table codes with a node at every way's start and one at code 5, where way 1's phase turns
# fastest, and four held out between them; the walk rises in m so that every step is small and
# VTAIL is not kicked
TABLE_M = (0.0, 0.08, 0.165, 0.33, 0.415, 0.5, 0.625, 0.75, 0.875, 1.0)
HELD_OUT_M = (0.25, 0.46, 0.6875, 0.9375)
WALK_M = tuple(sorted(TABLE_M + HELD_OUT_M))

# a code reaches the cells 0.55 ns (ff_cold) to 0.85 ns (ss_hot, way 1) after its edge. the state
# marker lags the code edges by 12 periods, so a 22-period state is read 28 to 34 periods after its
# edge, while the next code's gates have begun to move (see bench_codes.MARKER_LAG_NS). the last
# state gets no lag and keeps 34 periods
STATE_PERIODS = 22
LAST_PERIODS = 34
READ_PERIODS = 6

CELLS = ("b0", "b1", "b2", "u0", "u1", "u2", "u3", "u4", "u5", "u6")
WEIGHTS = (1, 2, 4, 8, 8, 8, 8, 8, 8, 8)
WAYS = (1, 2, 3, 4)
FAILED = re.compile(r"^.*(\bError\b|\berror:|[Tt]imestep too small|aborted|no such vector|Could not find).*$", re.M)


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One code of the walk as the transistors gave it."""
    m: float
    codes: tuple
    held_out: bool
    amplitude_v: float
    phase_deg: float
    collector_mw: float

    @property
    def pout_dbm(self):
        return measure.power_dbm(self.amplitude_v)

    @property
    def output(self):
        return self.amplitude_v * complex(math.cos(math.radians(self.phase_deg)), math.sin(math.radians(self.phase_deg)))


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TableError(f"{', '.join(missing)} not set; run it as a sign-off command bench")
    return {name: os.environ[name] for name in names}


def netlist_lines(path):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def defined_cells(netlist):
    return {line.split()[1].lower() for line in netlist_lines(netlist) if line.lower().startswith(".subckt")}


def way1_sources(netlist):
    """Way 1's tail current sources by cell: the devices of array_main with gate vtail on a cell's mid net.

    The drawn array's extraction names devices freely and may split a cell's source, so the devices
    are found by their nets, in the schematic and the extraction alike."""
    sources, inside = {cell: [] for cell in CELLS}, False
    for line in netlist_lines(netlist):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "array_main"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside and words[0].startswith("x") and len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == "vtail":
            for cell in CELLS:
                if f"mid_{cell}" in (words[1], words[3]):
                    sources[cell].append(f"@n.xdut.xcore.xa1.{words[0]}.nsg13_lv_nmos[ids]")
    empty = [cell for cell, devices in sources.items() if not devices]
    if empty:
        raise TableError(f"no tail source of way 1 found for cells {', '.join(empty)} in {netlist}")
    return sources


def cell_probes(netlist):
    """Vector expressions of every cell's tail current, way 1 from its netlist, ways 2 to 4 from array_peak."""
    probes = {(1, cell): devices for cell, devices in way1_sources(netlist).items()}
    for way in WAYS[1:]:
        for cell in CELLS:
            probes[(way, cell)] = [f"@n.xdut.xcore.xa{way}.x{cell}.xm.nsg13_lv_nmos[ids]"]
    return probes


def fixture(netlist):
    """The benches' fixture without the includes of blocks that the sign-off netlist already holds."""
    cells = defined_cells(netlist)
    kept = []
    for line in (ROOT / "benches" / "lib" / "fixture.inc").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if Path(words[1]).stem.lower() in cells:
                continue
            line = f".include {ROOT / words[1]}"
        kept.append(line)
    return "\n".join(kept)


def schedule():
    middle = [bench_codes.lo_periods(STATE_PERIODS)] * (len(WALK_M) - 2)
    lengths = [bench_codes.FIRST_LAGGED_NS, *middle, bench_codes.lo_periods(LAST_PERIODS)]
    return list(zip(WALK_M, lengths))


def codes_text():
    """The CODE stimulus of the walk, in the form of the benches' generated code files."""
    return "\n".join(bench_codes.stimulus_lines(schedule(), lag_ns=bench_codes.MARKER_LAG_NS))


def deck_text(env, probes):
    stop_ns = sum(length for _, length in schedule())
    names = [f"i{way}_{cell}" for way, cell in probes]
    saves = "\n".join(f"save {device}" for devices in probes.values() for device in devices)
    lets = "\n".join(f"let i{way}_{cell} = " + " + ".join(f"abs({device})" for device in devices)
                     for (way, cell), devices in probes.items())
    return f"""godohertyarray model tables, code walk at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{fixture(env['SIGNOFF_NETLIST'])}
.include {ROOT / 'benches' / 'lib' / 'lo.inc'}
.include {ROOT / 'benches' / 'codes' / 'mission_clock.sp'}
{codes_text()}
.model seq_model d_cosim simulation="ivlng" sim_args=["{ROOT / 'build' / 'logic' / 'sequencer.vvp'}"] delay=100p
.param alo=0.45 code_skew=20p skew_flip=1
vtest test 0 0
xclock tclk 0 mission_clock
rload rfout 0 50
ctout tout 0 1p

.control
save v(rfout) v(state) v(vcc) i(vvcc) v(xdut.xcore.b1p) v(xdut.xcore.b1n)
{saves}
* trapezoidal at reltol 1e-3, as in the pa bench, at half the time of gear at 1e-4
option method=trap reltol=1e-3
tran 1p {stop_ns:.4f}n 0 1p
let rf = v(rfout)
let pcc = -v(vcc)*i(vvcc)
let base1 = v(xdut.xcore.b1p) - v(xdut.xcore.b1n)
{lets}
set wr_singlescale
set wr_vecnames
wrdata tables.dat state rf pcc base1 {' '.join(names)}
.endc
.end
"""


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise TableError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = FAILED.search(log)
    if result.returncode != 0 or failed:
        raise TableError(f"{path}: ngspice failed ({failed[0].strip() if failed else 'exit ' + str(result.returncode)})")
    return log


def walk_points(columns):
    time = columns["time"]
    spans = {index: end for index, _, end in measure.states(time, columns["state"])}
    missing = [index for index in range(len(WALK_M)) if index not in spans]
    if missing:
        raise TableError(f"states {missing} are not in the record")
    points = []
    for index, m in enumerate(WALK_M):
        start, stop = measure.window(spans[index], READ_PERIODS)
        amplitude, phase = measure.fundamental(time, columns["rf"], start, stop)
        points.append(Point(m=m, codes=code_table.code(m), held_out=m in HELD_OUT_M, amplitude_v=amplitude,
                            phase_deg=math.degrees(phase), collector_mw=1e3 * measure.average(time, columns["pcc"], start, stop)))
    return points, spans


def cell_currents(columns, spans):
    """Every cell's tail current in mA at full code, the last state of the walk."""
    time = columns["time"]
    start, stop = measure.window(spans[len(WALK_M) - 1], READ_PERIODS)
    return {(way, cell): 1e3 * measure.average(time, columns[f"i{way}_{cell}"], start, stop) for way in WAYS for cell in CELLS}


def base_swing_v(columns, spans):
    time = columns["time"]
    start, stop = measure.window(spans[len(WALK_M) - 1], READ_PERIODS)
    return measure.fundamental(time, columns["base1"], start, stop)[0]


@dataclass(frozen=True)
class Walk:
    corner: str
    points: tuple
    currents: dict
    base_swing_v: float


def simulate(env):
    folder = Path(env["SIGNOFF_DIR"])
    probes = cell_probes(env["SIGNOFF_NETLIST"])
    run_ngspice(deck_text(env, probes), folder, "tables")
    names = ["state", "rf", "pcc", "base1", *(f"i{way}_{cell}" for way, cell in probes)]
    try:
        columns = measure.read_columns(folder / "tables.dat", names)
        points, spans = walk_points(columns)
        return Walk(env["SIGNOFF_CORNER"], tuple(points), cell_currents(columns, spans), base_swing_v(columns, spans))
    except measure.MeasureError as error:
        raise TableError(str(error)) from error


def write_walk(walk, folder):
    """tables.csv and cells.csv in the run folder, read back by read_walk."""
    folder = Path(folder)
    with open(folder / "tables.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["m", "code1", "code2", "code3", "code4", "held_out", "amplitude_v", "phase_deg", "pout_dbm", "collector_mw"])
        for point in walk.points:
            writer.writerow([f"{point.m:.4f}", *point.codes, int(point.held_out), f"{point.amplitude_v:.6g}",
                             f"{point.phase_deg:.4f}", f"{point.pout_dbm:.4f}", f"{point.collector_mw:.5g}"])
    with open(folder / "cells.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["way", "cell", "weight", "current_ma"])
        for (way, cell), current in walk.currents.items():
            writer.writerow([way, cell, WEIGHTS[CELLS.index(cell)], f"{current:.6g}"])
    (folder / "walk.txt").write_text(f"corner = {walk.corner}\nbase_swing_v = {walk.base_swing_v:.6g}\n")


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def read_walk(folder):
    folder = Path(folder)
    try:
        with open(folder / "tables.csv", newline="") as handle:
            points = tuple(Point(m=finite(row["m"]), codes=tuple(int(row[f"code{way}"]) for way in WAYS),
                                 held_out=bool(int(row["held_out"])), amplitude_v=finite(row["amplitude_v"]),
                                 phase_deg=finite(row["phase_deg"]), collector_mw=finite(row["collector_mw"]))
                           for row in csv.DictReader(handle))
        with open(folder / "cells.csv", newline="") as handle:
            currents = {(int(row["way"]), row["cell"]): finite(row["current_ma"]) for row in csv.DictReader(handle)}
        settings = dict(line.split(" = ") for line in (folder / "walk.txt").read_text().splitlines())
        corner, swing = settings["corner"], finite(settings["base_swing_v"])
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise TableError(f"{folder}: unreadable tables ({error})") from error
    if [point.m for point in points] != list(WALK_M) or [point.held_out for point in points] != [m in HELD_OUT_M for m in WALK_M]:
        raise TableError(f"{folder}: the walk's codes {[point.m for point in points]} are not {list(WALK_M)}")
    if any(point.codes != code_table.code(point.m) for point in points):
        raise TableError(f"{folder}: a row's codes are not the table's at its m")
    if set(currents) != {(way, cell) for way in WAYS for cell in CELLS} or not all(current > 0 for current in currents.values()):
        raise TableError(f"{folder}: cells.csv must give a positive current for each of the {4 * len(CELLS)} cells")
    return Walk(corner, points, currents, swing)
