import os
import sys
from pathlib import Path

import numpy as np

from nikgic.extractor import ExtractionError, extract

CLOCK_HZ = 32e3
F0_DESIGN_HZ = 1993.6
Q_DESIGN = 4.0

VECTORS = ("testbus", "vb", "vcm", "run")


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    time, record = read_record(folder / "record.dat", VECTORS)
    testbus, vb, vcm, run = (record[name] for name in VECTORS)
    release = release_time(time, run, vdd)
    # printed before the extraction, so that a record it refuses still shows them
    print(f"vcm_release_error_mv = {1e3 * (np.interp(release, time, vcm) - vdd / 2):.4g}", flush=True)
    print(f"halfrate_vb_mv = {half_rate_mv(time, vb, release, time[-1]):.4g}", flush=True)
    result = extract(time, testbus, release, F0_DESIGN_HZ, Q_DESIGN, clock_hz=CLOCK_HZ, phase_origin=release)
    print(f"f0_hz = {result.f0_hz:.6g}")
    print(f"q = {result.q:.6g}")
    print(f"f0_error_pct = {100 * abs(result.f0_hz / F0_DESIGN_HZ - 1):.4g}")
    print(f"q_error_pct = {100 * abs(result.q / Q_DESIGN - 1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, OSError, ValueError) as error:
        sys.exit(f"filter_post: {error}")
