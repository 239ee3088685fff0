import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

RESPONSES = ("bandpass", "lowpass", "highpass", "notch")
RINGING_Q = 2.0
MINIMUM_PERIODS = 4.0
FIT_PERIODS = 2.0
HOLD_FRACTION = 0.9
LOBE_FLOOR = 0.05
SMOOTHING = 1 / 16
MINIMUM_LOBES = 3
SPACING_TOLERANCE = 0.25
FIT_RESIDUAL_LIMIT = 0.05


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    f0_hz: float
    q: float
    method: str
    settled: float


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
    Above a nominal Q of 2 the crossings and decay of the ringing are timed, and
    otherwise a step response of the given kind is fitted over the first two periods.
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
        f0, q, settled = time_ringing(samples, levels, f0_nominal, smooth=resample)
        return Extraction(float(f0), float(q), "ringing", settled)
    f0, q, settled = fit_step(samples - step_time, levels, f0_nominal, q_nominal, response)
    return Extraction(float(f0), float(q), "fit", settled)


def time_ringing(time, value, f0_nominal, smooth=True):
    # a boxcar is linear and time-invariant, so it keeps the damped frequency and the decay
    if smooth:
        time, value = boxcar(time, value, SMOOTHING / f0_nominal)

    last = value[time >= time[-1] - 1 / f0_nominal]
    level = 0.5 * float(last.max() + last.min())
    for _ in range(30):
        damped, sigma, span = ringing_rates(time, value - level)
        inside = (time >= span[0]) & (time <= span[1])
        update = settled_level(time[inside], value[inside], damped, sigma)
        moved = abs(update - level)
        level = update
        if moved <= 1e-9 * np.ptp(value[inside]):
            break
    damped, sigma, span = ringing_rates(time, value - level)

    inside = (time >= span[0]) & (time <= span[1])
    basis = damped_basis(time[inside], damped, sigma)
    coefficients = np.linalg.lstsq(basis, value[inside], rcond=None)[0]
    error = math.sqrt(float(np.mean((value[inside] - basis @ coefficients) ** 2)))
    amplitude = math.hypot(coefficients[1], coefficients[2])
    if error > FIT_RESIDUAL_LIMIT * amplitude:
        raise ExtractionError(
            f"no ringing: the record departs from a damped sine by {error / amplitude:.1%} of its amplitude"
        )

    omega = math.hypot(damped, sigma)
    return omega / (2 * math.pi), omega / (2 * sigma), float(coefficients[0])


def boxcar(time, value, width):
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    inside = (time - width / 2 >= time[0]) & (time + width / 2 <= time[-1])
    centre = time[inside]
    upper = np.interp(centre + width / 2, time, integral)
    lower = np.interp(centre - width / 2, time, integral)
    return centre, (upper - lower) / width


def ringing_rates(time, ringing):
    positive = ringing > 0
    edges = np.flatnonzero(positive[1:] != positive[:-1])
    crossings = np.array([crossing_time(time, ringing, index) for index in edges])
    areas = np.array(
        [
            lobe_area(time, ringing, crossings[lobe], crossings[lobe + 1], edges[lobe] + 1, edges[lobe + 1] + 1)
            for lobe in range(edges.size - 1)
        ]
    )

    # the lobe ahead of the first crossing is cut by the step and is left out
    largest = areas[:MINIMUM_LOBES].max(initial=0.0)
    lobes = 0
    while lobes < areas.size and areas[lobes] >= LOBE_FLOOR * largest:
        lobes += 1
    if lobes < MINIMUM_LOBES:
        raise ExtractionError(
            f"no ringing: {lobes} lobes about the settled level were found, and {MINIMUM_LOBES} are needed"
        )
    crossings = crossings[: lobes + 1]
    areas = areas[:lobes]

    # crossings between large lobes are timed best
    count = np.arange(lobes + 1)
    weight = np.concatenate([areas[:1], np.sqrt(areas[:-1] * areas[1:]), areas[-1:]])
    slope, intercept = np.polyfit(count, crossings, 1, w=weight)
    if np.max(np.abs(crossings - (intercept + slope * count))) > SPACING_TOLERANCE * slope:
        raise ExtractionError("no ringing: crossings of the settled level are not evenly spaced")
    damped = math.pi / slope

    # lobe areas fall by exp(-sigma pi / wd) from each lobe to the next
    decay = np.polyfit(count[:-1], np.log(areas), 1, w=areas)[0]
    if decay >= 0:
        raise ExtractionError("ringing does not decay, so the filter is unstable or undamped")
    return damped, -decay * damped / math.pi, (crossings[0], crossings[-1])


def crossing_time(time, ringing, index):
    low = max(index - 1, 0)
    high = min(index + 3, time.size)
    left, right = time[index], time[index + 1]
    linear = left - ringing[index] * (right - left) / (ringing[index + 1] - ringing[index])
    if high - low < 4:
        return linear

    span = right - left
    local = (time[low:high] - left) / span
    roots = np.roots(np.polyfit(local, ringing[low:high], 3))
    roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
    if roots.size == 0:
        return linear
    nearest = roots[np.argmin(np.abs(left + roots * span - linear))]
    return left + nearest * span


def lobe_area(time, ringing, start_time, stop_time, start, stop):
    edge_time = np.concatenate([[start_time], time[start:stop], [stop_time]])
    edge_value = np.concatenate([[0.0], np.abs(ringing[start:stop]), [0.0]])
    return float(np.sum(np.diff(edge_time) * (edge_value[1:] + edge_value[:-1])) / 2)


def settled_level(time, value, damped, sigma):
    basis = damped_basis(time, damped, sigma)
    return float(np.linalg.lstsq(basis, value, rcond=None)[0][0])


def damped_basis(time, damped, sigma):
    origin = time[0]
    envelope = np.exp(-sigma * (time - origin))
    phase = damped * (time - origin)
    return np.column_stack([np.ones_like(time), envelope * np.cos(phase), envelope * np.sin(phase)])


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

    def model(parameters):
        f0 = f0_nominal * math.exp(parameters[0])
        q = math.exp(parameters[1])
        basis = np.column_stack([np.ones_like(time), step_shape(response, time - parameters[2] * radian, f0, q)])
        coefficients = np.linalg.lstsq(basis, value, rcond=None)[0]
        return basis @ coefficients, coefficients

    def residual(parameters):
        if abs(parameters[0]) > 2 or abs(parameters[1]) > 5:
            return np.full(value.shape, np.inf)
        return value - model(parameters)[0]

    # coarse grid then Levenberg-Marquardt on log f0, log Q and delay
    grid = [
        np.array([math.log(ratio), math.log(q_nominal * spread), 0.0])
        for ratio in np.geomspace(0.6, 1.6, 25)
        for spread in np.geomspace(0.3, 3.0, 21)
    ]
    parameters = min(grid, key=lambda guess: float(np.sum(residual(guess) ** 2)))
    parameters = levenberg_marquardt(residual, parameters)

    fitted, coefficients = model(parameters)
    swing = np.ptp(fitted)
    error = math.sqrt(float(np.mean((value - fitted) ** 2)))
    if not swing > 0 or error > FIT_RESIDUAL_LIMIT * swing:
        raise ExtractionError(
            f"record does not follow a second-order {response} step response "
            f"(fit residual {error / swing if swing > 0 else math.inf:.1%} of the response)"
        )

    f0 = f0_nominal * math.exp(parameters[0])
    q = math.exp(parameters[1])
    # the lowpass offset is the level before the step
    settled = coefficients[0] + coefficients[1] if response == "lowpass" else coefficients[0]
    return f0, q, float(settled)


def levenberg_marquardt(residual, parameters, iterations=200):
    damping = 1e-3
    current = residual(parameters)
    cost = float(current @ current)
    for _ in range(iterations):
        jacobian = np.empty((current.size, parameters.size))
        for column in range(parameters.size):
            delta = np.zeros(parameters.size)
            delta[column] = 1e-6
            jacobian[:, column] = (residual(parameters + delta) - residual(parameters - delta)) / 2e-6
        gradient = jacobian.T @ current
        curvature = jacobian.T @ jacobian
        scale = np.diag(np.diag(curvature)) + 1e-12 * np.eye(parameters.size)

        while True:
            step = np.linalg.solve(curvature + damping * scale, -gradient)
            trial = parameters + step
            candidate = residual(trial)
            trial_cost = float(candidate @ candidate)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return parameters
        improvement = cost - trial_cost
        parameters, current, cost = trial, candidate, trial_cost
        damping = max(damping / 3, 1e-12)
        if np.max(np.abs(step)) < 1e-10 or improvement <= 1e-15 * cost:
            break
    return parameters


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
