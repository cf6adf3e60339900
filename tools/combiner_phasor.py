#!/usr/bin/env python3
"""Phasor model of the series Doherty combiner at 29.5 GHz with current-source ways.

Every way is a differential current of amplitude (2/pi) I_tail times its code fraction,
with its LO phase, into a primary tuned by its array and tuning capacitance. The
secondaries are in series from RFOUT (way 1) down to VSS (way 4), with a shunt capacitor
at each of the three junctions. Windings are lumped L and K with a series R of
omega L / Q, as in circuit/transformer.sp.
"""

import argparse
import itertools
import math

import numpy as np

FREQUENCY = 29.5e9
OMEGA = 2 * math.pi * FREQUENCY
Q = 12.0
LOAD = 50.0
VCC = 1.0

# way 1 to way 4
ARRAY_SIDE_CAP = [90e-15, 130e-15, 90e-15, 50e-15]
LO_PHASE_DEG = [0.0, 90.0, 180.0, 270.0]
AMPLITUDES = [1.0, 0.75, 0.5, 0.375, 0.3, 0.25]

PLAN = {
    "lp": [215e-12, 145e-12, 215e-12, 430e-12],
    "ls": [325e-12, 685e-12, 760e-12, 710e-12],
    "k": [0.41, 0.46, 0.54, 0.79],
    "shunt": [108e-15, 108e-15, 108e-15],
    "tail": [30e-3, 45e-3, 30e-3, 15e-3],
    "start": [0.0, 0.33, 0.5, 0.75],
    "dots": [1, 1, 1, 1],
}

# circuit/combiner.sp as drawn, with the way currents and starts of benches/combiner.sp
FINAL = {
    "lp": [445e-12, 125e-12, 160e-12, 275e-12],
    "ls": [430e-12, 735e-12, 960e-12, 745e-12],
    "k": [0.61, 0.52, 0.66, 0.80],
    "shunt": [111e-15, 81e-15, 60e-15],
    "tail": [26e-3, 48e-3, 29e-3, 14.5e-3],
    "start": [0.0, 0.30, 0.58, 0.73],
    "dots": [1, 1, 1, 1],
}

# rfout_term off at 29.5 GHz, small signal at zero bias (1.14 kohm in parallel with 32 fF)
TERMINATION_OFF = 1 / 1140 + 1j * OMEGA * 31.9e-15


def tuning_cap(lp, array_side_cap):
    """Differential capacitor that resonates lp with the array's own side capacitance."""
    return 1 / (OMEGA**2 * lp) - array_side_cap / 2


def code_fraction(m, start):
    return max(0.0, (m - start) / (1 - start))


def solve(design, m, load="rl", termination=None):
    """Node voltages of the combiner at amplitude m; load is 'rl', 'open' or 'rl+off'.

    termination is a complex admittance added at RFOUT (the RFOUT termination, on or off).
    """
    names = ["out", "a", "b", "c"] + [f"{side}{way}" for way in range(4) for side in "pn"]
    index = {name: position for position, name in enumerate(names)}
    nodes = len(names)
    branches = 8
    size = nodes + branches
    matrix = np.zeros((size, size), complex)
    source = np.zeros(size, complex)

    def admittance(first, second, value):
        for node, sign in ((first, 1), (second, -1)):
            if node is None:
                continue
            matrix[index[node], index[node]] += value
            other = second if sign == 1 else first
            if other is not None:
                matrix[index[node], index[other]] -= value

    def inject(node, current):
        source[index[node]] += current

    # load and termination at RFOUT
    if load == "rl":
        admittance("out", None, 1 / LOAD)
    if termination is not None:
        admittance("out", None, termination)

    # shunt capacitors, finite Q ignored
    for node, value in zip(("a", "b", "c"), design["shunt"]):
        admittance(node, None, 1j * OMEGA * value)

    # primaries: tuning and array capacitance, current drive
    chain = [("out", "a"), ("a", "b"), ("b", "c"), ("c", None)]
    for way in range(4):
        p, n = f"p{way}", f"n{way}"
        lp = design["lp"][way]
        tune = design.get("ctune", [tuning_cap(l, c) for l, c in zip(design["lp"], ARRAY_SIDE_CAP)])[way]
        admittance(p, n, 1j * OMEGA * tune)
        admittance(p, None, 1j * OMEGA * ARRAY_SIDE_CAP[way])
        admittance(n, None, 1j * OMEGA * ARRAY_SIDE_CAP[way])
        amplitude = (2 / math.pi) * design["tail"][way] * code_fraction(m, design["start"][way])
        current = amplitude * np.exp(1j * math.radians(LO_PHASE_DEG[way]))
        inject(p, current)
        inject(n, -current)

        # coupled windings: v = (R + j w L) i + j w M i_other
        ls, coupling = design["ls"][way], design["k"][way]
        mutual = design["dots"][way] * coupling * math.sqrt(lp * ls)
        primary, secondary = nodes + 2 * way, nodes + 2 * way + 1
        windings = [(primary, p, n, lp), (secondary, chain[way][0], chain[way][1], ls)]
        for row, top, bottom, inductance in windings:
            matrix[index[top], row] += 1
            matrix[row, index[top]] += 1
            if bottom is not None:
                matrix[index[bottom], row] -= 1
                matrix[row, index[bottom]] -= 1
            matrix[row, row] -= OMEGA * inductance / Q + 1j * OMEGA * inductance
        matrix[primary, secondary] -= 1j * OMEGA * mutual
        matrix[secondary, primary] -= 1j * OMEGA * mutual

    solution = np.linalg.solve(matrix, source)
    voltage = {name: solution[index[name]] for name in names}
    swings, powers = [], []
    for way in range(4):
        differential = voltage[f"p{way}"] - voltage[f"n{way}"]
        amplitude = (2 / math.pi) * design["tail"][way] * code_fraction(m, design["start"][way])
        current = amplitude * np.exp(1j * math.radians(LO_PHASE_DEG[way]))
        swings.append(abs(differential))
        powers.append(0.5 * (differential * np.conj(current)).real)
    output = 0.5 * abs(voltage["out"]) ** 2 / LOAD if load == "rl" else 0.0
    supply = VCC * sum(t * code_fraction(m, s) for t, s in zip(design["tail"], design["start"]))
    return {"pout": output, "ways": powers, "swings": swings, "supply": supply, "vout": voltage["out"]}


def dbm(power):
    return 10 * math.log10(power / 1e-3) if power > 0 else float("-inf")


def report(design, amplitudes=AMPLITUDES, termination=None):
    full = solve(design, 1.0, termination=termination)["pout"]
    print("    m  pout_dbm  backoff_db  comb_pct  coll_pct  swing_v (way 1..4)  way_mw (1..4)")
    for m in amplitudes:
        result = solve(design, m, termination=termination)
        combiner = result["pout"] / sum(result["ways"]) * 100
        collector = result["pout"] / result["supply"] * 100
        swings = " ".join(f"{v:5.2f}" for v in result["swings"])
        ways = " ".join(f"{p * 1e3:6.2f}" for p in result["ways"])
        print(f"{m:5.3f}  {dbm(result['pout']):8.2f}  {dbm(full) - dbm(result['pout']):10.2f}"
              f"  {combiner:8.1f}  {collector:8.1f}  {swings}  {ways}")


def backoff_efficiency(design, depth=11.5, termination=None):
    """Collector efficiency interpolated at exactly depth dB below full code (fine sweep of m)."""
    full = dbm(solve(design, 1.0, termination=termination)["pout"])
    previous = None
    for m in np.linspace(0.05, 1.0, 400):
        result = solve(design, m, termination=termination)
        point = (dbm(result["pout"]) - full, result["pout"] / result["supply"])
        if previous and previous[0] <= -depth <= point[0]:
            share = (-depth - previous[0]) / (point[0] - previous[0])
            return previous[1] + share * (point[1] - previous[1]), m
        previous = point
    return float("nan"), float("nan")


def cmim_side(capacitance):
    """Side of a square cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of edge."""
    femto = capacitance * 1e15
    return (-0.16 + math.sqrt(0.16**2 + 6 * femto)) / 3


def dot_search(design):
    """Every dot pattern with way 1 fixed, ranked by combiner efficiency at full code."""
    rows = []
    for dots in itertools.product([1, -1], repeat=3):
        trial = dict(design, dots=[1, *dots])
        result = solve(trial, 1.0)
        rows.append((result["pout"] / sum(result["ways"]), [1, *dots], min(result["ways"])))
    for efficiency, dots, weakest in sorted(rows, reverse=True):
        print(f"dots {dots}: combiner {efficiency * 100:6.1f}%, least way power {weakest * 1e3:6.2f} mW")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plan", action="store_true", help="the starting values instead of the final ones")
    parser.add_argument("--dots", action="store_true", help="rank the winding dot patterns")
    arguments = parser.parse_args()
    design = PLAN if arguments.plan else FINAL
    if arguments.dots:
        dot_search(design)
    report(design, termination=TERMINATION_OFF)
    efficiency, m = backoff_efficiency(design, termination=TERMINATION_OFF)
    print(f"collector efficiency 11.5 dB below full: {efficiency * 100:.1f}% at m {m:.3f}")
    for way, (lp, side_cap) in enumerate(zip(design["lp"], ARRAY_SIDE_CAP), 1):
        tune = tuning_cap(lp, side_cap)
        print(f"way {way} tuning {tune * 1e15:6.1f} fF, cap_cmim side {cmim_side(tune):5.2f} um")
    for node, value in zip("abc", design["shunt"]):
        print(f"shunt at {node} {value * 1e15:6.1f} fF, cap_cmim side {cmim_side(value):5.2f} um")


if __name__ == "__main__":
    main()
