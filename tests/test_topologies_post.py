import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nikgic.extractor import ExtractionError, step_shape
from nikgic.records import F0_DESIGN_HZ
from nikgic.topologies_post import level_error_pct

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
VCM = 0.91
STEP = 0.12
RELEASE = 250.0055e-6

# record, response, nominal q, f0 ratio, q ratio, gain, settled level in steps
RECORDS = {
    "lowpass_q1": ("lowpass", 4.0, 1.01, 1.05, 2.0, 1.94),
    "highpass_q1": ("highpass", 4.0, 0.98, 0.90, 0.0, 0.05),
    "notch_q1": ("notch", 4.0, 1.03, 1.10, 1.0, 1.08),
    "bandpass_q7": ("bandpass", 1.0, 0.99, 0.95, 0.0, -0.02),
}


def write_record(folder, name, response, q, f0_ratio, q_ratio, gain, settled):
    time = np.arange(0, 2.7e-3, 1e-6)
    shape = step_shape(response, time - RELEASE, f0_ratio * F0_DESIGN_HZ, q_ratio * q)
    after = time >= RELEASE
    if response == "lowpass":
        vout = VCM + settled * STEP * shape
    else:
        vout = VCM + STEP * (0.5 * shape + settled * after)
    vin = np.full(time.shape, VCM + STEP)
    vcm = np.full(time.shape, VCM)
    run = np.where(after, VDD, 0.0)
    rows = np.column_stack([column for vector in (vout, vout, vin, vcm, run) for column in (time, vector)])
    np.savetxt(folder / f"{name}.dat", rows, fmt="%.9e")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run(
        [sys.executable, "-m", "nikgic.topologies_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def figures(output):
    cases = {}
    for line in output.splitlines():
        if line.startswith("case "):
            case = cases.setdefault(line, {})
        else:
            name, value = line.split(" = ")
            case[name] = float(value)
    return cases


@pytest.fixture
def records(tmp_path):
    for name, settings in RECORDS.items():
        write_record(tmp_path, name, *settings)
    return tmp_path


def test_level_error_known_answers():
    assert level_error_pct(VCM + 0.2, VCM, 0.1, 2.0) == pytest.approx(0.0, abs=1e-9)
    assert level_error_pct(VCM + 0.194, VCM, 0.1, 2.0) == pytest.approx(6.0)
    # a factor of 2 and a swapped sign
    assert level_error_pct(VCM + 0.1, VCM, 0.1, 2.0) == pytest.approx(100.0)
    assert level_error_pct(VCM - 0.1, VCM, 0.1, 1.0) == pytest.approx(200.0)
    assert level_error_pct(VCM + 0.003, VCM, 0.1, 0.0) == pytest.approx(3.0)


def test_level_error_needs_a_step():
    with pytest.raises(ExtractionError, match="no input step"):
        level_error_pct(VCM, VCM, 0.001, 1.0)


def test_every_case_known_answers(records):
    result = post(records)
    assert result.returncode == 0, result.stderr
    cases = figures(result.stdout)
    assert list(cases) == [
        "case lowpass q code 1",
        "case highpass q code 1",
        "case notch q code 1",
        "case bandpass q code 7",
    ]
    for case, (response, q, f0_ratio, q_ratio, gain, settled) in zip(cases.values(), RECORDS.values()):
        assert case["topology_f0_error_pct"] == pytest.approx(100 * abs(f0_ratio - 1), abs=0.05)
        assert case["topology_q_error_pct"] == pytest.approx(100 * abs(q_ratio - 1), abs=0.5)
        # the step is 120 mV from a vcm of 910 mV in the record, not the deck's 100 mV from vdd/2
        assert case["topology_level_error_pct"] == pytest.approx(100 * abs(settled - gain), abs=0.2)


def test_missing_record_fails(records):
    (records / "notch_q1.dat").unlink()
    result = post(records)
    assert result.returncode != 0
    assert f"notch q code 1: no record {records / 'notch_q1.dat'}" in result.stderr


def test_garbled_record_fails(records):
    path = records / "highpass_q1.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-04", "x-04", 1)
    path.write_text("\n".join(lines) + "\n")
    result = post(records)
    assert result.returncode != 0
    assert f"highpass q code 1: cannot read {path}" in result.stderr


def test_record_without_release_fails(records):
    path = records / "bandpass_q7.dat"
    rows = np.loadtxt(path)
    rows[:, 9] = 0.0
    np.savetxt(path, rows, fmt="%.9e")
    result = post(records)
    assert result.returncode != 0
    assert "bandpass q code 7: the sequencer never released the filter" in result.stderr
