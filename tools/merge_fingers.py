#!/usr/bin/env python3
"""Writes an extracted netlist with each MOS's parallel fingers as one multi-finger device and selft=0 on every npn13G2."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unparsed value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def parameters(words, number):
    result = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {number}: {word!r} is not a parameter")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    return result


def merged(fingers):
    """One device line for fingers [(name, drain, gate, source, bulk, model, params)] that share every net."""
    name, drain, gate, source, bulk, model, first = fingers[0]
    fixed = {key: text for key, text in first.items() if key not in SUMMED}
    for finger in fingers[1:]:
        others = {key: text for key, text in finger[6].items() if key not in SUMMED}
        if others != fixed:
            raise NetlistError(f"{name} and {finger[0]} differ in {sorted(set(others.items()) ^ set(fixed.items()))}")
    totals = {key: sum(value(finger[6][key]) for finger in fingers) for key in SUMMED if key in first}
    if "w" not in totals:
        raise NetlistError(f"{name} has no w")
    words = [f"{key}={totals[key]:.6g}" for key in SUMMED if key in totals]
    words += [f"{key}={text}" for key, text in fixed.items() if key != "ng"]
    count = sum(int(value(finger[6].get("ng", "1"))) for finger in fingers)
    return f"{name} {drain} {gate} {source} {bulk} {model} " + " ".join(words) + f" ng={count}"


def merge(text):
    lines, groups, order = [], {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "C", "c")):
            lines.append(line)
            continue
        if words[0].startswith("+"):
            raise NetlistError(f"line {number}: continued lines are not read")
        if not words[0][0] in "Xx":
            raise NetlistError(f"line {number}: unknown element {words[0]!r}")
        model = next((word for word in words[1:] if "=" not in word and word.lower() in MOS_MODELS + ("npn13g2",)), None)
        if model and model.lower() in MOS_MODELS:
            if len(words) < 6 or words[5].lower() != model.lower():
                raise NetlistError(f"line {number}: a MOS needs drain, gate, source and bulk")
            name, drain, gate, source, bulk = words[:5]
            key = (frozenset((drain, source)), gate, bulk, model.lower())
            if key not in groups:
                groups[key] = []
                order.append(key)
                lines.append(key)
            groups[key].append((name, drain, gate, source, bulk, model, parameters(words[6:], number)))
        elif model and model.lower() == "npn13g2":
            given = parameters(words[words.index(model) + 1:], number)
            lines.append(line if "selft" in given else f"{line} selft=0")
        else:
            lines.append(line)
    return "\n".join(merged(groups[item]) if isinstance(item, tuple) else item for item in lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        sys.exit(f"merge_fingers: {arguments.netlist} is missing")
    try:
        sys.stdout.write(merge(arguments.netlist.read_text()))
    except NetlistError as error:
        sys.exit(f"merge_fingers: {arguments.netlist}: {error}")


if __name__ == "__main__":
    main()
