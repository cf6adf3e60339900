from dataclasses import dataclass

import numpy as np

FRAME_DRAWS = 1000
CLIP_ITERATIONS = 200
PAPR_TOLERANCE_DB = 0.02


@dataclass(frozen=True)
class Parameters:
    sample_rate_hz: float = 1.28e9
    fft_size: int = 1024
    cyclic_prefix: int = 72
    used_subcarriers: int = 240
    spacing_hz: float = 1.25e6
    data_symbols: int = 32
    papr_db: float = 10.7
    seed: int = 1

    def __post_init__(self):
        if self.fft_size < 8 or not 0 <= self.cyclic_prefix < self.fft_size:
            raise ValueError(f"fft_size {self.fft_size} with cyclic_prefix {self.cyclic_prefix} can't be used")
        if self.used_subcarriers < 2 or self.used_subcarriers % 2 or self.used_subcarriers // 2 >= self.fft_size // 2:
            raise ValueError(f"{self.used_subcarriers} used subcarriers don't fit an FFT of {self.fft_size} around DC")
        if not abs(self.sample_rate_hz - self.fft_size * self.spacing_hz) <= 1e-9 * abs(self.sample_rate_hz):
            raise ValueError(f"sample rate {self.sample_rate_hz} Hz is not fft_size times the spacing {self.spacing_hz} Hz")
        if self.data_symbols < 1 or not self.papr_db > 0 or self.seed < 0:
            raise ValueError("data_symbols and papr_db must be positive, seed must not be negative")

    @property
    def symbol_length(self):
        return self.fft_size + self.cyclic_prefix

    @property
    def record_length(self):
        return (1 + self.data_symbols) * self.symbol_length


@dataclass(frozen=True)
class Waveform:
    samples: np.ndarray
    preamble: np.ndarray
    constellation: np.ndarray
    papr_db: float
    parameters: Parameters


def used_bins(parameters):
    half = parameters.used_subcarriers // 2
    return np.concatenate([np.arange(-half, 0), np.arange(1, half + 1)]) % parameters.fft_size


def qam64(indices):
    gray = np.asarray(indices)
    levels = []
    for bits in (gray >> 3, gray & 7):
        position = bits ^ (bits >> 1) ^ (bits >> 2)
        levels.append(2 * position - 7)
    return (levels[0] + 1j * levels[1]) / np.sqrt(42)


def modulate(parameters, grid):
    size = parameters.fft_size
    spectrum = np.zeros((len(grid), size), dtype=complex)
    spectrum[:, used_bins(parameters)] = grid
    bodies = np.fft.ifft(spectrum, axis=1) * size / np.sqrt(parameters.used_subcarriers)
    symbols = np.concatenate([bodies[:, size - parameters.cyclic_prefix:], bodies], axis=1)
    return symbols.ravel()


def demodulate(parameters, samples):
    symbols = np.reshape(samples, (-1, parameters.symbol_length))
    bodies = symbols[:, parameters.cyclic_prefix:]
    spectrum = np.fft.fft(bodies, axis=1) * np.sqrt(parameters.used_subcarriers) / parameters.fft_size
    return spectrum[:, used_bins(parameters)]


def rms(samples):
    return np.sqrt(np.mean(np.abs(samples) ** 2))


def papr_db(samples):
    power = np.abs(samples) ** 2
    return 10 * np.log10(power.max() / power.mean())


def clip(samples, papr):
    limit = rms(samples) * 10 ** (papr / 20)
    magnitude = np.maximum(np.abs(samples), limit)
    return samples * limit / magnitude


def limit_papr(parameters, grid):
    # clipping regrows peaks once the unused bins are zeroed, so clip and filter until it settles
    samples = modulate(parameters, grid)
    for _ in range(CLIP_ITERATIONS):
        if abs(papr_db(samples) - parameters.papr_db) <= PAPR_TOLERANCE_DB:
            return samples
        grid = demodulate(parameters, clip(samples, parameters.papr_db))
        samples = modulate(parameters, grid)
    raise ValueError(f"PAPR stays at {papr_db(samples):.2f} dB after {CLIP_ITERATIONS} clipping passes")


def draw_frame(parameters, generator):
    shape = (parameters.data_symbols, parameters.used_subcarriers)
    preamble = 2.0 * generator.integers(0, 2, parameters.used_subcarriers) - 1
    data = qam64(generator.integers(0, 64, shape))
    return np.vstack([preamble, data])


def peaky_frame(parameters, generator):
    # a short frame seldom peaks as high as the target, and clipping can only lower the
    # peak, so frames are drawn from the seeded generator until one reaches it
    for _ in range(FRAME_DRAWS):
        grid = draw_frame(parameters, generator)
        if papr_db(modulate(parameters, grid)) >= parameters.papr_db:
            return grid
    raise ValueError(f"no frame in {FRAME_DRAWS} draws peaks at {parameters.papr_db} dB")


def generate(parameters):
    generator = np.random.default_rng(parameters.seed)
    samples = limit_papr(parameters, peaky_frame(parameters, generator))
    samples = samples / rms(samples)

    # the reference is the clipped signal as sent, so the EVM holds the amplifier's error alone
    reference = demodulate(parameters, samples)
    return Waveform(samples, reference[0], reference[1:], papr_db(samples), parameters)
