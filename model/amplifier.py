"""The amplifier's error model: complex output per code row from the AM-AM and AM-PM tables of one corner."""

import cmath
import math
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import code_table  # noqa: E402

from model import tables  # noqa: E402


def turns_ratios(combiner=ROOT / "circuit" / "combiner.sp"):
    """Voltage ratio k sqrt(Ls/Lp) of each way's transformer, read from the combiner."""
    ratios = {}
    for line in Path(combiner).read_text().splitlines():
        match = re.match(r"\s*xt(\d)\s.*\blp=([\d.]+)p\s+ls=([\d.]+)p\s+k=([\d.]+)", line)
        if match:
            way, primary, secondary, coupling = int(match[1]), float(match[2]), float(match[3]), float(match[4])
            ratios[way] = coupling * math.sqrt(secondary / primary)
    if sorted(ratios) != list(tables.WAYS):
        raise tables.TableError(f"{combiner}: transformers of ways {sorted(ratios)} found, expected 1 to 4")
    return ratios


def way_fraction(way, code, currents):
    """x_k: the share of way k's full tail current that its code turns on, with every cell's own current."""
    full = sum(currents[(way, cell)] for cell in tables.CELLS)
    on = sum(currents[(way, cell)] for cell, bit in zip(tables.CELLS, code_table.bits(code)) if bit)
    return on / full


def drive(codes, currents, ratios):
    """D = sum over ways of n_k x_k: the path parameter along which the tables are interpolated."""
    return sum(ratios[way] * way_fraction(way, code, currents) for way, code in zip(tables.WAYS, codes))


def slopes(x, y):
    """Fritsch-Carlson slopes of a monotone piecewise-cubic (PCHIP) through the points."""
    widths = [b - a for a, b in zip(x, x[1:])]
    secants = [(b - a) / width for a, b, width in zip(y, y[1:], widths)]
    result = [secants[0]]
    for k in range(1, len(x) - 1):
        if secants[k - 1] * secants[k] <= 0:
            result.append(0.0)
        else:
            left, right = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
            result.append((left + right) / (left / secants[k - 1] + right / secants[k]))
    return result + [secants[-1]]


def pchip(x, y, gradient, value):
    """The Hermite cubic through (x, y) with the given slopes, at value; linear beyond the ends."""
    k = min(max(bisect_right(x, value) - 1, 0), len(x) - 2)
    width = x[k + 1] - x[k]
    t = (value - x[k]) / width
    if t < 0 or t > 1:
        end = 0 if t < 0 else k + 1
        return y[end] + gradient[end] * (value - x[end])
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * width * gradient[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * width * gradient[k + 1])


def span_of(x, breaks, value):
    """(first, last) node of the span between the ways' starts that holds value; the end spans run on beyond the ends."""
    edges = [0, *breaks, len(x) - 1]
    for first, last in zip(edges, edges[1:]):
        if value <= x[last]:
            return first, last
    return edges[-2], edges[-1]


def piecewise(x, y, breaks, value):
    """A monotone cubic through the nodes of each span between the ways' starts, which meet at the starts
    with the slopes of their own sides."""
    first, last = span_of(x, breaks, value)
    nodes, values = x[first:last + 1], y[first:last + 1]
    return pchip(nodes, values, slopes(nodes, values), value)


@dataclass(frozen=True)
class Model:
    """Output amplitude and phase against drive through the table codes, and the LO-path noise floor.
    The amplitude is one monotone cubic through every node, and the phase one for each span between
    the ways' starts, where its slope changes."""
    corner: str
    drives: tuple         # D of the table codes, rising
    amplitudes: tuple     # |y| in volts peak into 50 ohm
    phases: tuple         # arg y in radians, unwrapped along the table
    breaks: tuple         # nodes at which a way starts
    currents: dict        # (way, cell) -> tail current in mA of the run's sample
    ratios: dict
    noise_floor_db: float = None

    def output(self, codes):
        """Complex RF output amplitude (V peak into 50 ohm) of a code row."""
        level = drive(codes, self.currents, self.ratios)
        amplitude = piecewise(self.drives, self.amplitudes, (), level)

        # a cubic across a start bends the phase of the span below it by up to 2.6 degrees (ff_cold,
        # m = 0.25), while way 1's compression below m = 0.33 needs the amplitude slope from beyond it
        phase = piecewise(self.drives, self.phases, self.breaks, level)
        return max(amplitude, 0.0) * complex(math.cos(phase), math.sin(phase))

    def pout_dbm(self, codes):
        amplitude = abs(self.output(codes))
        return 10 * math.log10(amplitude ** 2 / 100 / 1e-3) if amplitude > 0 else -200.0


def unwrapped(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        result.append(phase + 2 * math.pi * round((result[-1] - phase) / (2 * math.pi)))
    return result


def fit(walk, noise_floor_db=None, ratios=None, starts=code_table.STARTS):
    """The model of one corner and sample from its walk, fitted on the table codes only."""
    ratios = ratios or turns_ratios()
    nodes = sorted((drive(point.codes, walk.currents, ratios), point) for point in walk.points if not point.held_out)
    drives = tuple(level for level, _ in nodes)
    if any(later <= earlier for earlier, later in zip(drives, drives[1:])):
        raise tables.TableError("the table codes' drives do not rise")
    breaks = tuple(index for index, (_, point) in enumerate(nodes) if point.m in starts[1:])
    if len(breaks) != len(starts) - 1 or breaks[0] < 1 or breaks[-1] > len(nodes) - 2:
        raise tables.TableError(f"the table codes need a node at every way's start {starts[1:]}, inside the table")
    amplitudes = tuple(point.amplitude_v for _, point in nodes)
    phases = tuple(unwrapped([math.radians(point.phase_deg) for _, point in nodes]))
    return Model(walk.corner, drives, amplitudes, phases, breaks, dict(walk.currents), ratios, noise_floor_db)


def wrapped_deg(angle):
    """An angle in degrees brought into -180 to 180."""
    return (angle + 180.0) % 360.0 - 180.0


@dataclass(frozen=True)
class HeldOut:
    """Model less transistors at one held-out code."""
    point: tables.Point
    pout_db: float
    phase_deg: float


def held_out_errors(model, walk):
    errors = []
    for point in walk.points:
        if point.held_out:
            output = model.output(point.codes)
            phase = wrapped_deg(math.degrees(cmath.phase(output)) - point.phase_deg)
            errors.append(HeldOut(point, model.pout_dbm(point.codes) - point.pout_dbm, phase))
    if not errors:
        raise tables.TableError("the walk has no held-out codes")
    return errors


def pout_error_db(errors):
    """The largest output-power difference at the held-out codes, either sign."""
    return max(abs(error.pout_db) for error in errors)


def phase_error_deg(errors):
    """The largest AM-PM difference at the held-out codes, either sign."""
    return max(abs(error.phase_deg) for error in errors)
