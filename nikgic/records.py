import numpy as np

from nikgic.extractor import ExtractionError

CLOCK_HZ = 32e3
F0_DESIGN_HZ = 1993.6
Q_DESIGN = 4.0


def columns(path):
    """wrdata writes a time and a value column for each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] % 2 or data.shape[0] < 10:
        raise ExtractionError(f"{path} holds no usable record")
    return data[:, 0], data[:, 1::2]


def read_record(path, vectors):
    """Time and the named vectors of one wrdata record, refused when a value is missing or not finite."""
    if not path.is_file():
        raise ExtractionError(f"no record {path}")
    try:
        time, values = columns(path)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    if values.shape[1] != len(vectors):
        raise ExtractionError(f"{path} holds {values.shape[1]} vectors where {len(vectors)} were expected")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ExtractionError(f"{path} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ExtractionError(f"{path} has a time that does not rise")
    return time, dict(zip(vectors, values.T))


def release_time(time, run, vdd):
    high = np.nonzero(run > vdd / 2)[0]
    if not len(high) or high[0] == 0:
        raise ExtractionError("the sequencer never released the filter")
    index = high[0]
    return np.interp(vdd / 2, run[index - 1:index + 1], time[index - 1:index + 1])


def half_rate_mv(time, value, origin, end, window=32):
    """Peak of the part that alternates every half clock period, sampled late in each hold.

    Multiplying the held values by (-1)^n moves that part to DC and the filter's own response
    near the clock rate, where a moving average over one period of f0 at code 1 (32 holds) removes it.
    """
    half = 0.5 / CLOCK_HZ
    samples = np.arange(origin + 0.9 * half, end, half)
    if len(samples) < window:
        raise ExtractionError("the record is too short to measure the half-rate content")
    held = np.interp(samples, time, value)
    demodulated = held * (-1.0) ** np.arange(len(held))
    envelope = np.convolve(demodulated, np.ones(window) / window, mode="valid")
    return 1e3 * np.max(np.abs(envelope))
