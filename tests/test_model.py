import math

import pytest

from nikgic.model import ideal_f0, warped

UNIT = 50e-15
CR = 4 * UNIT


def design(**changes):
    """Design values at f0 code 1 and q code 1: each q half is a fixed quarter unit and bit 0."""
    elements = {"y1": CR, "y4": CR, "g3": CR, "g4": CR, "bank1": 32 * CR / math.pi, "bank2": 32 * CR / math.pi,
                "q1": UNIT / 2, "q2": UNIT / 2}
    return elements | changes


def test_design_values_give_the_warped_design_f0_and_q_of_4():
    result = ideal_f0(design())
    assert result["f0_hz"] == pytest.approx(2000.0, rel=1e-9)
    assert result["f0_warped_hz"] == pytest.approx(1993.6, abs=0.05)
    assert result["q"] == pytest.approx(4.0, rel=1e-9)


def test_warping_at_a_step_of_one_over_fs_is_not_used():
    assert warped(2000.0) == pytest.approx(1993.6, abs=0.05)
    assert warped(2000.0) != pytest.approx(1974.9, abs=1.0)


@pytest.mark.parametrize("code", [2, 15])
def test_bank_code_scales_f0_down(code):
    result = ideal_f0(design(bank1=code * 32 * CR / math.pi, bank2=code * 32 * CR / math.pi))
    assert result["f0_hz"] == pytest.approx(2000.0 / code, rel=1e-9)
    assert result["q"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("qcode", [0, 7])
def test_q_half_sets_q(qcode):
    half = (qcode + 1) * UNIT / 4
    assert ideal_f0(design(q1=half, q2=half))["q"] == pytest.approx(8 / (qcode + 1), rel=1e-9)


def test_one_bank_doubled_lowers_f0_by_root_two_and_raises_q():
    doubled = ideal_f0(design(bank1=2 * 32 * CR / math.pi))
    assert doubled["f0_hz"] == pytest.approx(2000.0 / math.sqrt(2), rel=1e-9)
    assert doubled["q"] == pytest.approx(4.0 / math.sqrt(2), rel=1e-9)
    doubled = ideal_f0(design(bank2=2 * 32 * CR / math.pi))
    assert doubled["f0_hz"] == pytest.approx(2000.0 / math.sqrt(2), rel=1e-9)
    assert doubled["q"] == pytest.approx(4.0 * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("name,power", [("y1", 0.5), ("y4", 0.5), ("g4", 0.5), ("g3", -0.5)])
def test_each_bilinear_element_moves_f0_by_half_its_error(name, power):
    result = ideal_f0(design(**{name: 1.01 * CR}))
    assert result["f0_hz"] == pytest.approx(2000.0 * 1.01 ** power, rel=1e-9)


def test_offsets_leave_f0_and_q_and_set_the_levels():
    plain = ideal_f0(design())
    for offsets in ({"offset_a": 1e-3}, {"offset_b": 1e-3}, {"vcm_error": 1e-3}, {"offset_a": -2e-3, "offset_b": 3e-3}):
        moved = ideal_f0(design(**offsets))
        assert moved["f0_hz"] == pytest.approx(plain["f0_hz"], rel=1e-12)
        assert moved["q"] == pytest.approx(plain["q"], rel=1e-12)
    # q = 4, so gq = g/4 and va = (1 + gq/g)(vcm_error - 2 offset_b - offset_a), vb = vcm_error - 2 offset_b
    levels = ideal_f0(design(offset_a=1e-3))["levels"]
    assert levels["va"] == pytest.approx(-1.25e-3, rel=1e-9)
    assert levels["vb"] == pytest.approx(0.0, abs=1e-12)
    levels = ideal_f0(design(offset_b=1e-3))["levels"]
    assert levels["vb"] == pytest.approx(-2e-3, rel=1e-9)
    assert levels["c"] - levels["b"] == pytest.approx(1e-3, rel=1e-9)
    levels = ideal_f0(design(vcm_error=1e-3))["levels"]
    assert levels["vb"] == pytest.approx(1e-3, rel=1e-9)
    assert levels["va"] == pytest.approx(1.25e-3, rel=1e-9)


def test_a_missing_element_fails():
    elements = design()
    del elements["q2"]
    with pytest.raises(ValueError, match="q2"):
        ideal_f0(elements)


@pytest.mark.parametrize("value", [0.0, -CR, math.nan, math.inf])
def test_a_garbled_element_fails(value):
    with pytest.raises(ValueError, match="bank1"):
        ideal_f0(design(bank1=value))


def test_a_garbled_offset_fails():
    with pytest.raises(ValueError, match="offset_b"):
        ideal_f0(design(offset_b=math.nan))
