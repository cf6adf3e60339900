import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from model import ofdm

TITLE = "# ofdm record"
INTEGER_KEYS = {"fft_size", "cyclic_prefix", "used_subcarriers", "data_symbols", "seed", "samples"}


class RecordError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class EvmResult:
    evm_db: float
    evm_pct: float
    gain: complex
    constellation: np.ndarray


def check_samples(parameters, samples):
    samples = np.asarray(samples, dtype=complex)
    if samples.shape != (parameters.record_length,):
        raise RecordError(f"record has shape {samples.shape}, the signal needs ({parameters.record_length},)")
    if not np.all(np.isfinite(samples)):
        raise RecordError("record holds NaN or infinite samples")
    return samples


def measure(waveform, samples):
    parameters = waveform.parameters
    bins = ofdm.demodulate(parameters, check_samples(parameters, samples))

    preamble = waveform.preamble
    gain = np.vdot(preamble, bins[0]) / np.vdot(preamble, preamble)
    if gain == 0:
        raise RecordError("record has no power in the preamble")

    constellation = bins[1:] / gain
    reference = waveform.constellation
    ratio = math.sqrt(np.mean(np.abs(constellation - reference) ** 2) / np.mean(np.abs(reference) ** 2))
    with np.errstate(divide="ignore"):
        evm_db = float(20 * np.log10(ratio))
    return EvmResult(evm_db, 100 * ratio, complex(gain), constellation)


def write_record(path, parameters, samples, note=""):
    samples = check_samples(parameters, samples)
    lines = [f"{TITLE}, {note}" if note else TITLE]
    lines += [f"{field.name} = {getattr(parameters, field.name)!r}" for field in dataclasses.fields(parameters)]
    lines.append(f"samples = {len(samples)}")
    lines += [f"{value.real:.7e} {value.imag:.7e}" for value in samples]
    Path(path).write_text("\n".join(lines) + "\n")


def header_value(key, text):
    value = float(text)
    if not math.isfinite(value) or (key in INTEGER_KEYS and value != int(value)):
        raise ValueError(text)
    return int(value) if key in INTEGER_KEYS else value


def read_header(lines, path):
    if not lines or not re.fullmatch(re.escape(TITLE) + r"(,.*)?", lines[0]):
        raise RecordError(f"{path}: first line is not '{TITLE}'")
    keys = {field.name for field in dataclasses.fields(ofdm.Parameters)} | {"samples"}
    header = {}
    for number, line in enumerate(lines[1:], start=2):
        key, equals, text = (part.strip() for part in line.partition("="))
        if not equals:
            raise RecordError(f"{path}:{number}: header ends before 'samples = N'")
        if key not in keys:
            raise RecordError(f"{path}:{number}: unknown header key '{key}'")
        if key in header:
            raise RecordError(f"{path}:{number}: header key '{key}' given twice")
        try:
            header[key] = header_value(key, text)
        except ValueError:
            raise RecordError(f"{path}:{number}: '{text}' is not a value for {key}") from None
        if key == "samples":
            break
    missing = keys - set(header)
    if missing:
        raise RecordError(f"{path}: header lacks {', '.join(sorted(missing))}")
    return header, len(header) + 1


def read_sample(line, where):
    fields = line.split()
    try:
        real, imaginary = (float(field) for field in fields)
    except ValueError:
        raise RecordError(f"{where}: '{line}' is not two numbers") from None
    if not (math.isfinite(real) and math.isfinite(imaginary)):
        raise RecordError(f"{where}: '{line}' is not finite")
    return complex(real, imaginary)


def read_record(path):
    lines = Path(path).read_text().splitlines()
    header, start = read_header(lines, path)
    count = header.pop("samples")
    try:
        parameters = ofdm.Parameters(**header)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if count != parameters.record_length:
        raise RecordError(f"{path}: header gives {count} samples, the parameters make {parameters.record_length}")

    body = lines[start:]
    if len(body) != count:
        raise RecordError(f"{path}: header gives {count} samples, the file holds {len(body)}")
    samples = [read_sample(line, f"{path}:{start + index + 1}") for index, line in enumerate(body)]
    return parameters, np.array(samples)
