#!/usr/bin/env python3
"""Writes the CODE stimulus of the whole-amplifier benches (benches/codes/*.sp) from the Doherty code table."""

import argparse
import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LO_PERIOD_NS = 1 / 29.5


def lo_periods(count):
    """A time in ns from a number of LO periods."""
    return count * LO_PERIOD_NS


# every stimulus corner falls an eighth of a period after an i edge, midway between the lo's 8 ps
# edges: ngspice restarts with a tiny step at a corner, and one on an lo edge stopped the sweep
# bench with a time step too small. states last whole periods and edges 1.5 periods (51 ps)
EDGE_PS = 1e3 * lo_periods(1.5)
FIRST_NS = lo_periods(35.125)

# (amplitude m, state length in ns); the pa bench brackets 11.5 dB back-off with m = 4/16 to 6/16,
# then steps zero to full and back with the code skew in the other order. a code reaches the cells
# 0.55 ns (ff_cold) to 0.85 ns (ss_hot, way 1) after its edge, through the sequencer, the drivers and
# their lags, and they settle 0.2 to 0.3 ns later, so a pa state is read over its last 6 of 40
# periods and a sweep row over its last 6 of 32 (tt only)
SCHEDULES = {
    "pa": [(0.0, FIRST_NS)] + [(m, lo_periods(40)) for m in (4 / 16, 5 / 16, 6 / 16, 1.0, 0.0)]
          + [(m, lo_periods(24)) for m in (1.0, 0.0)],
    "sweep": [(0.0, FIRST_NS)] + [(index / 16, lo_periods(32)) for index in range(1, 17)],
    "idle": [(0.0, lo_periods(9.125)), (1.0, lo_periods(110))],
}

# the lo_zero bench holds zero code for 44 periods (1.5 ns) and reads its last 6; the zero-code
# output is steady from about 0.9 ns, once the mission clock's burst has cleared the code flag
SCHEDULES["lo_zero"] = [(0.0, lo_periods(44.125))]

# the model walk's state marker lags its code edges by 12 periods (0.41 ns), so each code is read
# 28 to 34 periods after its edge while its state lasts 22. the next code's gates start to move
# within 0.2 ns of its edge, so the lag suits only small steps. the walk read within 0.03 dB and
# 0.23 deg of an unlagged one at tt (0.13 dB at m = 0.165, which now follows a smaller step), while
# in pa, whose steps run from zero to full, it read the full state's VCC power 4 % low and its VDD
# power, which the drivers raise for 0.6 ns after an edge, 13 % high, so pa's states are not lagged
MARKER_LAG_NS = lo_periods(12)
FIRST_LAGGED_NS = lo_periods(27.125)

# code steps recorded by make steps: every table row up and down, way 1's binary carries both
# ways, and a seeded stream of table codes. a state lasts 23 lo periods, the modulator's code
# sample of about 0.78 ns
STEP_PERIODS = 23
STREAM_SEED = 2026
STREAM_STATES = 30


def steps_schedules():
    def held(levels, first=35):
        return [(levels[0], lo_periods(first + 0.125))] + [(m, lo_periods(STEP_PERIODS)) for m in levels[1:]]

    rows = [index / 16 for index in range(17)]
    carries = []
    for value in range(8, 64, 8):
        carries += [(value - 1) / 63, value / 63, (value - 1) / 63]
    generator = random.Random(STREAM_SEED)
    stream = [0.0] + [generator.randrange(64) / 63 for _ in range(STREAM_STATES - 1)]
    return {
        "steps_up": held(rows),
        "steps_down": held(rows[::-1]),
        "steps_carry": held([0.0] + carries),
        "steps_stream": held(stream),
    }


SCHEDULES.update(steps_schedules())

# the vcc_step bench raises each way in turn to code 8 and keeps it there, so a dead way shows no
# step in VCC current. a state lasts 36 lo periods and is read over its last 6, as in pa
VCC_STEP_ROWS = [(0, 0, 0, 0), (8, 0, 0, 0), (8, 8, 0, 0), (8, 8, 8, 0), (8, 8, 8, 8)]
VCC_STEP_SCHEDULE = [(None, lo_periods(24.125))] + [(None, lo_periods(36))] * 4

# test sequence clock. the rtl has no timing, so the clock is not uniform: each step's 16 cycles
# have a length of their own. every tclk and marker corner sits on the grid of quarter lo periods
# offset by an eighth, midway between lo edges, and each clock edge takes one quarter period.
# the first two edges synchronise TEST, the third turns the termination on and four more pass the
# entry wait, so the eighth loads step 1. way 1's start and full steps, where the detectors are also
# read, get 11 quarters a cycle (1.49 ns), so the ten-period window starts 1.15 ns after the loading
# edge. the start steps of ways 2 to 4 follow the step down from a full row, and VTAIL's loop takes
# about 2 ns to settle from that step (1.3 mA of VCC current still to go at 1.4 ns at ss_hot), so
# they get 15 (2.03 ns). the code-8 steps get 10 (1.36 ns: 0.1 ns for the row to reach the drivers,
# up to 0.7 ns through the drivers and way 1's lag, and 0.3 ns for the current to settle before the
# last 6 periods are read), and the others 2 (0.27 ns), still twice the
# tanks' 0.13 ns time constant. a tester holds each row for microseconds, so only the bench needs this
QUARTER_NS = LO_PERIOD_NS / 4
TEST_FIRST_QUARTER = 47
TEST_ENTRY_EDGES = 7
TEST_ENTRY_CYCLE = 6
TEST_HOLD_CYCLES = 16
TEST_CYCLES = (11, 10, 2, 11, 15, 10, 2, 2, 15, 10, 2, 2, 15, 10, 2, 2)
TEST_LENGTHS = tuple(TEST_HOLD_CYCLES * cycle * QUARTER_NS for cycle in TEST_CYCLES)

# the run stops at the end of step 14: way 4's unary and full rows add no figure, because every
# full level is read in step 4, and the run must stay within 10 minutes of cpu
TEST_RUN_STEPS = 14


def grid(quarter):
    """Time in ns of a stimulus corner, an eighth of a period off the lo's i edges."""
    return (quarter + 0.5) * QUARTER_NS


def pwl(levels, lengths, high=None):
    """PWL points holding each level for its length, with EDGE_PS edges at the boundaries; high names a logic 1."""
    value = (lambda level: high if level else "0") if high else str
    points, time = [(0.0, value(levels[0]))], 0.0
    for previous, level, length in zip(levels, levels[1:], lengths):
        time += length
        if level != previous:
            points += [(time, value(previous)), (time + EDGE_PS * 1e-3, value(level))]
    return " ".join(f"{moment:.4f}n {value}" for moment, value in points)


# code and marker edges are tanh steps with EDGE_PS from 10 % to 90 %, centred where a PWL ramp
# would be, because a PWL corner is a breakpoint: the step into full code at a corner stopped pa
# with a time step too small in way 1's VTAIL replica at tt
EDGE_TAU_PS = EDGE_PS / (2 * math.atanh(0.8))


def smooth(levels, lengths, scale=None):
    """A B-source expression holding each level for its length, with tanh edges at the boundaries;
    scale names the level of a logic 1."""
    terms, time = [f"{levels[0]}"], 0.0
    for previous, level, length in zip(levels, levels[1:], lengths):
        time += length
        if level != previous:
            centre = time + EDGE_PS * 1e-3 / 2
            terms.append(f"{level - previous:+d}*0.5*(1+tanh((time-{centre:.5f}e-9)/{EDGE_TAU_PS:.4f}e-12))")
    body = "\n+ ".join(" ".join(terms[index:index + 3]) for index in range(0, len(terms), 3))
    return f"{scale}*({body})" if scale else f"({body})"


def stimulus_lines(schedule, starts=code_table.STARTS, rows=None, lag_ns=0.0):
    """Subcircuit bench_codes holding each (m, length) of the schedule, with its state marker lagging
    the code edges by lag_ns; rows replace the table's codes where a state is not a table row."""
    lengths = [length for _, length in schedule]
    marker_lengths = [lengths[0] + lag_ns, *lengths[1:]]
    rows = rows or [code_table.code(m, starts) for m, _ in schedule]
    ports = " ".join(f"code{way}_{bit}" for way in range(1, 5) for bit in range(10))
    lines = [f".subckt bench_codes {ports} state vss"]
    for way in range(4):
        for bit in range(10):
            levels = [code_table.bits(row[way])[bit] for row in rows]
            lines.append(f"b{way + 1}_{bit} code{way + 1}_{bit} vss v = {smooth(levels, lengths, 'vdd12')}")
    lines.append(f"bstate state vss v = {smooth(list(range(len(schedule))), marker_lengths)}")
    lines.append(".ends bench_codes")
    return lines


def state_middles(schedule):
    """The middle of every state. States after the first last whole periods, so their middles fall on
    the stimulus grid, midway between lo edges, where a breakpoint cannot stop the run."""
    middles, time = [], 0.0
    for _, length in schedule:
        middles.append(time + length / 2)
        time += length
    return middles


def half_time(schedule):
    """The middle of the state that holds the run's midpoint, where no code changes."""
    total = sum(length for _, length in schedule)
    time = 0.0
    for (_, length), middle in zip(schedule, state_middles(schedule)):
        if time + length >= total / 2:
            return middle
        time += length
    return time


def deck_text(bench, starts=code_table.STARTS):
    if bench == "vcc_step":
        schedule, rows = VCC_STEP_SCHEDULE, VCC_STEP_ROWS
    else:
        schedule = SCHEDULES[bench]
        rows = [code_table.code(m, starts) for m, _ in schedule]
    lines = [
        f"* generated by tools/bench_codes.py from the code table (starts {', '.join(f'{value:g}' for value in starts)}); do not edit",
        f"* states: " + ", ".join(f"{index} " + (f"m={m:.4f} " if m is not None else "") + f"codes {'/'.join(map(str, row))} for {length:.4f} ns"
                                  for index, ((m, length), row) in enumerate(zip(schedule, rows))),
        f".csparam run_stop={sum(length for _, length in schedule) * 1e-9:.4e}",
        f".param run_half={half_time(schedule) * 1e-9:.6e}",
        *(f".param state{index}_mid={moment * 1e-9:.6e}" for index, moment in enumerate(state_middles(schedule)) if index),
        *stimulus_lines(schedule, starts, rows),
    ]
    return "\n".join(lines) + "\n"


def continued(points, per_line=8):
    return "\n".join("+ " + " ".join(points[index:index + per_line]) for index in range(0, len(points), per_line))


def cycle_quarters():
    """(first quarter, quarters) of every tclk cycle: the entry edges, then each step's cycles."""
    cycles = [TEST_ENTRY_CYCLE] * TEST_ENTRY_EDGES
    for length in TEST_CYCLES:
        cycles += [length] * TEST_HOLD_CYCLES
    firsts, quarter = [], TEST_FIRST_QUARTER
    for length in cycles:
        firsts.append(quarter)
        quarter += length
    return list(zip(firsts, cycles)), quarter


def step_starts():
    """Corner time in ns at which each test step's loading edge begins, and the end of the last."""
    cycles, end = cycle_quarters()
    loading = [first for first, _ in cycles[TEST_ENTRY_EDGES::TEST_HOLD_CYCLES]]
    return [grid(quarter) for quarter in loading + [end]]


def clock_points():
    """TCLK PWL points: one quarter period up, high, one quarter down and low for every cycle."""
    points = ["0n 0"]
    for first, length in cycle_quarters()[0]:
        high = max(0, length // 2 - 1)
        for quarter, level in ((first, "0"), (first + 1, "{vdd12}"), (first + 1 + high, "{vdd12}"),
                               (first + 2 + high, "0")):
            point = f"{grid(quarter):.4f}n {level}"
            if point != points[-1]:
                points.append(point)
    return points


# normal mode: the sequencer's code flag, set while TRSTN is low, clears only at the tclk edge that
# ends the exit after reset, so the normal-mode benches clock a burst of twelve cycles after TRSTN
# rises at 0.26 ns, one lo period a cycle, and hold TCLK low from 0.72 ns
MISSION_CLOCK_FIRST_QUARTER = 36
MISSION_CLOCK_CYCLES = 12
MISSION_CLOCK_QUARTERS = 4


def mission_clock_text():
    points = ["0n 0"]
    for cycle in range(MISSION_CLOCK_CYCLES):
        first = MISSION_CLOCK_FIRST_QUARTER + cycle * MISSION_CLOCK_QUARTERS
        for quarter, level in ((first, "0"), (first + 1, "{vdd12}"), (first + 2, "{vdd12}"), (first + 3, "0")):
            points.append(f"{grid(quarter):.4f}n {level}")
    lines = [
        "* generated by tools/bench_codes.py; do not edit",
        ".subckt mission_clock tclk vss",
        "vclock source vss pwl(", continued(points), "+ )",
        "rclock source tclk 50",
        ".ends mission_clock",
    ]
    return "\n".join(lines) + "\n"


def testmode_text(starts=code_table.STARTS):
    rows = code_table.test_rows(starts)
    loading = step_starts()
    marker = pwl(list(range(len(TEST_LENGTHS) + 1)), [loading[0], *TEST_LENGTHS]).split()
    marker = [f"{moment} {level}" for moment, level in zip(marker[::2], marker[1::2])]
    ports = " ".join(f"code{way}_{bit}" for way in range(1, 5) for bit in range(10))
    steps = ", ".join(f"{index} way {way} {code_table.STEP_NAMES[step - 1]} codes {'/'.join(map(str, codes))} for {length:.3f} ns"
                      for index, ((way, step, _, codes), length) in enumerate(zip(rows, TEST_LENGTHS), start=1))
    lines = [
        f"* generated by tools/bench_codes.py from the code table (starts {', '.join(f'{value:g}' for value in starts)}); do not edit",
        f"* state 0 is reset, synchronisation and entry, state n is step n from the TCLK edge that loads it: {steps}",
        f".csparam test_stop={loading[TEST_RUN_STEPS] * 1e-9:.4e}",
        "",
        "* codes held low, because test mode ignores them",
        f".subckt bench_codes {ports} state vss",
        *(f"v{way}_{bit} code{way}_{bit} vss 0" for way in range(1, 5) for bit in range(10)),
        "vstate state vss pwl(", continued(marker), "+ )",
        ".ends bench_codes",
        "",
        ".subckt test_clock tclk vss",
        "vclock source vss pwl(", continued(clock_points()), "+ )",
        "rclock source tclk 50",
        ".ends test_clock",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "benches" / "codes"))
    parser.add_argument("--starts", default=",".join(f"{value:g}" for value in code_table.STARTS))
    arguments = parser.parse_args()
    try:
        starts = code_table.check_starts(arguments.starts.split(","))
    except ValueError as error:
        sys.exit(f"bench_codes: {error}")
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in [*SCHEDULES, "vcc_step"]:
        (folder / f"{bench}.sp").write_text(deck_text(bench, starts))
    (folder / "testmode.sp").write_text(testmode_text(starts))
    (folder / "mission_clock.sp").write_text(mission_clock_text())


if __name__ == "__main__":
    main()
