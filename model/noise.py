"""Noise floor of the LO path (source, lo_buffer, base tank, cell input) from .noise at the corner.

ngspice has no periodic noise analysis, so the floor is an estimate: the buffer's noise at its
quiescent point, taken at f0 on way 1's base bus, is read as phase noise of the switching pairs,
which pass the zero crossings of the base drive and limit its amplitude."""

import math
import re
from pathlib import Path

from model import tables

F0 = 29.5e9
BANDWIDTH_HZ = 300e6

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
noise v(b1p,b1n) vlip lin 3 {low} {high}
setplot noise1
let density = onoise_spectrum[1]
echo "noise_density = $&density"
.endc
.end
"""


def density_v(env):
    """Output noise density in V/sqrt(Hz) on way 1's base bus at f0."""
    deck = DECK.format(corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       low=F0 - BANDWIDTH_HZ / 2, high=F0 + BANDWIDTH_HZ / 2)
    log = tables.run_ngspice(deck, Path(env["SIGNOFF_DIR"]), "noise")
    match = re.search(r"^noise_density = (\S+)", log, re.M)
    if not match:
        raise tables.TableError("the noise run printed no noise_density")
    value = float(match[1])
    if not math.isfinite(value) or value <= 0:
        raise tables.TableError(f"noise density {value} is not a positive number")
    return value


def floor_db(density, base_swing_v, bandwidth=BANDWIDTH_HZ):
    """Phase-error power over the signal band, sigma^2 = S_v B / A^2, in dB relative to the carrier."""
    if base_swing_v <= 0:
        raise tables.TableError(f"base swing {base_swing_v} V is not positive")
    return 10 * math.log10(density ** 2 * bandwidth / base_swing_v ** 2)
