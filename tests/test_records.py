import numpy as np
import pytest

from nikgic.extractor import ExtractionError
from nikgic.records import CLOCK_HZ, columns, half_rate_mv, release_time

HALF = 0.5 / CLOCK_HZ


def test_release_time_interpolates_the_run_edge():
    time = np.linspace(0, 100e-6, 1001)
    run = np.where(time < 40.05e-6, 0.0, 1.8)
    assert release_time(time, run, 1.8) == pytest.approx(40.05e-6, abs=0.1e-6)


def test_release_time_fails_without_a_release():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ExtractionError):
        release_time(time, np.zeros_like(time), 1.8)


def test_release_time_fails_when_released_from_the_start():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ExtractionError):
        release_time(time, np.full_like(time, 1.8), 1.8)


def held(time, levels):
    """A staircase that holds each level for half a clock period."""
    return levels[np.minimum((time // HALF).astype(int), len(levels) - 1)]


@pytest.mark.parametrize("amplitude", [0.5e-3, 2e-3])
def test_half_rate_content_is_measured_in_millivolts(amplitude):
    time = np.arange(0, 3e-3, 0.5e-6)
    count = int(3e-3 / HALF) + 1
    slow = 0.9 + 0.05 * np.sin(2 * np.pi * 2000 * np.arange(count) * HALF)
    alternating = amplitude * (-1.0) ** np.arange(count)
    value = held(time, slow + alternating)
    assert half_rate_mv(time, value, 0.0, time[-1]) == pytest.approx(1e3 * amplitude, rel=0.1)


def test_half_rate_content_of_a_smooth_record_is_small():
    time = np.arange(0, 3e-3, 0.5e-6)
    count = int(3e-3 / HALF) + 1
    value = held(time, 0.9 + 0.05 * np.sin(2 * np.pi * 2000 * np.arange(count) * HALF))
    assert half_rate_mv(time, value, 0.0, time[-1]) < 0.05


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        columns(tmp_path / "record.dat")


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text("0 0.9 0 0.9\n1e-6 0.9 1e-6 x\n")
    with pytest.raises(ValueError):
        columns(path)


def test_a_short_record_fails(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text("0 0.9 0 0.9\n1e-6 0.9 1e-6 0.9\n")
    with pytest.raises(ExtractionError):
        columns(path)
