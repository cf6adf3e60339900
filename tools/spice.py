"""ngspice runs outside signoff: the corner header, the start-up file and the result parsing."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "godohertyarray.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


# gmin and source stepping warnings are not fatal: ngspice goes on to the next method
FATAL = (r"^.*(\bError\b|\berror:|Simulation interrupted|[Tt]imestep too small|aborted|"
         r"meas.*failed!|no such vector|Could not find).*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT={root!r} holds no ihp-sg13g2 ngspice models")
    return root


def corners():
    """The locked corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, mismatch_seed=None, overrides=None):
    """Model sections, temperature and supplies of one corner, optionally with its passives and HBT crossed."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(table)}")
    corner = dict(table[name])
    corner.update(overrides or {})
    process = corner["process"]
    end = "_mismatch" if mismatch_seed else ""
    folder = Path(pdk_root(), MODELS)
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f"* {name}"]
    lines += [f".lib {folder}/corner{kind}.lib {section}" for kind, section in sections.items()]
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    lines.append(f".option seed={mismatch_seed or 1}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no OSDI models under the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, timeout=1800):
    """Runs one deck in its own folder; returns the log text. Any ngspice error is raised."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "run.sp"
    deck.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck_text))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    fatal = re.search(FATAL, log, re.M)
    if result.returncode != 0 or fatal:
        raise SimulationError(f"{deck}: ngspice failed ({fatal[0].strip() if fatal else 'exit ' + str(result.returncode)})")
    return log


def figures(log):
    """Every 'name = number' line that a deck printed, last value kept."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            values[match[1]] = float(match[2])
        except ValueError as error:
            raise SimulationError(f"unparsed figure line: {match[0]!r}") from error
    return values
