import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nikgic.extractor import ExtractionError, extract, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLOCK = 32000.0
F0 = (2 * CLOCK / math.pi) * math.atan(math.pi * 2000.0 / (2 * CLOCK))
STEP = 250e-6

# a quarter of the extractor's share of the f0 and Q budgets (0.2 % and 2 %)
F0_TOLERANCE = 0.0005
Q_TOLERANCE = 0.005


def run(name, q_nominal, f0_nominal=F0, column=1, **options):
    time, value = read_wrdata(CASES / f"{name}.txt", column)
    return extract(time, value, STEP, f0_nominal, q_nominal, **options)


def check(result, f0, q):
    assert result.f0_hz == pytest.approx(f0, rel=F0_TOLERANCE)
    assert result.q == pytest.approx(q, rel=Q_TOLERANCE)


@pytest.mark.parametrize(
    "name, q, method",
    [
        ("bandpass_q4", 4.0, "ringing"),
        ("bandpass_q8", 8.0, "ringing"),
        ("bandpass_q1", 1.0, "fit"),
    ],
)
def test_bandpass_staircase(name, q, method):
    result = run(name, q)
    assert result.method == method
    check(result, F0, q)
    assert result.settled == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("name, q", [("bandpass_q4", 4.0), ("bandpass_q8", 8.0), ("bandpass_q1", 1.0)])
def test_raw_staircase_errs_more(name, q):
    resampled = abs(run(name, q).f0_hz / F0 - 1)
    raw = abs(run(name, q, resample=False).f0_hz / F0 - 1)
    assert raw > F0_TOLERANCE
    assert raw > 10 * resampled


@pytest.mark.parametrize("name, q", [("lowpass_q1", 1.0), ("lowpass_q2", 2.0)])
def test_lowpass_step(name, q):
    result = run(name, q, response="lowpass")
    assert result.method == "fit"
    check(result, F0, q)
    assert result.settled == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize(
    "name, q_nominal, f0, q",
    [
        ("lowpass_q1_f0_high_q_low", 1.0, 1.06 * F0, 0.85),
        ("lowpass_q2_f0_low_q_high", 2.0, 0.94 * F0, 2.3),
    ],
)
def test_lowpass_away_from_nominal(name, q_nominal, f0, q):
    result = run(name, q_nominal, response="lowpass")
    check(result, f0, q)
    assert (result.f0_hz > F0) == (f0 > F0)
    assert (result.q > q_nominal) == (q > q_nominal)


@pytest.mark.parametrize(
    "name, q_nominal, f0, q",
    [
        ("bandpass_q4_f0_low_q_high", 4.0, 0.95 * F0, 4.6),
        ("bandpass_q8_f0_high_q_low", 8.0, 1.05 * F0, 6.8),
    ],
)
def test_ringing_away_from_nominal(name, q_nominal, f0, q):
    result = run(name, q_nominal)
    assert result.method == "ringing"
    check(result, f0, q)
    assert (result.f0_hz > F0) == (f0 > F0)
    assert (result.q > q_nominal) == (q > q_nominal)


@pytest.mark.parametrize("response", ["highpass", "notch"])
def test_other_responses(response):
    check(run(f"{response}_q1", 1.0, response=response), F0, 1.0)


def test_wrong_response_fails():
    with pytest.raises(ExtractionError, match="does not follow a second-order lowpass step response"):
        run("bandpass_q1", 1.0, response="lowpass")


def test_negative_step():
    result = run("bandpass_q4_negative", 4.0, phase_origin=3.2e-6)
    check(result, F0, 4.0)
    assert result.settled == pytest.approx(0.9, abs=1e-4)


def test_negative_step_with_offset_at_low_q():
    result = run("bandpass_q1_negative_offset", 1.0)
    check(result, F0, 1.0)
    assert result.settled == pytest.approx(0.848, abs=1e-4)


def test_dc_offset():
    result = run("bandpass_q4_offset", 4.0, column=3)
    check(result, F0, 4.0)
    assert result.settled == pytest.approx(0.937, abs=1e-4)


def test_slowest_code():
    check(run("bandpass_q4_code15", 4.0, f0_nominal=F0 / 15), F0 / 15, 4.0)


def test_bilinear_network():
    half = 0.5 / CLOCK
    omega = 2 * math.pi * 2000.0
    pole = omega * complex(-1 / 8, math.sqrt(1 - 1 / 64))
    mapped = np.log((1 + pole * half / 2) / (1 - pole * half / 2)) / half
    result = run("bilinear_bandpass_q4", 4.0)
    check(result, abs(mapped) / (2 * math.pi), abs(mapped) / (2 * abs(mapped.real)))
    assert result.f0_hz == pytest.approx(F0, rel=2e-4)


def test_truncated_record_fails():
    with pytest.raises(ExtractionError, match=r"too short.* 3\.49 periods"):
        run("bandpass_q4_truncated", 4.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read .*absent.txt"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "flaw, message",
    [
        ("garbled", r"line 122: cannot read '3\.200000e-04 O\.934484' as numbers"),
        ("nan", "line 122: .* not finite"),
        ("backwards", "line 122: time .* goes back"),
    ],
)
def test_flawed_file_fails(flaw, message):
    with pytest.raises(ExtractionError, match=message):
        read_wrdata(CASES / f"bandpass_q4_{flaw}.txt")


def test_missing_column_fails():
    with pytest.raises(ExtractionError, match="no column 4"):
        read_wrdata(CASES / "bandpass_q4_offset.txt", 4)


def test_no_ringing_fails():
    with pytest.raises(ExtractionError, match="no ringing"):
        run("bandpass_q4_no_ringing", 4.0)


def test_flat_record_fails():
    with pytest.raises(ExtractionError, match="flat"):
        run("bandpass_q4_offset", 4.0, column=1)


def test_growing_ringing_fails():
    time, value = read_wrdata(CASES / "bandpass_q4.txt")
    # undo the decay of Q = 4 and grow as Q = -40 would
    sigma = 2 * math.pi * F0 / (2 * 4.0)
    growth = np.exp(1.1 * sigma * np.maximum(time - STEP, 0))
    with pytest.raises(ExtractionError, match="does not decay"):
        extract(time, 0.9 + (value - 0.9) * growth, STEP, F0, 4.0)


def test_coarse_record_fails():
    time, value = read_wrdata(CASES / "bandpass_q4.txt")
    with pytest.raises(ExtractionError, match="too coarse"):
        extract(time[::20], value[::20], STEP, F0, 4.0)


def test_bad_arrays_fail():
    time, value = read_wrdata(CASES / "bandpass_q4.txt")
    broken = value.copy()
    broken[900] = np.nan
    with pytest.raises(ExtractionError, match="sample 900 .* not a finite number"):
        extract(time, broken, STEP, F0, 4.0)
    shuffled = time.copy()
    shuffled[[900, 901]] = shuffled[[901, 900]]
    with pytest.raises(ExtractionError, match="time goes back at sample 901"):
        extract(shuffled, value, STEP, F0, 4.0)
    with pytest.raises(ExtractionError, match="before the record starts"):
        extract(time, value, 100e-6, F0, 4.0)
    with pytest.raises(ExtractionError, match="unknown response"):
        extract(time, value, STEP, F0, 1.0, response="allpass")


def command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "nikgic.extractor", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_prints_figures():
    finished = command(
        str(CASES / "bandpass_q4_offset.txt"), "--step", "250e-6", "--f0", str(F0), "--q", "4", "--column", "3"
    )
    assert finished.returncode == 0, finished.stderr
    lines = finished.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["f0_hz", "q"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(F0, rel=F0_TOLERANCE)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(4.0, rel=Q_TOLERANCE)


def test_command_fails_with_message():
    finished = command(str(CASES / "bandpass_q4_truncated.txt"), "--step", "250e-6", "--f0", str(F0), "--q", "4")
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert "too short" in finished.stderr


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "generate.py"), str(tmp_path)], check=True)
    fresh = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert fresh == sorted(path.name for path in CASES.glob("*.txt"))
    for name in fresh:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
