import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from model import evm, ofdm

CASES = Path(__file__).resolve().parent / "cases"
GAIN_ERROR = 0.1
PHASE_ERROR = 0.3
TOLERANCE_DB = 0.02


def known_evm(gain, phase):
    return abs((1 + gain) * cmath.exp(1j * phase) - 1)


def measured(name):
    parameters, samples = evm.read_record(CASES / name)
    return evm.measure(ofdm.generate(parameters), samples)


def test_known_gain_and_phase_error_on_the_data():
    result = measured("evm_gain_phase.txt")
    expected = known_evm(GAIN_ERROR, PHASE_ERROR)
    assert abs(result.evm_db - 20 * math.log10(expected)) < TOLERANCE_DB
    assert result.evm_pct == pytest.approx(100 * expected, rel=1e-3)
    assert abs(result.gain - 1) < 1e-6

    # a measurement with either error doubled or the gain error's sign swapped would fail
    for gain, phase in [(2 * GAIN_ERROR, PHASE_ERROR), (GAIN_ERROR, 2 * PHASE_ERROR), (-GAIN_ERROR, PHASE_ERROR)]:
        assert abs(20 * math.log10(known_evm(gain, phase)) - 20 * math.log10(expected)) > TOLERANCE_DB


def test_known_gain_and_phase_error_on_the_preamble():
    # the preamble's gain g = 1.1 exp(0.3j) divides clean data, so the error is |1/g - 1|, not |g - 1|:
    # g = 1.050870 + 0.325072j, 1/g = 0.868488 - 0.268654j, |1/g - 1| = 0.29912 (-10.48 dB against -9.66 dB)
    result = measured("evm_preamble_gain_phase.txt")
    gain = (1 + GAIN_ERROR) * cmath.exp(1j * PHASE_ERROR)
    expected = abs(1 / gain - 1)
    assert expected == pytest.approx(0.29912, abs=1e-5)
    assert abs(result.evm_db - 20 * math.log10(expected)) < TOLERANCE_DB
    assert abs(result.gain - gain) < 1e-6
    assert abs(20 * math.log10(known_evm(GAIN_ERROR, PHASE_ERROR)) - result.evm_db) > 0.5


def test_clean_record():
    result = measured("evm_clean.txt")
    assert result.evm_db < -60
    assert result.constellation.shape == (2, 240)


def test_preamble_takes_out_a_common_gain():
    waveform = ofdm.generate(ofdm.Parameters(data_symbols=4))
    gain = 0.7 * cmath.exp(1j)
    result = evm.measure(waveform, waveform.samples * gain)
    assert result.evm_db < -60
    assert abs(result.gain - gain) < 1e-9


@pytest.mark.parametrize("name, message", [
    ("evm_truncated.txt", "header gives 822 samples, the file holds 400"),
    ("evm_garbled_text.txt", "not two numbers"),
    ("evm_garbled_nan.txt", "not finite"),
    ("evm_missing_key.txt", "lacks seed"),
    ("evm_unknown_key.txt", "unknown header key 'bandwidth_hz'"),
    ("evm_bad_parameters.txt", "not fft_size times the spacing"),
])
def test_bad_record_files_fail(name, message):
    with pytest.raises(evm.RecordError, match=message):
        evm.read_record(CASES / name)


def test_extra_sample_fails(tmp_path):
    parameters = ofdm.Parameters(data_symbols=1)
    path = tmp_path / "long.txt"
    evm.write_record(path, parameters, ofdm.generate(parameters).samples)
    path.write_text(path.read_text() + "0.0 0.0\n")
    with pytest.raises(evm.RecordError, match="the file holds 2193"):
        evm.read_record(path)


def test_bad_samples_fail():
    waveform = ofdm.generate(ofdm.Parameters(data_symbols=4))
    with pytest.raises(evm.RecordError):
        evm.measure(waveform, waveform.samples[:-1])
    for value in (np.nan, np.inf):
        samples = waveform.samples.copy()
        samples[100] = value
        with pytest.raises(evm.RecordError):
            evm.measure(waveform, samples)


def test_signal_papr_and_band():
    parameters = ofdm.Parameters()
    waveform = ofdm.generate(parameters)
    power = np.abs(waveform.samples) ** 2
    papr = 10 * np.log10(power.max() / power.mean())
    assert abs(papr - 10.7) <= 0.1
    assert waveform.papr_db == pytest.approx(papr)
    assert waveform.constellation.shape == (32, 240)

    symbols = waveform.samples.reshape(33, 1096)[:, 72:]
    spectrum = np.abs(np.fft.fft(symbols, axis=1)) ** 2
    used = np.zeros(1024, dtype=bool)
    used[1:121] = used[-120:] = True
    assert 10 * np.log10(spectrum[:, ~used].sum() / spectrum[:, used].sum()) < -100


def test_gray_coded_qam():
    points = ofdm.qam64(np.arange(64))
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1)
    distance = np.abs(points[:, None] - points[None, :])
    for first, second in zip(*np.nonzero(np.isclose(distance, 2 / np.sqrt(42)))):
        assert bin(first ^ second).count("1") == 1
