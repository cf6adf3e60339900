# Error model

The error model predicts the complex RF output of godohertyarray for any row of the Doherty code
table at one corner and mismatch sample. It is built from a short transistor run of the whole
amplifier, and it plays the amplifier in the EVM run, where a full OFDM record would take far too
long in ngspice. The model is static: each code row has one output, whatever the rows before it.

## Tables

`model/tables.py` writes a deck that includes the sign-off netlist of the corner (way 1's drawn
array from its extraction, every other block from its schematic) with the benches' fixture, LO and
sequencer, and walks the code table upward through fourteen rows. Ten are table rows, at m = 0,
0.08, 0.165, 0.33, 0.415, 0.5, 0.625, 0.75, 0.875 and 1, which put a node at every way's start and
one at way 1's code 5, where its phase turns fastest. Four are held out of the fit, at m = 0.25,
0.46, 0.6875 and 0.9375. The walk rises in small steps, so VTAIL is not kicked as it is by a
full-scale step.

A code reaches the cells 0.55 ns (ff_cold) to 0.85 ns (ss_hot, way 1) after its edge, through the
sequencer and the slope-limited code drivers. The state marker lags the code edges by 12 LO periods
(`bench_codes.MARKER_LAG_NS`), so each row is held for 22 periods and read over the 6 periods from
28 to 34 periods after its edge. The next code's switch gates start to move within 0.2 ns of its
edge, inside that window, but the walk's steps are small, and the lagged walk read within 0.03 dB
and 0.23 deg of an unlagged one at tt. The first row (zero code) is held for 27.125 periods and
read 33.125 to 39.125 periods into the run, and the last row (full code) gets no lag and is held
for 34 periods. The run is 325.125 periods (11.02 ns) long, integrated trapezoidally at reltol
1e-3 with a 1 ps step bound, as the pa bench.

Each row gives the amplitude and phase of the fundamental of RFOUT (AM-AM and AM-PM) and the
collector power. Every cell's tail current is read at full code from its current source, so the
run's own mismatch sample is in the model. The run folder holds the walk as tables.csv (one line a
row), cells.csv (every cell's tail current), walk.txt (corner and base-bus swing) and noise.dat
(the noise run's spectrum), which `read_walk` and `noise.read_density` read back. A missing file,
a missing or unknown column, a number that is not finite, a row whose codes are not the table's
at its m, or a walk of other rows raises `TableError`.

## Equations

The symbols are those of the table below. The way index is k and the cell index is j. The
transformer's coupling factor is K, never k.

| Symbol | Quantity | Unit |
|---|---|---|
| c_k | code of way k | |
| I_kj | tail current of cell j of way k in the run | mA |
| x_k | share of way k's full tail current that its code turns on | |
| Lp_k, Ls_k, K_k | primary and secondary inductance and coupling factor of way k's transformer | pH, pH, |
| r_k | voltage ratio of way k's transformer, K_k sqrt(Ls_k / Lp_k) | |
| D | drive of a code row | |
| y | complex output, peak volts into 50 ohm | V |

The voltage ratio r_k is the inverse of the effective turns ratio n_k of the architecture. Way k's
code turns on the cells whose bits are set, and

```
x_k = sum over cells j on at c_k of I_kj / sum over all cells j of I_kj
D = sum over k of r_k x_k
```

with r_k read from circuit/combiner.sp. Along the code table the output follows D smoothly between
the ways' starts, where the slope of its phase changes. The model takes the amplitude |y| and the
unwrapped phase arg y of the table rows against their drives D_i. The amplitude is one monotone
piecewise cubic (PCHIP, with Fritsch-Carlson slopes) through every node, and the phase is one such
cubic for each span between the ways' starts (m = 0.33, 0.5 and 0.75), so the spans meet at a
start with the slopes of their own sides. A cubic across a start bends the phase of the span below
it, and way 1's compression below m = 0.33 needs the amplitude slope from beyond it. Beyond the end
nodes both continue straight with the end slopes. A row's output is

```
y(D) = A(D) exp(j phi(D))
```

A cell whose current is off its weight moves D, and with it the output of every row that turns it
on, which is the per-cell mismatch term.

## Agreement with the transistors

The four held-out rows, which the fit never sees, are compared with the transistors' own figures
from the same run. At each one the error is the model's value less the transistors', in output
power (dB) and in phase (degrees, within +-180). The bench prints every held-out row's errors and
the largest of each in magnitude.

| Figure | Row | Limit |
|---|---|---|
| pout_error_db | model_agreement (locked) | at most 0.5 dB |
| phase_error_deg | model_phase_agreement (project) | at most 2 deg |

## Noise floor

ngspice has no periodic noise analysis, so the LO path's noise is an estimate. `model/noise.py`
runs .noise from the 50 ohm LO source through way 1's lo_buffer and base tank into its cell array,
biased by the bias mirror at the corner with every tail on. It reads the output noise density e_n(f)
(V/sqrt(Hz)) of the base bus's differential voltage at 7 frequencies evenly spaced over the signal
band, f0 - B/2 to f0 + B/2 (f0 = 29.5 GHz, B = 300 MHz). The band's noise power is the integral of
the density squared (V^2/Hz), taken by the trapezoidal rule:

```
N = integral from f0 - B/2 to f0 + B/2 of e_n(f)^2 df      (V^2)
sigma^2 = N / A^2                                           (rad^2)
noise_floor_db = 10 log10(sigma^2)
```

where A is the base bus's differential peak swing at full code from the walk. The switching pairs
limit the base drive and pass its zero crossings, so the noise is taken as phase noise of the
output. Of a narrowband noise of mean square N on a carrier of peak A, the quadrature half (N/2)
stands against the carrier power A^2/2, which gives sigma^2 = N / A^2. Only way 1's path is taken,
and its noise at the quiescent point stands in for the noise along the LO cycle. At tt the density
is 1.40 nV/sqrt(Hz), N is 5.9e-10 V^2 on a swing of 0.257 V, and the floor is -80.5 dB.

## Predistortion and EVM run

`model/predistortion.py` fits the model of the typical corner (tt, no mismatch) and lists every row
of the code table that the m grid reaches, with the amplitude it gives relative to full code and its
phase, sorted by amplitude. The file model/predistortion.csv is generated by `make` from a model
walk at tt and committed, and sign-off compares the two.

The `evm` bench walks the code table at its own corner and sample (ss_hot over three mismatch
samples), prints the held-out errors of that walk as the `model` bench does, and fits that corner's
model, which plays the amplifier. Each sample of the test signal takes the row whose typical
amplitude is nearest its envelope (the record's peak at full code), and an ideal phase modulator
sets the signal's phase less that row's typical phase. The output is the slow corner's complex
output of the row, turned by that phase and by the LO path's phase noise. The phase noise is white
over the sample rate with a variance of sigma^2 times the sample rate over B, so that its power
within the signal band is sigma^2. The output is measured as described below.

`make record` keeps each walk of the model and evm benches under
results/signoff/godohertyarray/walks/BENCH_WHERE/ (tables.csv, cells.csv, walk.txt and noise.dat),
so a recorded EVM can be computed again from results/ with the predistortion table of the recorded
commit:

```
build/venv/bin/python model/evm_run.py results/signoff/godohertyarray/walks/evm_ss_hot_sample_1
```

### Code quantisation

Each sample holds one row of the code table, so the output carries the code quantisation error,
which is spread nearly evenly over the model's sample rate of 1.28 GHz. The signal band (300 MHz)
takes 23 % of it. With the typical model playing its own table without noise, the quantisation
error is -37.9 dB of the signal in all and the EVM is -44.2 dB. A modulator that runs faster than
the model's sample rate or filters its codes puts less of this error in band.

### What the static model leaves out

The tables are static, so two dynamic effects are not in the model. Both are estimated by
`model/dynamics.py` from the typical walk and the `make steps` record (results/steps/):

```
build/venv/bin/python model/dynamics.py --walk build/signoff/model_tt/spec/model/tt
```

The enable offsets between the ways are designed into the code drivers: way 1 turns on about
0.1 ns after ways 3 and 4 (145 ps at tt) and off 43 ps after them, and way 2 turns on 39 ps after
them, against a code sample of 0.78 ns. The steps record shows that these steps act as delays of the
ways, not as excursions: at tt and ff_cold, the peak Vce of every rising step's state stays within
8 mV of the level that the new row holds before a falling step. The estimate therefore plays the
typical model at 64 points a code sample, with each way taking its new code after its own offset,
and compares the band's content with the same output without offsets after one complex gain. The
in-band error is -32.9 dB with the phase path aligned to ways 3 and 4 and -36.7 dB with the phase
path at its best alignment (one sixty-fourth of a sample at a time).

VTAIL's memory, with any other memory of the last step, shows in the steps record as a row held
after a step up reading higher than the same row held after a step down. Way 1's codes 8 and 16 are held after a one-code step up in steps_carry
and after a four-code step down in steps_down at tt, and their peak Vce differs by 14.8 mV and
16.8 mV on 0.53 V and 0.73 V of swing above the zero-code Vce (at most 2.8 %). The estimate gives
every sample's output 1.4 % more amplitude after a step up and 1.4 % less after a step down, which
puts an error of -40.9 dB in band. The readings are peaks of 23-period states that end on a falling
step, so the figure is a peak-swing difference and stands in for the amplitude.

Added in power to the model's own EVM, these two estimates are the part of the EVM that the model
does not see. Both were made at tt. Added to the worst of the three ss_hot samples of the `evm`
bench on this walk (-29.1 dB), they give -28.1 dB with the phase path at its best alignment and
-27.4 dB with it aligned to ways 3 and 4.

## Test signal and EVM

The amplifier is driven with a 64-QAM OFDM signal of 300 MHz occupied bandwidth, built by `model/ofdm.py` from the parameters below.

| Parameter | Default | Meaning |
|---|---|---|
| `sample_rate_hz` | 1.28 GHz | complex baseband sample rate, `fft_size` times `spacing_hz` |
| `fft_size` | 1024 | FFT length |
| `cyclic_prefix` | 72 samples | prefix of every symbol (56.25 ns) |
| `used_subcarriers` | 240 | 120 either side of DC, the DC bin is left empty |
| `spacing_hz` | 1.25 MHz | subcarrier spacing |
| `data_symbols` | 32 | data symbols after the preamble |
| `papr_db` | 10.7 dB | peak-to-average power ratio of the whole record |
| `seed` | 1 | seed of the numpy `default_rng` that draws the symbols |

A record holds one preamble symbol and the data symbols, 1096 samples each, so the default record is 36168 samples (28.26 us) long. The preamble carries known BPSK on every used subcarrier at the same RMS as a data symbol. The data subcarriers carry Gray-coded 64-QAM normalised to unit mean power.

The envelope is limited to `papr_db` by clipping it to that ratio and zeroing the unused bins, which is repeated until the PAPR of the whole record, preamble and prefixes included, is within 0.02 dB of the target (at most 200 passes). Because clipping can only lower the peak and a record of a few symbols seldom peaks as high as 10.7 dB, frames are drawn from the seeded generator until one reaches the target before it is clipped (at most 1000 draws). The final record is scaled to unit RMS. `generate` returns the samples, the achieved PAPR (10.72 dB for the defaults) and the preamble and data bins of the clipped record, which serve as the reference.

The reference is the clipped signal as sent, so the EVM contains only the error added after the signal source. Measured against the ideal 64-QAM points after one least-squares gain, the clipping of the default record alone reads -47.2 dB.

### EVM

`model/evm.py` measures a received complex record of the same length. Each symbol loses its prefix and is transformed, and the used bins are kept. One complex gain is estimated from the preamble by least squares over its used bins, and every data bin is divided by it:

```
g = sum(conj(P) * R0) / sum(|P|^2)
EVM = sqrt( sum |Rk / g - Xk|^2 / sum |Xk|^2 )
```

Here P is the reference preamble, R0 the received preamble, Rk and Xk the received and reference data bins, and the sums in EVM run over every data bin of every data symbol. The error is therefore normalised to the mean power of the reference constellation, not to its peak. An error of the data alone by a complex factor g reads |g - 1|, and the same error of the preamble alone reads |1/g - 1|. A record of the wrong length, or with NaN or infinite samples, raises `RecordError`.

| Result | Meaning |
|---|---|
| `evm_db` | 20 log10 of the RMS error ratio |
| `evm_pct` | the same ratio in percent |
| `gain` | complex gain g from the preamble |
| `constellation` | equalised data bins, data symbols by used subcarriers |

### Record files

Records are text files. The first line is `# ofdm record`, optionally followed by a comma and a note. Then comes one `key = value` line for every parameter in the table above, then `samples = N`, then N lines of `I Q`. `read_record` raises `RecordError` on a missing, unknown or repeated key, on parameters that can't be used or that don't give N samples, on fewer or more sample lines than N, and on a line that is not two finite numbers.
