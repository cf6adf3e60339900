"""Waveform measurements shared by the bench post scripts: states, fundamental power, efficiency."""

import math
import os
import sys
from pathlib import Path

F0 = 29.5e9
LOAD_OHM = 50.0


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: time and the named vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {header}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from error
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 3:
        raise MeasureError(f"{path}: too few samples")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise MeasureError(f"{path}: time does not rise")
    return columns


def states(time, marker):
    """(index, start, end) of each run of a constant, whole-numbered state marker."""
    spans, start = [], 0
    for position in range(1, len(time) + 1):
        if position == len(time) or round(marker[position]) != round(marker[start]):
            spans.append((round(marker[start]), time[start], time[position - 1]))
            start = position
    return spans


def window(end, periods, frequency=F0):
    """The last whole number of LO periods before end."""
    return end - periods / frequency, end


def _integrate(time, values, start, stop, weight):
    """Trapezoidal integral of values * weight(t) over [start, stop], with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    points = [(start, _at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, _at(time, values, stop)))
    total = 0.0
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        total += 0.5 * (v1 * weight(t1) + v2 * weight(t2)) * (t2 - t1)
    return total


def _at(time, values, instant):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def average(time, values, start, stop):
    return _integrate(time, values, start, stop, lambda t: 1.0) / (stop - start)


def fundamental(time, values, start, stop, frequency=F0):
    """Peak amplitude and phase (rad) of the component at frequency over [start, stop]."""
    omega = 2 * math.pi * frequency
    span = stop - start
    inphase = 2 / span * _integrate(time, values, start, stop, lambda t: math.cos(omega * t))
    quadrature = 2 / span * _integrate(time, values, start, stop, lambda t: math.sin(omega * t))
    return math.hypot(inphase, quadrature), math.atan2(-quadrature, inphase)


def extreme(time, values, start, stop, pick):
    """max or min (pick) of the samples within [start, stop]."""
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    return pick(inside)


def fundamental_fraction_pct(amplitude, current):
    """A differential pair's fundamental current amplitude as a share of a square wave's, 2/pi of its tail."""
    if current <= 0:
        raise MeasureError(f"tail current {current:.4g} A is not positive")
    return 100 * amplitude / (2 / math.pi * current)


def load_phase_deg(voltage_phase, current_phase):
    """How far a collector's voltage stands from antiphase with the current it sinks, in degrees within +-180."""
    offset = math.degrees(voltage_phase - current_phase) - 180.0
    return (offset + 180.0) % 360.0 - 180.0


def power_dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        return -200.0
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def collector_efficiency_pct(amplitude, collector_w, load=LOAD_OHM):
    """Output power of a fundamental of this peak amplitude over the collector supply power, in %."""
    return 100 * (amplitude ** 2 / (2 * load)) / collector_w if collector_w > 0 else 0.0


def interpolate_at(points, target):
    """Linear interpolation of (x, y) pairs at x = target between the two bracketing points; None if none bracket."""
    ordered = sorted(points)
    for (x1, y1), (x2, y2) in zip(ordered, ordered[1:]):
        if x1 <= target <= x2 and x2 > x1:
            return y1 + (y2 - y1) * (target - x1) / (x2 - x1)
    return None


def min_step(levels):
    """Smallest rise between successive entries, in their own unit (negative where one falls)."""
    if len(levels) < 2:
        raise MeasureError("a step needs two levels")
    return min(later - earlier for earlier, later in zip(levels, levels[1:]))


def emit(name, value):
    print(f"{name} = {value:.6g}")


def report(record, names, figures, bench):
    """Reads the run's record, prints every figure, and exits non-zero with the reason when it can't."""
    try:
        columns = read_columns(run_folder() / record, names)
        for name, value in figures(columns).items():
            emit(name, value)
    except MeasureError as error:
        sys.exit(f"{bench} post: {error}")
