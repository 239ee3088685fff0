import os
import sys
from pathlib import Path

import numpy as np

from nikgic.extractor import ExtractionError, extract
from nikgic.records import CLOCK_HZ, F0_DESIGN_HZ, read_record, release_time

# record, response, q code, gain from the step to the settled output
CASES = (
    ("lowpass_q1", "lowpass", 1, 2.0),
    ("highpass_q1", "highpass", 1, 0.0),
    ("notch_q1", "notch", 1, 1.0),
    ("bandpass_q7", "bandpass", 7, 0.0),
)
VECTORS = ("vout", "testbus", "vin", "vcm", "run")
SMALLEST_STEP = 0.01


def nominal_q(code):
    return 8 / (code + 1)


def level_error_pct(settled, vcm, step, gain):
    """Settled output's distance from gain times the step, in percent of the step."""
    if not abs(step) >= SMALLEST_STEP:
        raise ExtractionError(f"no input step: vin is {1e3 * step:.3g} mV from vcm at release")
    return 100 * abs((settled - vcm) - gain * step) / abs(step)


def measure(path, response, code, gain, vdd):
    time, record = read_record(path, VECTORS)
    release = release_time(time, record["run"], vdd)
    q_nominal = nominal_q(code)
    result = extract(
        time, record["vout"], release, F0_DESIGN_HZ, q_nominal,
        clock_hz=CLOCK_HZ, phase_origin=release, response=response,
    )
    vcm = np.interp(release, time, record["vcm"])
    step = np.interp(release, time, record["vin"]) - vcm
    return (
        100 * abs(result.f0_hz / F0_DESIGN_HZ - 1),
        100 * abs(result.q / q_nominal - 1),
        level_error_pct(result.settled, vcm, step, gain),
    )


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    failures = []
    for name, response, code, gain in CASES:
        try:
            f0_error, q_error, level_error = measure(folder / f"{name}.dat", response, code, gain, vdd)
        except ExtractionError as error:
            failures.append(f"{response} q code {code}: {error}")
            continue
        print(f"case {response} q code {code}")
        print(f"topology_f0_error_pct = {f0_error:.4g}")
        print(f"topology_q_error_pct = {q_error:.4g}")
        print(f"topology_level_error_pct = {level_error:.4g}")
    if failures:
        sys.exit("topologies_post: " + "\ntopologies_post: ".join(failures))


if __name__ == "__main__":
    main()
