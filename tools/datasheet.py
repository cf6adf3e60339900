#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots in doc/img/ from the records in results/signoff/ (make record)."""

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWEEP_ROWS = 17
MAX_IMAGE_BYTES = 60_000
MAIN = "godohertyarray"

# what each bench simulates in the sign-off run: the whole-amplifier benches hold way 1's extracted
# array, the model and evm benches report the error model, and the block benches contain no drawn block
EXTRACTED_BENCHES = {"pa", "sweep", "idle", "testmode", "test_exit", "trstn_clear", "lo_zero", "vcc_step", "history", "history_late"}
MODEL_BENCHES = {"model", "evm"}

PINS = [
    ("LOIP, LOIN", "input", "RF, VDD",
     "In-phase LO pair at 29.5 GHz for ways 1 and 3, way 3 taking the pins crossed. Each pin is terminated "
     "to VDD on chip and sees 50 ohm."),
    ("LOQP, LOQN", "input", "RF, VDD",
     "Quadrature LO pair, leading the in-phase pair by 90 deg (LOQP a quarter period ahead of LOIP), "
     "for ways 2 and 4, way 4 taking the pins crossed."),
    ("CODE1[9:0] to CODE4[9:0]", "input", "digital, VDD",
     "Amplitude code of way 1 (main) to way 4. Bits 2:0 enable the binary cells of weight 1, 2 and 4, and bits "
     "9:3 the unary cells of weight 8, filled from bit 3 up. In mission mode the code reaches the cells without a "
     "clock, through one gate a bit, 0.65 ns to 0.85 ns after its edge."),
    ("TEST", "input", "digital, VDD, asynchronous",
     "Test mode request. High sets the code flag at once, terminates RFOUT and, seen through two TCLK flops, steps "
     "the ways through the 16 test rows; low returns to mission mode through the exit."),
    ("TCLK", "input", "digital, VDD", "Test clock, up to 200 MHz, used in test mode, on the exit from it and after "
     "every reset."),
    ("TRSTN", "input", "digital, VDD, asynchronous",
     "Sequencer reset, active low. Low sets the code flag and terminates RFOUT; the rows clear at the next TCLK edge, "
     "or through a delay chain when TCLK is stopped."),
    ("IREF", "input", "analog, VDD", "Reference current of the bias mirror, sunk by the pin."),
    ("TOUT", "output", "analog, VDD",
     "Buffered reading of the selected way's detector in test mode, for a tester's DC measurement. "
     "Drives up to 20 pF."),
    ("RFOUT", "output", "RF", "Amplifier output into 50 ohm, terminated on chip while test mode or its exit runs."),
    ("VCC", "supply", "VCC", "Collector supply of the four cell arrays, through the combiner's centre taps."),
    ("VDD", "supply", "VDD", "Supply of the LO buffers, bias mirror, detectors, test path, code drivers and sequencer."),
    ("VSS", "ground", "", "Ground."),
]


class DatasheetError(RuntimeError):
    pass


# records

@dataclass
class Record:
    name: str
    folder: Path
    run: dict
    values: dict
    figures: dict
    statuses: dict
    models: dict = field(default_factory=dict)
    evms: dict = field(default_factory=dict)

    def label(self):
        commit = self.run.get("commit", "unknown")[:10]
        return f"{self.run.get('run', 'unknown run')}, commit {commit}, {self.run.get('tree', 'tree unknown')} tree"


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number_or_text(text):
    try:
        return float(text)
    except ValueError:
        return text


def read_rows(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{shown(path)} has no column {', '.join(missing)}")
        return list(reader)


def read_statuses(path):
    """Sign-off's own verdict of each row, {about: [status, ...]} in the order of the table."""
    statuses = {}
    if not path.is_file():
        return statuses
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{shown(path)}: unreadable line '{line}'")
        statuses.setdefault(cells[0], []).append(cells[7])
    return statuses


def read_record(base, name, required=True):
    folder = base / name
    if not folder.is_dir():
        if required:
            raise DatasheetError(f"{shown(folder)} is missing; make record copies it from a finished run")
        return None
    for file in ("values.csv", "figures.csv", "run.txt"):
        if not (folder / file).is_file():
            raise DatasheetError(f"{shown(folder / file)} is missing; make record writes it")

    run = {}
    for line in (folder / "run.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        run[key.strip()] = value.strip()
    values = {(row["row"], row["where"]): (number_or_text(row["value"]), row["unit"])
              for row in read_rows(folder / "values.csv", ["row", "where", "value", "unit"])}
    figures = {}
    for row in read_rows(folder / "figures.csv", ["bench", "where", "name", "value"]):
        figures.setdefault((row["bench"], row["where"]), {})[row["name"]] = number_or_text(row["value"])
    record = Record(name, folder, run, values, figures, read_statuses(folder / "table.md"))
    for path in sorted(folder.glob("model_*.csv")):
        record.models[path.stem.removeprefix("model_")] = read_rows(path, ["m", "held_out", "amplitude_v", "phase_deg"])
    for path in sorted(folder.glob("evm_*.csv")):
        record.evms[path.stem.removeprefix("evm_")] = read_rows(path, ["i", "q", "reference_i", "reference_q"])
    return record


def read_pending(path):
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


# configurations

@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    limit: str
    wheres: list
    samples: int
    stretch: bool
    figure: str = ""


def load_config(path):
    """(corners, rows) of a configuration, with the files it includes first."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, specs = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_config(ROOT / include)
        corners += more_corners
        specs += more_specs
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    return corners, specs


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    text = f"{low} to {high}" if low is not None and high is not None else (
        f"at least {low}" if low is not None else f"at most {high}")
    return f"{text} (stretch)" if spec.get("stretch") else text


def rows_of(path):
    corners, specs = load_config(path)
    names = [corner["name"] for corner in corners]
    rows = []
    for spec in specs:
        samples = spec.get("samples", 0)
        places = spec.get("corners") or (["tt"] if samples else names)
        at = spec.get("at", {})
        settings = [" ".join(f"{key}={value}" for key, value in zip(at, combination))
                    for combination in itertools.product(*at.values())] if at else [""]
        wheres = [" ".join(filter(None, [corner, setting])) for corner in places for setting in settings]
        if samples:
            wheres = [f"{where} sample {index}" for where in wheres for index in range(1, samples + 1)]
        rows.append(Row(spec["name"], spec["figure"].split(".")[0], spec.get("about", ""), spec.get("unit", ""),
                        limit_text(spec), wheres, samples, spec.get("stretch", False), spec["figure"].split(".")[1]))
    return corners, rows


def source(bench):
    if bench in MODEL_BENCHES:
        return "model"
    return "extracted layout" if bench in EXTRACTED_BENCHES else "schematic"


# text

def number(value):
    if isinstance(value, str):
        return value
    if math.isnan(value):
        return "nan"
    if value == int(value) and abs(value) < 1e5:
        return str(int(value))
    return f"{value:#.4g}"


def cell(record, row, where):
    """The row's value at where; a row that sign-off left out of values.csv, because a run elsewhere gave
    no value, is read from the figure its bench printed here."""
    if record is None:
        return "not run"
    found = record.values.get((row.name, where))
    if found is not None:
        return number(found[0])
    if not any(bench == row.bench for bench, _ in record.figures):
        return "not run"
    printed = record.figures.get((row.bench, where.replace(" ", "_")), {}).get(row.figure)
    return "not recorded" if printed is None else number(printed)


def table(header, lines):
    return "\n".join(["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
                     + ["| " + " | ".join(str(item) for item in line) + " |" for line in lines]) + "\n"


def corner_of(where):
    return where.split(" ")[0]


def label(row, where):
    setting = where.partition(" ")[2]
    return f"{row.name} ({setting})" if setting else row.name


def wheres_at(row, record, corner):
    """The places of a row at one corner: those the configuration asks for, then any others recorded."""
    expected = [where for where in row.wheres if corner_of(where) == corner]
    recorded = [where for (name, where) in record.values if name == row.name and corner_of(where) == corner
                and where not in expected and " sample " not in where] if record else []
    return expected + sorted(recorded)


def verdicts(rows, record):
    """Sign-off's verdict of each row from the record's table.md, matched by its description in order."""
    seen, result = {}, {}
    for row in rows:
        index = seen.get(row.about, 0)
        seen[row.about] = index + 1
        found = record.statuses.get(row.about, [])
        status = found[index] if index < len(found) else ""
        if not status:
            result[row.name] = "not recorded"
        elif status.startswith("met"):
            result[row.name] = "met"
        elif status.startswith("missed"):
            result[row.name] = "not met"
        else:
            result[row.name] = status.replace(" (stretch)", "")
    return result


def status_section(config, rows, record, pending):
    states = verdicts(rows, record)
    lines = []
    for row in rows:
        state = states[row.name]
        if state == "met":
            continue
        if row.stretch:
            reason = "stretch target, which gates nothing"
        else:
            reason = pending.get(f"{config}:spec:{row.name}", "not listed in signoff/pending")
        lines.append([f"`{row.name}`", state, reason])
    if not lines:
        return "Every row is met.\n"
    return table(["Row", "Sign-off", "Reason (signoff/pending)"], lines)


def main_tables(rows, corners, signoff, schematic, pending):
    states = verdicts(rows, signoff)
    parts = [
        f"Extracted: {signoff.label()}.",
        "",
        "Schematic: " + (f"{schematic.label()}." if schematic else
                         "not run (results/schematic/godohertyarray is made by `make schematic`)."),
        "",
        "The sign-off run simulates way 1's drawn array from its extraction, so the whole-amplifier rows "
        "(pa, sweep, idle, testmode, test_exit, trstn_clear, lo_zero, vcc_step, history and history_late) in the extracted column are figures of the extracted layout. "
        "Way 1's transformer primary and base tank are tuned for the drawn array's wiring capacitance, so the "
        "schematic column, which lacks it, reads less power and back-off efficiency than the extracted one. "
        "Block benches contain no drawn block, so both columns hold the same figure, marked schematic. Rows of "
        "the model and evm benches are figures of the error model, which the model bench builds from the run's "
        "own netlists.",
        "",
        table(["Row", "Description", "Limit", "Unit", "Source", "Sign-off"],
              [[f"`{row.name}`", row.about, row.limit, row.unit, source(row.bench), states[row.name]] for row in rows]),
        "Rows not met:",
        "",
        status_section(MAIN, rows, signoff, pending),
    ]
    for corner in corners:
        lines = []
        for row in rows:
            if row.samples:
                continue
            for where in wheres_at(row, signoff, corner["name"]):
                extracted = cell(signoff, row, where)
                if row.bench in EXTRACTED_BENCHES or row.bench in MODEL_BENCHES:
                    drawn = cell(schematic, row, where)
                else:
                    drawn = extracted
                lines.append([label(row, where), row.limit, row.unit, extracted, drawn, source(row.bench)])
        parts += [f"### {corner['name']}", "", conditions(corner) + ".", "",
                  table(["Row", "Limit", "Unit", "Extracted", "Schematic", "Source"], lines)]
    return "\n".join(parts)


def conditions(corner):
    parts = [f"process {corner.get('process', 'tt')}", f"VCC {corner['vdd']} V"]
    if "vdd12" in corner.get("params", {}):
        parts.append(f"VDD {corner['params']['vdd12']} V")
    parts.append(f"{corner['temp']} C")
    parts += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    text = ", ".join(parts)
    return text[0].upper() + text[1:]


def mismatch_table(rows, signoff, schematic):
    lines = []
    for row in rows:
        if not row.samples:
            continue
        recorded = [where for (name, where) in signoff.values if name == row.name and where not in row.wheres]
        for where in row.wheres + sorted(recorded):
            extracted = cell(signoff, row, where)
            drawn = cell(schematic, row, where) if row.bench in EXTRACTED_BENCHES | MODEL_BENCHES else extracted
            lines.append([f"`{row.name}`", where, row.limit, row.unit, extracted, drawn, source(row.bench)])
    if not lines:
        return "No row has mismatch samples.\n"
    return table(["Row", "Where", "Limit", "Unit", "Extracted", "Schematic", "Source"], lines)


def wide_table(rows, corners, record, sources):
    names = [corner["name"] for corner in corners]
    lines = []
    for row in rows:
        settings = list(dict.fromkeys(where.partition(" ")[2] for where in row.wheres))
        for setting in settings:
            cells = []
            for corner in names:
                where = " ".join(filter(None, [corner, setting]))
                cells.append(cell(record, row, where) if where in row.wheres else "")
            name = f"`{row.name}`" + (f" ({setting})" if setting else "")
            lines.append([name, row.limit, row.unit, *cells, sources(row)])
    return table(["Row", "Limit", "Unit", *names, "Source"], lines)


def design_paragraph(readme):
    text = readme.read_text()
    match = re.search(r"^# [^\n]*\n\n(.+?)\n\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{shown(readme)} has no paragraph under its title")
    return " ".join(match[1].split())


def top_ports(netlist):
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(r"^\.subckt\s+godohertyarray\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{shown(netlist)} has no subcircuit godohertyarray")
    return [word.lower() for word in match[1].split() if "=" not in word and word.lower() != "params:"]


def pin_names(text):
    """Port names of a pin table entry: 'A, B' or a run of buses such as 'CODE1[9:0] to CODE4[9:0]'."""
    buses = re.fullmatch(r"([A-Z]+)(\d)\[(\d+):(\d+)\] to \1(\d)\[\3:\4\]", text)
    if not buses:
        return [part.lower() for part in text.split(", ")]
    name, first, high, low, last = buses.groups()
    return [f"{name.lower()}{index}_{bit}" for index in range(int(first), int(last) + 1)
            for bit in range(int(low), int(high) + 1)]


def pin_table(netlist):
    ports = top_ports(netlist)
    listed = [name for pins, *_ in PINS for name in pin_names(pins)]
    if sorted(listed) != sorted(ports):
        raise DatasheetError(f"the pin table and the ports of godohertyarray differ: "
                             f"{sorted(set(ports) ^ set(listed))}")
    return table(["Pin", "Direction", "Domain", "Function"], PINS)


def operating_conditions(corners):
    supply = [corner["vdd"] for corner in corners]
    logic = [corner["params"]["vdd12"] for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    typical = next(corner for corner in corners if corner["name"] == "tt")
    lines = [
        ["VCC (corner vdd)", min(supply), typical["vdd"], max(supply), "V", "collectors of the cell arrays"],
        ["VDD (corner vdd12)", min(logic), typical["params"]["vdd12"], max(logic), "V",
         "LO buffers, bias, detectors, test path and logic"],
        ["Temperature", min(temperature), typical["temp"], max(temperature), "C", ""],
        ["LO amplitude, each pin", "", 0.45, "", "V",
         "29.5 GHz square wave with 8 ps 10-90 edges, from 50 ohm. Its fundamental is 0.50 V a side, "
         "1.0 dBm available differential (computed from the benches' waveform). Saturated output "
         "power at ss_hot is met only with this drive, and a sine of 0 dBm available misses it"],
        ["IREF", "", 100, "", "uA", "into the pin, on before VDD rises"],
        ["RFOUT capacitance in test mode", "", 30, 60, "fF",
         "an open pad, with no RF probe. The sign-off benches load RFOUT with 30 fF; test_exit with 60 fF read "
         "1.547 V at ff_cold and 1.535 V at ff_hot_high (signoff sim on the circuits of 50296c7, way 1 extracted, "
         "not a sign-off run)"],
        ["TCLK", "", 200, "", "MHz", ""],
        ["TRSTN", "", "high", "", "", "in mission mode"],
        ["TCLK after TEST falls", 6, "", "", "cycles", "for the exit to complete"],
    ]
    return table(["Parameter", "Min", "Typ", "Max", "Unit", "Note"], lines)


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8})
    return plt


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})
    pyplot().close(figure)
    size = path.stat().st_size
    if size > MAX_IMAGE_BYTES:
        raise DatasheetError(f"{shown(path)} is {size} bytes, more than {MAX_IMAGE_BYTES}")


def short(record):
    return f"commit {record.run.get('commit', 'unknown')[:7]}"


def sweep_points(record):
    """{row: (m, codes, pout_dbm, eff_pct)} of the sweep at tt; rows not printed are left out."""
    figures = record.figures.get(("sweep", "tt"), {})
    points = {}
    for index in range(SWEEP_ROWS):
        pout, efficiency = figures.get(f"pout_dbm_{index:02d}"), figures.get(f"eff_pct_{index:02d}")
        codes = [figures.get(f"code{way}_{index:02d}") for way in range(1, 5)]
        if isinstance(pout, float) and isinstance(efficiency, float):
            points[index] = (index / 16, codes, pout, efficiency)
    return points


def sweep_section(record, images):
    points = sweep_points(record)
    if not points:
        (images / "sweep_tt.png").unlink(missing_ok=True)
        return "The sweep at tt is not recorded.\n"
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    m = [point[0] for point in points.values()]
    top.plot(m, [point[2] for point in points.values()], "o-", markersize=3)
    bottom.plot(m, [point[3] for point in points.values()], "o-", markersize=3, color="tab:green")
    top.set_ylabel("output power (dBm)")
    bottom.set_ylabel("collector efficiency (%)")
    bottom.set_xlabel("amplitude m (sweep row / 16)")
    top.set_title(f"Doherty code sweep at tt, extracted layout, {short(record)}")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, images / "sweep_tt.png")

    lines = []
    for index in range(SWEEP_ROWS):
        if index in points:
            m, codes, pout, efficiency = points[index]
            lines.append([index, f"{m:.4f}", *(number(code) if code is not None else "not recorded" for code in codes),
                          number(pout), number(efficiency)])
        else:
            lines.append([index, f"{index / 16:.4f}", *["not recorded"] * 6])
    return "\n".join([
        "![output power and collector efficiency against code](img/sweep_tt.png)",
        "",
        f"Sweep bench at tt, extracted layout. Run: {record.label()}.",
        "",
        table(["Sweep row", "m", "Way 1 code", "Way 2 code", "Way 3 code", "Way 4 code", "Output power (dBm)", "Collector efficiency (%)"],
              lines),
    ])


def model_section(record, corners, images):
    names = [corner["name"] for corner in corners]
    present = [name for name in names if name in record.models]
    missing = [name for name in names if name not in record.models]
    note = f" The model's tables are not recorded at {', '.join(missing)}." if missing else ""
    if not present:
        (images / "model_am_am_pm.png").unlink(missing_ok=True)
        return "The model's tables are not recorded at any corner.\n"
    plt = pyplot()
    figure, (amplitude, phase) = plt.subplots(1, 2, figsize=(7, 3.2))
    for index, name in enumerate(present):
        rows = record.models[name]
        color = f"C{index}"
        m = [float(row["m"]) for row in rows]
        amplitude.plot(m, [float(row["amplitude_v"]) for row in rows], "-", color=color, linewidth=1, label=name)
        driven = [row for row in rows if float(row["m"]) > 0]
        phase.plot([float(row["m"]) for row in driven], [float(row["phase_deg"]) for row in driven], "-", color=color,
                   linewidth=1, label=name)
        held = [row for row in rows if row["held_out"] == "1"]
        for axis, column in ((amplitude, "amplitude_v"), (phase, "phase_deg")):
            axis.plot([float(row["m"]) for row in held], [float(row[column]) for row in held], "o", color=color,
                      markerfacecolor="none", markersize=4)
    amplitude.set_ylabel("output amplitude (V)")
    phase.set_ylabel("output phase (deg)")
    for axis, title in ((amplitude, "AM-AM"), (phase, "AM-PM")):
        axis.set_xlabel("amplitude m")
        axis.set_title(f"{title}, model, {short(record)}")
        axis.grid(True, linewidth=0.3)
    amplitude.legend(fontsize=7)
    figure.tight_layout()
    save(figure, images / "model_am_am_pm.png")
    return "\n".join([
        "![AM-AM and AM-PM against m](img/model_am_am_pm.png)",
        "",
        f"Tables of the model bench's transistor walk at {', '.join(present)}, open circles at the codes held out "
        f"of the fit. The phase at zero code, which is the LO feedthrough's, is left out of AM-PM.{note} "
        f"Run: {record.label()}.",
        "",
    ])


def evm_section(record, images):
    if not record.evms:
        for stale in images.glob("evm_*.png"):
            stale.unlink()
        return "The EVM constellation is not recorded.\n"
    plt = pyplot()
    parts = []
    written = set()
    for where, rows in record.evms.items():
        figure, axis = plt.subplots(figsize=(3.8, 4.2))
        axis.plot([float(row["i"]) for row in rows], [float(row["q"]) for row in rows], ".", markersize=1.5,
                  color="tab:blue", label="received")
        axis.plot([float(row["reference_i"]) for row in rows], [float(row["reference_q"]) for row in rows], "+",
                  markersize=4, color="tab:red", label="reference")
        axis.set_aspect("equal")
        axis.set_xlabel("I")
        axis.set_ylabel("Q")
        axis.set_title(f"EVM constellation, {where}\nmodel, {short(record)}")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2, frameon=False)
        figure.tight_layout()
        file = f"evm_{where.replace(' ', '_')}.png"
        save(figure, images / file)
        written.add(file)
        evm = record.figures.get(("evm", where), {}).get("evm_db")
        reading = f"EVM {number(evm)} dB" if evm is not None else "EVM figure not recorded"
        parts += [f"![EVM constellation at {where}](img/{file})", "",
                  f"{where}, {len(rows)} points, {reading}, model. Run: {record.label()}.", ""]
    for stale in images.glob("evm_*.png"):
        if stale.name not in written:
            stale.unlink()
    return "\n".join(parts)


# document

def datasheet(root, images):
    records = root / "results" / "signoff"
    signoff = read_record(records, MAIN)
    crossed = read_record(records, "crossed")
    drawn = read_record(records, "array_main")
    schematic = read_record(root / "results" / "schematic", MAIN, required=False)
    pending = read_pending(root / "signoff" / "pending")

    corners, rows = rows_of(root / "signoff" / "godohertyarray.toml")
    crossed_corners, crossed_rows = rows_of(root / "signoff" / "crossed.toml")
    array_corners, array_rows = rows_of(root / "signoff" / "array_main.toml")

    text = [
        "<!-- Generated by tools/datasheet.py from results/signoff/ and results/schematic/ (make record, make "
        "datasheet). Do not edit. -->",
        "",
        "# godohertyarray",
        "",
        design_paragraph(root / "README.md"),
        "",
        "## Pins",
        "",
        "Pins of the top subcircuit `godohertyarray` (circuit/godohertyarray.sp). CODEk[n] is the port codek_n.",
        "",
        pin_table(root / "circuit" / "godohertyarray.sp"),
        "## Operating conditions",
        "",
        "The supply and temperature ranges are those of the locked corners.",
        "",
        operating_conditions(corners),
        "The bias start-up time is for IREF on before VDD rises. A reference that rises with VDD makes start-up "
        "longer.",
        "",
        "One code flag decides whether CODE reaches the cells. TEST high or TRSTN low sets it at once, without TCLK, "
        "and terminates RFOUT; the enables then come only from the test rows, which are zero outside them. The flag "
        "clears, and the termination turns off, only at the TCLK edge that ends the exit: seven edges after TEST "
        "falls and four after TRSTN rises with TEST low. The conditions of use are:",
        "",
        "- TCLK runs for at least eight cycles after TEST falls and after every reset, or CODE never reaches the cells.",
        "- TEST and TRSTN change in mission mode only with CODE at zero, and CODE is at zero at the exit's last edge, "
        "because the flag reaches the 40 code gates unbalanced.",
        "- While TCLK runs at 100 MHz or faster the enables change only at TCLK edges, and TRSTN clears the rows at "
        "the next edge with RFOUT terminated.",
        "",
        "A TCLK stopped in test mode leaves the rows as they were, terminated; stopped after TEST falls it leaves every "
        "enable low and RFOUT terminated until it runs the exit. With TCLK stopped, TRSTN clears the rows through a "
        "delay chain 12 ns to 32 ns after it falls (routed, fast and slow corners). The enables have a clear tree of "
        "their own and fall within 16 ps of each other, so the code drivers' offsets set the order of the ways as on "
        "a code step. TRSTN is held low at least 34 ns at power-up and stays high as long between two assertions.",
        "",
        "## Rows at the locked corners",
        "",
        main_tables(rows, corners, signoff, schematic, pending),
        "## Crossed corners",
        "",
        f"Rows of signoff/crossed.toml. Run: {crossed.label()}.",
        "",
        wide_table(crossed_rows, crossed_corners, crossed, lambda row: source(row.bench)),
        "Rows not met:",
        "",
        status_section("crossed", crossed_rows, crossed, pending),
        "## Mismatch",
        "",
        f"Rows with fixed-seed mismatch samples. Extracted: {signoff.label()}.",
        "",
        mismatch_table(rows, signoff, schematic),
        "## Drawn array",
        "",
        f"The row of signoff/array_main.toml, on way 1's extracted array alone. Run: {drawn.label()}.",
        "",
        wide_table(array_rows, array_corners, drawn, lambda row: "extracted layout"),
        "Rows not met:",
        "",
        status_section("array_main", array_rows, drawn, pending),
        "## Plots",
        "",
        "### Output power and efficiency against code",
        "",
        sweep_section(signoff, images),
        "### AM-AM and AM-PM",
        "",
        model_section(signoff, corners, images),
        "### EVM",
        "",
        evm_section(signoff, images),
        "### Layout",
        "",
        "![array_main, the drawn main-way array](img/array_main.png)",
        "",
        "Way 1's array (array_main) as drawn by `make layout`.",
        "",
    ]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    try:
        text = datasheet(ROOT, ROOT / "doc" / "img")
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    out = Path(arguments.out)
    out.write_text(text)
    print(f"datasheet: wrote {out.resolve().relative_to(ROOT) if out.resolve().is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
