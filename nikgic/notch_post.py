"""Notch depth from the tone records of the notch bench.

Each record holds vout, vin and run from a run in which a reference tone far below f0 and a probe
tone near it start together at release. A run of a few milliseconds does not let the filter's own
mode die out, so the fit carries that mode as well as both tones.

The mode's frequency and damping are searched on the mean of each half clock period, where the
record is a clean sampled sequence. The tones are then fitted to the whole waveform with that mode
held, each record point weighted by the time that it stands for, so that the result is the output's
spectrum at the tone. In the notch the input reaches node a through the bank's capacitance as well
as through switched elements, so part of the output follows the input within each hold, and the
notch forms between the two parts. A value read once in each hold misses that part.

With --next the script reads one record, identifies the zero pair from the complex responses at
both tones and the fitted poles, and writes the frequency where that response is deepest, as an
ngspice raw file that the bench loads for its next run.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nikgic.extractor import ExtractionError, levenberg_marquardt
from nikgic.records import CLOCK_HZ, F0_DESIGN_HZ, read_record, release_time

REFERENCE_HZ = 500.0
VECTORS = ("vout", "vin", "run")
SETTLING = 0.2e-3
SHORTEST_WINDOW = 1.5e-3
SEARCH_SPAN = 0.15
POLE_GRID_HZ = F0_DESIGN_HZ * np.linspace(0.9, 1.1, 21)
POLE_GRID_Q = np.geomspace(1.5, 12.0, 19)
POINTS_PER_HOLD = 64
RESIDUAL_LIMIT = 0.01


@dataclass(frozen=True)
class ToneFit:
    probe_hz: float
    reference: complex
    probe: complex
    sigma: float
    damped: float
    residual: float

    @property
    def attenuation_db(self):
        return -20 * math.log10(abs(self.probe) / abs(self.reference))

    @property
    def pole_hz(self):
        return math.hypot(self.sigma, self.damped) / (2 * math.pi)

    @property
    def pole_q(self):
        return math.hypot(self.sigma, self.damped) / (2 * self.sigma)


def probe_frequency(path):
    """The bench names each record tone_FREQUENCY.dat."""
    try:
        return float(path.stem.split("_", 1)[1])
    except (IndexError, ValueError):
        raise ExtractionError(f"{path.name} does not name its probe frequency") from None


def hold_averages(time, value, origin, start):
    """Mean of each whole half clock period from start on, its middle, and its index from origin."""
    hold = 0.5 / CLOCK_HZ
    first = math.ceil((start - origin) / hold - 1e-9)
    last = math.floor((time[-1] - origin) / hold + 1e-9)
    if last <= first:
        raise ExtractionError("record holds no whole half clock period")
    index = np.arange(first, last)
    offsets = (np.arange(POINTS_PER_HOLD) + 0.5) / POINTS_PER_HOLD
    points = origin + (index[:, None] + offsets[None, :]) * hold
    means = np.interp(points.ravel(), time, value).reshape(points.shape).mean(axis=1)
    return origin + (index + 0.5) * hold, means, index


def tone_columns(time, frequencies, alternating=None):
    """Cosine and sine of each tone, and the same times the sign of the phase where it is given."""
    result = []
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * time
        pair = [np.cos(angle), np.sin(angle)]
        result += pair
        if alternating is not None:
            result += [alternating * column for column in pair]
    return result


def output_basis(time, alternating, frequencies, sigma, damped):
    """Level, phase sign, both tones and the decaying mode, each also times the phase sign."""
    decay = np.exp(-sigma * time)
    mode = [decay * np.cos(damped * time), decay * np.sin(damped * time)]
    return np.column_stack(
        [np.ones_like(time), alternating]
        + tone_columns(time, frequencies, alternating)
        + mode
        + [alternating * column for column in mode]
    )


def phasor(coefficients, index):
    """a cos + b sin is the real part of (a - jb) exp(jwt)."""
    return complex(coefficients[index], -coefficients[index + 1])


def search_mode(elapsed, alternating, output, frequencies):
    """Frequency and damping of the decaying mode that best fit the sequence, and the residual."""

    def solve(sigma, damped):
        basis = output_basis(elapsed, alternating, frequencies, sigma, damped)
        coefficients = np.linalg.lstsq(basis, output, rcond=None)[0]
        return output - basis @ coefficients

    best = None
    for pole_hz in POLE_GRID_HZ:
        for q in POLE_GRID_Q:
            omega = 2 * math.pi * pole_hz
            sigma, damped = omega / (2 * q), omega * math.sqrt(1 - 1 / (4 * q * q))
            cost = float(np.sum(solve(sigma, damped) ** 2))
            if best is None or cost < best[0]:
                best = (cost, sigma, damped)
    _, sigma0, damped0 = best
    found = levenberg_marquardt(
        lambda parameters: solve(sigma0 * math.exp(parameters[0]), damped0 * math.exp(parameters[1])),
        np.zeros(2),
    )
    sigma, damped = sigma0 * math.exp(found[0]), damped0 * math.exp(found[1])
    return sigma, damped, solve(sigma, damped)


def fit_record(path):
    probe_hz = probe_frequency(path)
    time, record = read_record(path, VECTORS)
    release = release_time(time, record["run"], float(np.max(record["run"])))
    start = release + SETTLING
    if time[-1] - start < SHORTEST_WINDOW:
        raise ExtractionError(f"{path.name} ends {1e3 * (time[-1] - release):.3g} ms after release, too short")
    frequencies = (REFERENCE_HZ, probe_hz)

    middle, means, index = hold_averages(time, record["vout"], release, start)
    sigma, damped, residual = search_mode(middle - release, (-1.0) ** index, means, frequencies)

    # whole waveform, each point weighted by half the time to its neighbours
    kept = time >= start
    elapsed = time[kept] - release
    spacing = np.diff(elapsed)
    weight = np.sqrt(np.concatenate([spacing, [0.0]]) / 2 + np.concatenate([[0.0], spacing]) / 2)
    alternating = (-1.0) ** np.floor(elapsed * 2 * CLOCK_HZ + 1e-9)
    basis = output_basis(elapsed, alternating, frequencies, sigma, damped)
    response = np.linalg.lstsq(basis * weight[:, None], record["vout"][kept] * weight, rcond=None)[0]
    basis = np.column_stack([np.ones_like(elapsed)] + tone_columns(elapsed, frequencies))
    given = np.linalg.lstsq(basis * weight[:, None], record["vin"][kept] * weight, rcond=None)[0]

    reference_in, probe_in = phasor(given, 1), phasor(given, 3)
    if min(abs(reference_in), abs(probe_in)) <= 0:
        raise ExtractionError(f"{path.name} has no input tone")
    rms = math.sqrt(float(np.mean(residual**2)))
    if rms > RESIDUAL_LIMIT * abs(probe_in):
        raise ExtractionError(
            f"{path.name} does not follow two tones and one decaying mode "
            f"(residual {1e3 * rms:.3g} mV rms against a {1e3 * abs(probe_in):.3g} mV probe)"
        )
    return ToneFit(probe_hz, phasor(response, 2) / reference_in, phasor(response, 6) / probe_in, sigma, damped, rms)


def deepest_point(fit):
    """Frequency where the identified response is deepest within the search span.

    The poles are the fitted mode. The numerator k (s^2 + b s + wz^2) follows from the complex
    responses at the two tones, four equations in k, k b and k wz^2.
    """

    def denominator(omega):
        return (fit.sigma + 1j * (omega - fit.damped)) * (fit.sigma + 1j * (omega + fit.damped))

    rows, values = [], []
    for frequency, response in ((REFERENCE_HZ, fit.reference), (fit.probe_hz, fit.probe)):
        omega = 2 * math.pi * frequency
        numerator = response * denominator(omega)
        rows += [[1.0, -omega * omega, 0.0], [0.0, 0.0, omega]]
        values += [numerator.real, numerator.imag]
    k_zero, k, k_damping = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    if not k > 0 or not k_zero > 0:
        raise ExtractionError("the tones give no zero pair near f0")
    frequency = F0_DESIGN_HZ * np.linspace(1 - SEARCH_SPAN, 1 + SEARCH_SPAN, 60001)
    omega = 2 * math.pi * frequency
    response = np.abs((k_zero / k - omega**2 + 1j * omega * k_damping / k) / denominator(omega))
    return float(frequency[np.argmin(response)])


def write_next(record, output):
    frequency = deepest_point(fit_record(record))
    output.write_text(
        "Title: notch search\n"
        "Date: none\n"
        "Plotname: next tone\n"
        "Flags: real\n"
        "No. Variables: 1\n"
        "No. Points: 1\n"
        "Variables:\n"
        "\t0\tprobe\tfrequency\n"
        "Values:\n"
        f" 0\t{frequency:.1f}\n"
    )


def report(folder):
    records = sorted(folder.glob("tone_*.dat"))
    if not records:
        raise ExtractionError(f"no tone records in {folder}")
    fits = [fit_record(path) for path in records]
    for fit in fits:
        print(
            f"tone {fit.probe_hz:.1f} Hz: attenuation {fit.attenuation_db:.2f} dB, poles at {fit.pole_hz:.1f} Hz "
            f"with q {fit.pole_q:.3g}, residual {1e6 * fit.residual:.3g} uV rms"
        )
    design = [fit for fit in fits if abs(fit.probe_hz - F0_DESIGN_HZ) < 0.05]
    if not design:
        raise ExtractionError(f"no record at the design f0 of {F0_DESIGN_HZ} Hz")
    deepest = max(fits, key=lambda fit: fit.attenuation_db)
    passband = np.mean([abs(fit.reference) for fit in fits])
    print(f"notch_depth_db = {deepest.attenuation_db:.4g}")
    print(f"notch_frequency_hz = {deepest.probe_hz:.6g}")
    print(f"notch_frequency_error_pct = {100 * abs(deepest.probe_hz / F0_DESIGN_HZ - 1):.4g}")
    print(f"notch_depth_f0_db = {design[0].attenuation_db:.4g}")
    print(f"notch_zero_hz = {deepest_point(deepest):.6g}")
    print(f"notch_passband_db = {20 * math.log10(passband):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nikgic.notch_post", description=__doc__.splitlines()[0])
    parser.add_argument("--next", nargs=2, metavar=("RECORD", "RAW"), help="write the next probe frequency")
    arguments = parser.parse_args(argv)
    try:
        if arguments.next:
            write_next(Path(arguments.next[0]), Path(arguments.next[1]))
        else:
            report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (ExtractionError, OSError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"notch_post: {error}")


if __name__ == "__main__":
    main()
