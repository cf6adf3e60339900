"""Noise floor of the LO path (source, lo_buffer, base tank, cell input) from .noise at the corner.

ngspice has no periodic noise analysis, so the floor is an estimate: the buffer's noise at its
quiescent point, taken at f0 on way 1's base bus, is read as phase noise of the switching pairs,
which pass the zero crossings of the base drive and limit its amplitude."""

import math
from pathlib import Path

from model import tables

F0 = 29.5e9
BANDWIDTH_HZ = 300e6
POINTS = 7

DECK = """godohertyarray model, lo path noise at {corner}
.include {header}
.include {netlist}
vvcc vcc 0 {{vdd}}
vvdd vdd 0 {{vdd12}}
iiref vdd iref 100u
riref vdd iref 200k
xbias iref vtail1 vtail2 vtail3 vtail4 b1p b1n vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror
rbuffer ibamp 0 20k

* the lo pins from the 50 ohm source at their common level, the code lines high
vlip sip 0 dc {{vdd12}} ac 1
vlin sin 0 dc {{vdd12}}
rlip sip loip 50
rlin sin loin 50
vgate gate 0 {{vdd12}}
xlo1 loip loin b1p b1n vdd 0 lo_buffer nx=1 scale=1.7
xbt1 b1p b1n vbase base_tank l=330p
xa1 vcc vcc b1p b1n gate gate gate gate gate gate gate gate gate gate 0 0 0 0 0 0 0 0 0 0 vtail1 0 array_main

.control
noise v(b1p,b1n) vlip lin {points} {low} {high}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
"""


def read_density(path):
    """(frequencies in Hz, output noise density in V/sqrt(Hz)) from the noise run's wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise tables.TableError(f"{path}: {error}") from error
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise tables.TableError(f"{path}: not a noise spectrum")
    frequencies, densities = [], []
    for number, line in enumerate(lines[1:], start=2):
        try:
            frequency, density = (float(word) for word in line.split())
        except ValueError:
            raise tables.TableError(f"{path}:{number}: unparsed line {line!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or density <= 0:
            raise tables.TableError(f"{path}:{number}: density {density} at {frequency} Hz is not a positive number")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise tables.TableError(f"{path}: {len(frequencies)} points, frequencies must rise over at least two")
    return frequencies, densities


def density_v(env):
    """The output noise density on way 1's base bus across the signal band around f0."""
    deck = DECK.format(corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       points=POINTS, low=F0 - BANDWIDTH_HZ / 2, high=F0 + BANDWIDTH_HZ / 2)
    folder = Path(env["SIGNOFF_DIR"])
    tables.run_ngspice(deck, folder, "noise")
    return read_density(folder / "noise.dat")


def band_power_v2(frequencies, densities):
    """Integral of the density squared over the band, trapezoidal, in V^2."""
    return sum(0.5 * (first ** 2 + second ** 2) * (high - low)
               for low, high, first, second in zip(frequencies, frequencies[1:], densities, densities[1:]))


def floor_db(frequencies, densities, base_swing_v):
    """Phase-error power over the band, sigma^2 = N / A^2 with N the band's noise power, in dB relative to the carrier."""
    if not base_swing_v > 0:
        raise tables.TableError(f"base swing {base_swing_v} V is not positive")
    return 10 * math.log10(band_power_v2(frequencies, densities) / base_swing_v ** 2)
