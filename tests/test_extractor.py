import importlib.util
import math
import subprocess
import sys
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from nikgic.extractor import ExtractionError, extract, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLOCK = 32000.0
F0 = (2 * CLOCK / math.pi) * math.atan(math.pi * 2000.0 / (2 * CLOCK))
STEP = 250e-6

HALF = 0.5 / CLOCK

# the extractor's share of the f0 and Q budgets, and a quarter of it for records without noise
F0_BAR = 0.002
Q_BAR = 0.02
F0_TOLERANCE = 0.0005
Q_TOLERANCE = 0.005

TESTER_NOISE = 0.3e-3
SEEDS = range(50)


def load_generator():
    specification = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


generate = load_generator()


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


def test_fit_reports_its_uncertainty():
    for name, q in [("bandpass_q4", 4.0), ("bandpass_q1", 1.0)]:
        result = run(name, q)
        assert 0 < result.f0_uncertainty_hz < 1e-5 * F0
        assert 0 < result.q_uncertainty < 1e-4 * q


RAW_MISS = "the whole-record fit reads the raw staircase within {} % of f0, under the 0.05 % tolerance"


@pytest.mark.parametrize(
    "name, q",
    [
        pytest.param("bandpass_q4", 4.0, marks=pytest.mark.xfail(strict=False, reason=RAW_MISS.format(0.033))),
        pytest.param("bandpass_q8", 8.0, marks=pytest.mark.xfail(strict=False, reason=RAW_MISS.format(0.012))),
        ("bandpass_q1", 1.0),
    ],
)
def test_raw_staircase_errs_more(name, q):
    resampled = abs(run(name, q).f0_hz / F0 - 1)
    raw = abs(run(name, q, resample=False).f0_hz / F0 - 1)
    assert raw > 10 * resampled
    assert raw > F0_TOLERANCE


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


def bilinear_poles(f0, q):
    """f0 and Q of the poles that the bilinear network maps the prototype's to."""
    omega = 2 * math.pi * f0
    pole = omega * complex(-1 / (2 * q), math.sqrt(1 - 1 / (4 * q * q)))
    mapped = np.log((1 + pole * HALF / 2) / (1 - pole * HALF / 2)) / HALF
    return abs(mapped) / (2 * math.pi), abs(mapped) / (2 * abs(mapped.real))


def test_bilinear_network():
    result = run("bilinear_bandpass_q4", 4.0)
    check(result, *bilinear_poles(2000.0, 4.0))
    assert result.f0_hz == pytest.approx(F0, rel=2e-4)


def test_two_phases_of_a_period():
    # the second phase holds 10 mV more and 20 % more of the ringing
    result = run("bilinear_bandpass_q4_phases", 4.0)
    check(result, *bilinear_poles(2000.0, 4.0))
    assert result.settled == pytest.approx(0.905, abs=1e-4)


@pytest.mark.parametrize("drift, tail", [(1.0, 0.0), (-1.0, 0.0), (0.0, 2e-3), (0.0, -2e-3)])
def test_drift_and_tail_without_noise(drift, tail):
    time, value = generate.record("bandpass", 4.0, 0.1, f0=2000.0, network="bilinear", drift=drift, tail=tail)
    result = extract(time, value, STEP, F0, 4.0)
    check(result, *bilinear_poles(2000.0, 4.0))
    # the level at the last held value, which ends less than two holds before the record
    assert result.settled == pytest.approx(0.9 + drift * (time[-1] - STEP), abs=2 * HALF * abs(drift) + 2e-6)


# bilinear staircases as the tester records them: 0.3 mV rms on every sample of a 100 mV step
TESTER = {
    "noise_q4": dict(q=4.0),
    "noise_q8": dict(q=8.0),
    "drift_rising": dict(q=4.0, drift=1.0),
    "drift_falling": dict(q=4.0, drift=-1.0),
    "tail_above": dict(q=4.0, tail=2e-3),
    "tail_below": dict(q=4.0, tail=-2e-3),
}

# spread over the seeds, about 1.4 times the fit's own at Q = 4 and Q = 8
F0_SPREAD = 0.0007
Q_SPREAD = {4.0: 0.006, 8.0: 0.011}


@cache
def seeded_errors(case):
    """Relative f0 and Q errors, their reported uncertainties and the settled level's error for each seed."""
    settings = TESTER[case]
    f0, q = bilinear_poles(2000.0, settings["q"])
    rows = []
    for seed in SEEDS:
        time, value = generate.record(
            "bandpass", step=0.1, f0=2000.0, network="bilinear", noise=TESTER_NOISE,
            seed=(list(TESTER).index(case), seed), **settings,
        )
        result = extract(time, value, STEP, F0, settings["q"])
        assert result.method == "ringing"
        level = 0.9 + settings.get("drift", 0.0) * (time[-1] - STEP)
        rows.append(
            (result.f0_hz / f0 - 1, result.q / q - 1, result.f0_uncertainty_hz / f0, result.q_uncertainty / q,
             result.settled - level)
        )
    return np.array(rows)


@pytest.mark.parametrize("case", [case for case in TESTER if case != "noise_q8"])
def test_tester_record_within_bars_for_every_seed(case):
    f0_error, q_error = seeded_errors(case)[:, :2].T
    assert np.max(np.abs(f0_error)) <= F0_BAR
    assert np.max(np.abs(q_error)) <= Q_BAR


def test_tester_record_at_q8_within_bars():
    # 6 of 1000 other seeds put Q beyond 2 %, as the fit's own spread of 0.72 % predicts, so Q's bar is a count
    f0_error, q_error = seeded_errors("noise_q8")[:, :2].T
    assert np.max(np.abs(f0_error)) <= F0_BAR
    assert np.sum(np.abs(q_error) > Q_BAR) <= 1


@pytest.mark.parametrize("case", TESTER)
def test_tester_record_spread_and_bias(case):
    f0_error, q_error = seeded_errors(case)[:, :2].T
    assert np.std(f0_error) <= F0_SPREAD
    assert np.std(q_error) <= Q_SPREAD[TESTER[case]["q"]]
    # timing crossings instead, the tail biased f0 by 0.14 % and Q by 2.4 %
    assert abs(np.mean(f0_error)) <= 0.0004
    assert abs(np.mean(q_error)) <= 0.003


@pytest.mark.parametrize("case", TESTER)
def test_reported_uncertainty_matches_spread(case):
    f0_error, q_error, f0_uncertainty, q_uncertainty = seeded_errors(case)[:, :4].T
    # fifty seeds give the spread to about 10 %
    assert 0.6 <= np.std(f0_error) / np.sqrt(np.mean(f0_uncertainty**2)) <= 1.6
    assert 0.6 <= np.std(q_error) / np.sqrt(np.mean(q_uncertainty**2)) <= 1.6


@pytest.mark.parametrize("case", TESTER)
def test_tester_settled_level(case):
    assert np.max(np.abs(seeded_errors(case)[:, 4])) <= 0.4e-3


def test_tester_noise_without_a_step_fails():
    for seed in range(10):
        time, value = generate.record(
            "bandpass", 4.0, 0.0, f0=2000.0, network="bilinear", noise=TESTER_NOISE, seed=seed
        )
        with pytest.raises(ExtractionError, match="ringing"):
            extract(time, value, STEP, F0, 4.0)


def test_tester_record_with_missing_samples_fails():
    time, value = generate.record("bandpass", 4.0, 0.1, f0=2000.0, network="bilinear", noise=TESTER_NOISE)
    kept = (time < 1.0e-3) | (time > 1.04e-3)
    with pytest.raises(ExtractionError, match="too coarse"):
        extract(time[kept], value[kept], STEP, F0, 4.0)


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
