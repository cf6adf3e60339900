#!/usr/bin/env python3
"""Writes array_main's extracted netlist with the estimated inductance of its collector buses, a ladder from the centre feed."""

import argparse
import math
import sys
from pathlib import Path

import merge_fingers

BUSES = ("cp", "cn")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "cap_cmim", "cap_rfcmim")
SECTIONS = 4
THICKNESS = 2.0


class LadderError(RuntimeError):
    pass


def strip_inductance(length, width, thickness):
    """Partial self-inductance in nH of a thin flat strip, sizes in mm."""
    return 0.2 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)


def strip_mutual(length, spacing):
    """Mutual inductance in nH of two parallel strips of equal length at a centre spacing, sizes in mm."""
    return 0.2 * length * (math.log(2 * length / spacing) - 1 + spacing / length)


def ladder_values(buses, sections=SECTIONS, thickness=THICKNESS):
    """Inductance and mutual inductance of one section (H), their coupling, and the half length (um)."""
    start, end, feed = buses["start"], buses["end"], buses["feed"]
    width, spacing = buses["width"], buses["spacing"]
    if not (isinstance(sections, int) and sections >= 1):
        raise LadderError(f"sections must be a whole number from 1, not {sections!r}")
    if not start < feed < end or not math.isclose(feed - start, end - feed, rel_tol=1e-6):
        raise LadderError(f"the feed at {feed} um is not the centre of the bus from {start} to {end} um")
    if width <= 0 or thickness <= 0 or spacing <= width:
        raise LadderError(f"strips {width} um wide and {thickness} um thick cannot lie {spacing} um apart")
    half = feed - start
    inductance = strip_inductance(half / 1000, width / 1000, thickness / 1000) * 1e-9
    mutual = strip_mutual(half / 1000, spacing / 1000) * 1e-9
    return {"inductance": inductance / sections, "mutual": mutual / sections, "coupling": mutual / inductance,
            "half": half}


def feed_equivalent(cells, weights):
    """Sections of inductance that the cells see from the feed together, each drawing current by its weight."""
    currents = {}
    for name, index in cells.items():
        for step in range(1, abs(index) + 1):
            key = (index > 0, step)
            currents[key] = currents.get(key, 0.0) + weights[name]
    total = sum(weights[name] for name in cells)
    if total <= 0:
        raise LadderError("the cells' weights add up to nothing")
    return sum(current ** 2 for current in currents.values()) / total ** 2


def node(bus, index):
    """Ladder node: 0 is the feed, negative toward the bus start, positive toward its end."""
    if index == 0:
        return bus
    return f"{bus}_{'left' if index < 0 else 'right'}{abs(index)}"


def position_index(x, buses, sections):
    step = (buses["feed"] - buses["start"]) / sections
    if not buses["start"] - 1e-6 <= x <= buses["end"] + 1e-6:
        raise LadderError(f"position {x} um lies off the bus")
    return round((x - buses["feed"]) / step)


def split_weights(sections):
    """Share of a capacitance spread evenly along the bus, by node, each section's half at either end."""
    weights = {index: 1 / (2 * sections) for index in range(-sections + 1, sections)}
    weights[-sections] = weights[sections] = 1 / (4 * sections)
    return weights


def element_nets(words, number):
    kind = words[0][0].upper()
    if kind == "C":
        if len(words) != 4:
            raise LadderError(f"line {number}: a capacitor needs two nets and a value")
        return words[1:3]
    if kind == "X":
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 2 or nets[-1].lower() not in MODELS:
            raise LadderError(f"line {number}: unknown device {' '.join(words[:2])!r}")
        return nets[:-1]
    raise LadderError(f"line {number}: unknown element {words[0]!r}")


def owner(words, nets, cells, number):
    """The cell a line belongs to, by its instance name (Xq1_u3) or its cell nets (tail_u3), or None."""
    found = set()
    suffix = words[0].rsplit("_", 1)
    if len(suffix) == 2 and words[0][0] in "Xx":
        if suffix[1] in cells:
            found.add(suffix[1])
        elif words[0][1:].lower().startswith(("q1_", "q2_")):
            raise LadderError(f"line {number}: {words[0]} names no cell of the layout")
    for net in nets:
        if net not in BUSES and "_" in net and net.rsplit("_", 1)[1] in cells:
            found.add(net.rsplit("_", 1)[1])
    if len(found) > 1:
        raise LadderError(f"line {number}: {words[0]} belongs to cells {sorted(found)}")
    return found.pop() if found else None


def renamed(words, nets, mapping):
    out = list(words)
    for position, word in enumerate(words[1:1 + len(nets)], start=1):
        if word in mapping:
            out[position] = mapping[word]
    return out


def ladder(text, buses, sections=SECTIONS, thickness=THICKNESS):
    values = ladder_values(buses, sections, thickness)
    cells = {name: position_index(x, buses, sections) for name, x in buses["cells"].items()}
    weights = buses.get("weights", {})
    if set(weights) != set(cells) or any(not weight > 0 for weight in weights.values()):
        raise LadderError("every cell on the bus needs a positive weight")
    seen = feed_equivalent(cells, weights)
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt array_main ")]
    ends = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise LadderError("the netlist holds no single subckt array_main")
    ports = lines[heads[0]].split()[2:]
    if any(bus not in ports for bus in BUSES):
        raise LadderError("cp or cn is not a port of array_main")

    # devices on the buses, anonymous ones counted first to spread them
    parsed, anonymous = [], {bus: [] for bus in BUSES}
    for number, line in enumerate(lines[heads[0] + 1:ends[0]], start=heads[0] + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            parsed.append((line, None, None, None))
            continue
        if words[0].startswith(("+", ".")):
            raise LadderError(f"line {number}: {words[0]!r} is not read")
        nets = element_nets(words, number)
        on = [net for net in nets if net in BUSES]
        cell = owner(words, nets, cells, number) if on else None
        parsed.append((line, words, nets, cell))
        if on and cell is None and words[0][0] in "Xx":
            for bus in set(on):
                anonymous[bus].append(words[0])

    spread = {}
    for bus, names in anonymous.items():
        for order, name in enumerate(names):
            x = buses["start"] + (order + 0.5) / len(names) * (buses["end"] - buses["start"])
            spread[(name, bus)] = position_index(x, buses, sections)

    # each line moved onto its ladder node
    body, landed = [], {bus: set() for bus in BUSES}
    for line, words, nets, cell in parsed:
        if words is None or not any(net in BUSES for net in nets):
            body.append(line)
            continue
        if cell is not None:
            mapping = {bus: node(bus, cells[cell]) for bus in BUSES}
            if words[0][0] in "Xx":
                for bus in BUSES:
                    if bus in nets:
                        landed[bus].add(cell)
            body.append(" ".join(renamed(words, nets, mapping)))
        elif words[0][0] in "Xx":
            mapping = {bus: node(bus, spread[(words[0], bus)]) for bus in BUSES if bus in nets}
            body.append(" ".join(renamed(words, nets, mapping)))
        else:
            try:
                capacitance = merge_fingers.value(words[3])
            except merge_fingers.NetlistError:
                raise LadderError(f"{words[0]}: unparsed value {words[3]!r}") from None
            for index, weight in sorted(split_weights(sections).items()):
                mapping = {bus: node(bus, index) for bus in BUSES}
                parts = renamed(words, nets, mapping)
                parts[0] = f"{words[0]}_{index + sections}"
                parts[3] = f"{capacitance * weight:.6g}"
                body.append(" ".join(parts))

    for bus in BUSES:
        missing = sorted(set(cells) - landed[bus])
        if missing:
            raise LadderError(f"no collector device of cells {missing} on {bus}")

    # the ladder itself, from the feed out to both ends
    note = [
        "* collector bus inductance: estimated from the strip's geometry, not extracted",
        "* L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) nH and M = 0.2 l (ln(2l/d) - 1 + d/l) nH, l w t d in mm",
        f"* half length {values['half']:.2f} um, w {buses['width']:g} um, t {thickness:g} um, d {buses['spacing']:g} um,"
        f" {sections} sections a half",
        f"* per section L {values['inductance'] * 1e12:.2f} pH, M {values['mutual'] * 1e12:.2f} pH,"
        f" K {values['coupling']:.4f}",
        f"* at full code the cells see {seen:.3f} sections from the feed: L {seen * values['inductance'] * 1e12:.2f} pH"
        f" and M {seen * values['mutual'] * 1e12:.2f} pH a bus",
        "* devices on cp or cn with a cell name sit at that cell's node; the wiring capacitance and the",
        "* unnamed devices on the buses are spread evenly along them",
    ]
    elements = []
    for side in (-1, 1):
        for step in range(1, sections + 1):
            for bus in BUSES:
                elements.append(f"L{node(bus, side * step)} {node(bus, side * (step - 1))} {node(bus, side * step)}"
                                f" {values['inductance']:.6g}")
            elements.append(f"K{'left' if side < 0 else 'right'}{step} L{node('cp', side * step)}"
                            f" L{node('cn', side * step)} {values['coupling']:.6g}")
    return "\n".join(lines[:heads[0] + 1] + body + note + elements + lines[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        sys.exit(f"bus_ladder: {arguments.netlist} is missing")
    import layout_array_main
    try:
        sys.stdout.write(ladder(arguments.netlist.read_text(), layout_array_main.collector_buses()))
    except LadderError as error:
        sys.exit(f"bus_ladder: {arguments.netlist}: {error}")


if __name__ == "__main__":
    main()
