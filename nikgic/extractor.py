import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

RESPONSES = ("bandpass", "lowpass", "highpass", "notch")
RINGING_Q = 2.0
MINIMUM_PERIODS = 4.0
FIT_PERIODS = 2.0
HOLD_FRACTION = 0.9
FIT_RESIDUAL_LIMIT = 0.05
FREQUENCY_SEARCH = (0.6, 1.6)
Q_SEARCH = (0.3, 3.0)
TAIL_PERIODS = 20.0
LOBE_FLOOR = 0.05
MINIMUM_LOBES = 3


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    f0_hz: float
    q: float
    method: str
    settled: float
    # one standard deviation from the fit, for white noise on the held values
    f0_uncertainty_hz: float = math.nan
    q_uncertainty: float = math.nan


def read_wrdata(path, column=1):
    """Return time and one value column of an ngspice wrdata file."""
    if column < 1:
        raise ExtractionError(f"column {column} is not a value column (column 0 is time)")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ExtractionError(f"cannot read {path}: it is not a text file") from None

    time = []
    value = []
    width = None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            # ngspice writes vector names on the first line when wr_vecnames is set
            if not time and all(not looks_numeric(field) for field in fields):
                continue
            raise ExtractionError(f"{path}, line {number}: cannot read '{text}' as numbers") from None
        if width is None:
            width = len(numbers)
            if column >= width:
                raise ExtractionError(f"{path}, line {number}: no column {column} in {width} columns")
        elif len(numbers) != width:
            raise ExtractionError(f"{path}, line {number}: {len(numbers)} columns where {width} were expected")
        if not all(math.isfinite(entry) for entry in (numbers[0], numbers[column])):
            raise ExtractionError(f"{path}, line {number}: '{text}' holds a value that is not finite")
        if time and numbers[0] < time[-1]:
            raise ExtractionError(f"{path}, line {number}: time {numbers[0]:g} s goes back from {time[-1]:g} s")
        time.append(numbers[0])
        value.append(numbers[column])

    if not time:
        raise ExtractionError(f"{path}: no samples")
    return np.array(time), np.array(value)


def looks_numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def hold_values(time, value, start, clock_hz, phase_origin=0.0, fraction=HOLD_FRACTION):
    hold = 0.5 / clock_hz
    first = math.ceil((start - phase_origin) / hold - 1e-6)
    last = math.floor((time[-1] - phase_origin) / hold - fraction + 1e-9)
    if last < first:
        raise ExtractionError("record holds no complete half clock period after the step")

    index = np.arange(first, last + 1)
    begin = phase_origin + index * hold
    late = begin + fraction * hold
    pick = np.searchsorted(time, late, side="right") - 1
    coarse = (pick < 0) | (time[np.maximum(pick, 0)] < begin - 1e-6 * hold)
    if np.any(coarse):
        where = begin[np.argmax(coarse)]
        raise ExtractionError(
            f"record has no sample early enough in the half clock period starting at {where:.6g} s "
            f"and is too coarse for {hold * 1e6:.4g} us holds"
        )

    # a bilinear network's held value is its continuous response at the middle of the hold
    return begin + 0.5 * hold, value[pick]


def check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ExtractionError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise ExtractionError("record holds fewer than two samples")
    bad = ~(np.isfinite(time) & np.isfinite(value))
    if np.any(bad):
        sample = int(np.argmax(bad))
        raise ExtractionError(f"sample {sample} of the record is not a finite number")
    backward = np.diff(time) < 0
    if np.any(backward):
        sample = int(np.argmax(backward)) + 1
        raise ExtractionError(f"time goes back at sample {sample} ({time[sample]:g} s after {time[sample - 1]:g} s)")
    return time, value


def extract(
    time,
    value,
    step_time,
    f0_nominal,
    q_nominal,
    clock_hz=32000.0,
    phase_origin=0.0,
    response="bandpass",
    resample=True,
):
    """Return f0 and Q of a step response recorded from step_time on.

    The record is resampled late in each half clock period unless resample is false.
    Above a nominal Q of 2 a damped sine on a drifting level, each term in both phases of
    the clock period, is fitted to the whole record, with a settling tail where the
    information criterion favours one; otherwise a step response of the given kind is
    fitted over the first two periods. Both give the fit's own uncertainty of f0 and Q.
    Every failure raises ExtractionError.
    """
    if not f0_nominal > 0 or not q_nominal > 0 or not clock_hz > 0:
        raise ExtractionError("nominal f0, nominal Q and clock must be positive")
    if response not in RESPONSES:
        raise ExtractionError(f"unknown response '{response}' (one of {', '.join(RESPONSES)})")
    time, value = check_record(time, value)

    period = 1.0 / f0_nominal
    if step_time < time[0] - 1e-9 * period:
        raise ExtractionError(f"step at {step_time:g} s comes before the record starts at {time[0]:g} s")
    periods = (time[-1] - step_time) / period
    if periods < MINIMUM_PERIODS:
        raise ExtractionError(
            f"record is too short: it ends {max(periods, 0.0):.2f} periods of f0 after the step, "
            f"and at least {MINIMUM_PERIODS:g} are needed"
        )

    if resample:
        samples, levels = hold_values(time, value, step_time, clock_hz, phase_origin)
    else:
        after = time >= step_time
        samples, levels = time[after], value[after]
    if np.ptp(levels) == 0:
        raise ExtractionError("no step response: the record is flat after the step")

    if q_nominal > RINGING_Q:
        # the two phases of a clock period hold different mixes of the same modes
        alternating = 1.0 - 2.0 * (np.floor((samples - phase_origin) * 2 * clock_hz + 1e-9) % 2)
        found = fit_ringing(samples - step_time, levels, alternating, f0_nominal, q_nominal, 0.5 / clock_hz)
        return Extraction(*found[:2], "ringing", *found[2:])
    found = fit_step(samples - step_time, levels, f0_nominal, q_nominal, response)
    return Extraction(*found[:2], "fit", *found[2:])


def ringing_basis(elapsed, alternating, damped, sigma, tail=None):
    envelope = np.exp(-sigma * elapsed)
    phase = damped * elapsed
    steady = [np.ones_like(elapsed), elapsed / elapsed[-1]]
    if tail is not None:
        steady.append(np.exp(-elapsed / tail))
    columns = [*steady, envelope * np.cos(phase), envelope * np.sin(phase)]
    return np.column_stack(columns + [alternating * column for column in columns]), len(steady)


def project(basis, value):
    """Linear coefficients by least squares, so that only the rates are searched."""
    coefficients = np.linalg.lstsq(basis, value, rcond=None)[0]
    return value - basis @ coefficients, coefficients


def fit_ringing(elapsed, value, alternating, f0_nominal, q_nominal, hold):
    omega = 2 * math.pi * f0_nominal
    count = elapsed.size

    # damped frequency and decay rate over nominal omega, then log of omega times the tail time
    def model(parameters):
        tail = math.exp(parameters[2]) / omega if len(parameters) > 2 else None
        return ringing_basis(elapsed, alternating, omega * parameters[0], omega * parameters[1], tail)

    def residual(parameters):
        return project(model(parameters)[0], value)[0]

    def cost(parameters):
        return float(np.sum(residual(parameters) ** 2))

    grid = [
        (ratio * math.sqrt(1 - 1 / (4 * q * q)), ratio / (2 * q))
        for ratio in np.geomspace(*FREQUENCY_SEARCH, 25)
        for q in q_nominal * np.geomspace(*Q_SEARCH, 9)
    ]
    lower, upper = [0.3, -1.0], [3.0, 3.0]
    plain = least_squares(residual, min(grid, key=cost), bounds=(lower, upper), x_scale="jac")

    # from the switched network's own real modes, a hold or so, to a slow settling tail
    shortest, longest = math.log(omega * hold), math.log(2 * math.pi * TAIL_PERIODS)
    start = min(([*plain.x, tail] for tail in np.linspace(shortest, longest, 16)), key=cost)
    tailed = least_squares(residual, start, bounds=(lower + [shortest], upper + [longest]), x_scale="jac")

    # the tail, a rate and two coefficients more, is kept where it lowers the information criterion
    chosen = tailed if information(tailed.cost, count, 3) < information(plain.cost, count, 0) else plain

    parameters = chosen.x
    ratio, decay = parameters[:2]
    basis, steady = model(parameters)
    remainder, coefficients = project(basis, value)
    amplitude = math.hypot(*coefficients[steady : steady + 2])
    error = math.sqrt(float(np.mean(remainder**2)))
    if not error <= FIT_RESIDUAL_LIMIT * amplitude:
        raise ExtractionError(
            f"no ringing: the record departs from a damped sine by {error / amplitude:.1%} of its amplitude"
        )
    radius = math.hypot(ratio, decay)
    f0 = f0_nominal * radius
    if not FREQUENCY_SEARCH[0] <= radius <= FREQUENCY_SEARCH[1]:
        raise ExtractionError(
            f"no ringing near f0: the best damped sine rings at {f0:.4g} Hz, outside {FREQUENCY_SEARCH[0]:g} "
            f"to {FREQUENCY_SEARCH[1]:g} times the nominal {f0_nominal:.4g} Hz"
        )
    if decay <= 0:
        raise ExtractionError("ringing does not decay, so the filter is unstable or undamped")
    q = radius / (2 * decay)
    # whole lobes down to the floor, each smaller than the last by exp(-pi sigma / damped)
    lobes = 1 + math.log(1 / LOBE_FLOOR) * ratio / (math.pi * decay)
    if lobes < MINIMUM_LOBES:
        raise ExtractionError(
            f"no ringing: the best damped sine (Q {q:.3g}) rings for {lobes:.1f} lobes "
            f"above {LOBE_FLOOR:.0%} of the first, and {MINIMUM_LOBES} are needed"
        )

    # the settled level is the part that does not ring, at the end of the record
    settled = float(basis[-1, :steady] @ coefficients[:steady])

    gradient = np.zeros((2, parameters.size))
    gradient[0, :2] = f0_nominal * np.array([ratio, decay]) / radius
    gradient[1, :2] = [ratio / (2 * radius * decay), 1 / (2 * radius) - radius / (2 * decay**2)]
    covariance = gradient @ parameter_covariance(chosen.jac, remainder, coefficients.size) @ gradient.T
    f0_uncertainty, q_uncertainty = np.sqrt(np.diag(covariance))
    return float(f0), float(q), settled, float(f0_uncertainty), float(q_uncertainty)


def information(cost, count, parameters):
    """Bayesian information criterion, less terms common to both fits."""
    return count * math.log(max(cost, np.finfo(float).tiny)) + parameters * math.log(count)


def parameter_covariance(jacobian, remainder, linear):
    """Gauss-Newton covariance of the searched parameters, with the linear ones projected out."""
    freedom = remainder.size - linear - jacobian.shape[1]
    if freedom <= 0:
        return np.full((jacobian.shape[1],) * 2, math.nan)
    variance = float(remainder @ remainder) / freedom
    return variance * np.linalg.pinv(jacobian.T @ jacobian)


def step_shape(response, time, f0, q):
    omega = 2 * math.pi * f0
    sigma = omega / (2 * q)
    # complex damped frequency keeps one formula through critical damping
    damped = omega * np.sqrt(complex(1 - 1 / (4 * q * q)))
    after = np.maximum(time, 0.0)
    envelope = np.exp(-sigma * after)
    sine = after * np.sinc(damped * after / math.pi)
    cosine = np.cos(damped * after)
    if response in ("bandpass", "notch"):
        shape = omega * envelope * sine
    elif response == "lowpass":
        shape = 1 - envelope * (cosine + sigma * sine)
    else:
        shape = envelope * (cosine - sigma * sine)
    return np.where(time >= 0, shape.real, 0.0)


def fit_step(time, value, f0_nominal, q_nominal, response):
    window = time <= FIT_PERIODS / f0_nominal
    time, value = time[window], value[window]
    if time.size < 8:
        raise ExtractionError(f"only {time.size} samples in the first {FIT_PERIODS:g} periods after the step")
    radian = 1 / (2 * math.pi * f0_nominal)

    # parameters are log f0 over nominal, log Q and delay in radians of nominal f0
    def model(parameters):
        f0 = f0_nominal * math.exp(parameters[0])
        q = math.exp(parameters[1])
        return np.column_stack([np.ones_like(time), step_shape(response, time - parameters[2] * radian, f0, q)])

    def residual(parameters):
        return project(model(parameters), value)[0]

    def cost(parameters):
        return float(np.sum(residual(parameters) ** 2))

    grid = [
        (math.log(ratio), math.log(q_nominal * spread), 0.0)
        for ratio in np.geomspace(*FREQUENCY_SEARCH, 25)
        for spread in np.geomspace(*Q_SEARCH, 21)
    ]
    found = least_squares(residual, min(grid, key=cost), bounds=([-2, -5, -np.inf], [2, 5, np.inf]), x_scale="jac")
    parameters = found.x

    basis = model(parameters)
    remainder, coefficients = project(basis, value)
    fitted = value - remainder
    swing = np.ptp(fitted)
    error = math.sqrt(float(np.mean(remainder**2)))
    if not swing > 0 or error > FIT_RESIDUAL_LIMIT * swing:
        raise ExtractionError(
            f"record does not follow a second-order {response} step response "
            f"(fit residual {error / swing if swing > 0 else math.inf:.1%} of the response)"
        )

    f0 = f0_nominal * math.exp(parameters[0])
    q = math.exp(parameters[1])
    # the lowpass offset is the level before the step
    settled = coefficients[0] + coefficients[1] if response == "lowpass" else coefficients[0]
    deviation = np.sqrt(np.diag(parameter_covariance(found.jac, remainder, coefficients.size)))
    return float(f0), float(q), float(settled), float(f0 * deviation[0]), float(q * deviation[1])


def levenberg_marquardt(residual, parameters, iterations=200):
    """Parameters that minimise the sum of squares of residual, searched from parameters."""
    parameters = np.asarray(parameters, dtype=float)
    return least_squares(residual, parameters, method="lm", max_nfev=iterations * (parameters.size + 1)).x


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nikgic.extractor",
        description="Extract f0 and Q from a step response recorded on the test bus.",
    )
    parser.add_argument("file", help="ngspice wrdata record (time value columns)")
    parser.add_argument("--step", type=float, required=True, help="time of the step in s")
    parser.add_argument("--f0", type=float, required=True, help="nominal f0 of the code in Hz")
    parser.add_argument("--q", type=float, required=True, help="nominal Q of the code")
    parser.add_argument("--clock", type=float, default=32000.0, help="filter clock in Hz")
    parser.add_argument("--origin", type=float, default=0.0, help="time of a clock edge in s")
    parser.add_argument("--response", choices=RESPONSES, default="bandpass")
    parser.add_argument("--column", type=int, default=1, help="value column, 1 for the first vector")
    parser.add_argument("--no-resample", action="store_true", help="time the record as it is")
    arguments = parser.parse_args(argv)

    try:
        time, value = read_wrdata(arguments.file, arguments.column)
        result = extract(
            time,
            value,
            arguments.step,
            arguments.f0,
            arguments.q,
            clock_hz=arguments.clock,
            phase_origin=arguments.origin,
            response=arguments.response,
            resample=not arguments.no_resample,
        )
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f0_hz = {result.f0_hz:.6f}")
    print(f"q = {result.q:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
