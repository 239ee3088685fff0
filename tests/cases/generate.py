import math
import sys
from pathlib import Path

import numpy as np

CLOCK = 32000.0
HOLD = 0.5 / CLOCK
BUS = 2e-6
VCM = 0.9
F0 = (2 * CLOCK / math.pi) * math.atan(math.pi * 2000.0 / (2 * CLOCK))
START = 200e-6
STEP = 250e-6
LENGTH = 2.2e-3

CASES = {
    "bandpass_q4": dict(response="bandpass", q=4.0, step=0.1),
    "bandpass_q8": dict(response="bandpass", q=8.0, step=0.1),
    "bandpass_q1": dict(response="bandpass", q=1.0, step=0.2),
    "bandpass_q4_f0_low_q_high": dict(response="bandpass", f0=0.95 * F0, q=4.6, step=0.1),
    "bandpass_q8_f0_high_q_low": dict(response="bandpass", f0=1.05 * F0, q=6.8, step=0.1),
    "bandpass_q4_negative": dict(response="bandpass", q=4.0, step=-0.1, origin=3.2e-6),
    "bandpass_q4_offset": dict(response="bandpass", q=4.0, step=0.1, offset=0.037, reference=True),
    "bandpass_q1_negative_offset": dict(response="bandpass", q=1.0, step=-0.2, offset=-0.052),
    "bandpass_q4_code15": dict(response="bandpass", f0=F0 / 15, q=4.0, step=0.1, sample=10e-6, length=33e-3),
    "bandpass_q4_truncated": dict(response="bandpass", q=4.0, step=0.1, length=1.75e-3),
    "bandpass_q4_no_ringing": dict(response="bandpass", q=0.3, step=0.1),
    "lowpass_q1": dict(response="lowpass", q=1.0, step=0.2),
    "lowpass_q2": dict(response="lowpass", q=2.0, step=0.2),
    "lowpass_q1_f0_high_q_low": dict(response="lowpass", f0=1.06 * F0, q=0.85, step=0.2),
    "lowpass_q2_f0_low_q_high": dict(response="lowpass", f0=0.94 * F0, q=2.3, step=0.2),
    "highpass_q1": dict(response="highpass", q=1.0, step=0.2),
    "notch_q1": dict(response="notch", q=1.0, step=0.2),
    "bilinear_bandpass_q4": dict(response="bandpass", f0=2000.0, q=4.0, step=0.1, network="bilinear"),
    "bilinear_bandpass_q4_phases": dict(
        response="bandpass", f0=2000.0, q=4.0, step=0.1, network="bilinear", phase_step=0.01, phase_mix=0.2
    ),
}

FLAWS = {
    "garbled": (120, lambda time, value: f"{time:.6e} {value:.6f}".replace("0.", "O.", 1)),
    "nan": (120, lambda time, value: f"{time:.6e} nan"),
    "backwards": (120, lambda time, value: f"{time - 5e-6:.6e} {value:.6f}"),
}


def prototype(response, f0, q):
    omega = 2 * math.pi * f0
    numerator = {
        "bandpass": [0.0, 2 * omega / q, 0.0],
        "lowpass": [0.0, 0.0, omega * omega],
        "highpass": [1.0, 0.0, 0.0],
        "notch": [1.0, 0.0, omega * omega],
    }[response]
    return numerator, [1.0, omega / q, omega * omega]


def step_response(response, f0, q, step, time):
    numerator, denominator = prototype(response, f0, q)

    # residues of H(s)/s at the two poles, plus the final value
    output = np.full(time.shape, numerator[2] / denominator[2], dtype=complex)
    for pole in np.roots(denominator):
        residue = np.polyval(numerator, pole) / (pole * np.polyval(np.polyder(denominator), pole))
        output += residue * np.exp(pole * time)
    return step * output.real


def bilinear_response(response, f0, q, step, count):
    rate = 2 / HOLD

    def transform(coefficients):
        second, first, zeroth = coefficients
        return [
            second * rate * rate + first * rate + zeroth,
            2 * (zeroth - second * rate * rate),
            second * rate * rate - first * rate + zeroth,
        ]

    numerator, denominator = (transform(part) for part in prototype(response, f0, q))
    output = np.zeros(count)
    for index in range(count):
        total = step * sum(numerator[: index + 1])
        total -= sum(denominator[delay] * output[index - delay] for delay in (1, 2) if delay <= index)
        output[index] = total / denominator[0]
    return output


def record(
    response,
    q,
    step,
    f0=F0,
    offset=0.0,
    origin=0.0,
    sample=1e-6,
    length=LENGTH,
    reference=False,
    network="continuous",
    drift=0.0,
    tail=0.0,
    tail_time=300e-6,
    noise=0.0,
    seed=0,
    phase_step=0.0,
    phase_mix=0.0,
):
    count = math.ceil((STEP + length - origin) / HOLD) + 1
    begin = origin + np.arange(count) * HOLD
    middle = begin + 0.5 * HOLD
    if network == "bilinear":
        first = round((STEP - origin) / HOLD)
        held = np.zeros(count)
        held[first:] = bilinear_response(response, f0, q, step, count - first)
    else:
        held = step_response(response, f0, q, step, middle - STEP)
    held[middle < STEP] = 0.0

    # the second phase of each period holds another mix: part of the step, more of the response
    second = (np.arange(count) % 2) * (middle >= STEP)
    held += second * (phase_step + phase_mix * held)
    held += VCM + offset

    # a drifting level and a settling tail from the step on the held output
    held += drift * (middle - STEP)
    held += np.where(middle >= STEP, tail * np.exp(-np.maximum(middle - STEP, 0.0) / tail_time), 0.0)

    # test bus pole on the held staircase
    decay = math.exp(-HOLD / BUS)
    entry = np.empty(count)
    entry[0] = held[0]
    for index in range(1, count):
        entry[index] = held[index - 1] + (entry[index - 1] - held[index - 1]) * decay

    time = START + sample * np.arange(round((STEP + length - START) / sample) + 1)
    index = np.floor((time - origin) / HOLD).astype(int)
    value = held[index] + (entry[index] - held[index]) * np.exp(-(time - begin[index]) / BUS)
    if noise:
        # tester noise on every digitised sample
        value = value + noise * np.random.default_rng(seed).standard_normal(value.size)
    if reference:
        return [time, np.full(time.shape, VCM), time, value]
    return [time, value]


def header(name, settings):
    described = ", ".join(f"{key} {value:.6g}" if isinstance(value, float) else f"{key} {value}" for key, value in settings.items())
    return f"# generated by tests/cases/generate.py, case {name} ({described})"


def write(folder, name, columns, settings, flaw=None):
    lines = [header(name, settings)]
    if len(columns) > 2:
        lines.append("time v(vcm) time v(vout)")
    rows = np.column_stack(columns)
    for number, row in enumerate(rows):
        if flaw and number == flaw[0]:
            lines.append(flaw[1](row[0], row[1]))
        else:
            lines.append(" ".join(f"{entry:.6e}" if column % 2 == 0 else f"{entry:.6f}" for column, entry in enumerate(row)))
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, settings in CASES.items():
        settings = {"f0": F0, **settings}
        write(folder, name, record(**settings), settings)

    # short records with one flawed line
    settings = {"response": "bandpass", "f0": F0, "q": 4.0, "step": 0.1, "length": 0.2e-3}
    for flaw, (line, change) in FLAWS.items():
        write(folder, f"bandpass_q4_{flaw}", record(**settings), {**settings, "flaw": flaw}, (line, change))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
