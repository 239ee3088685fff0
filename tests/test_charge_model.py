import math

import numpy as np
import pytest

from nikgic import model

UNIT = 50e-15
CR = 4 * UNIT
CU = 32 * CR / math.pi
IDEAL = {"gain_va": 1e7, "gain_vb": 1e7, "offset_va": 0.0, "offset_vb": 0.0, "settling": 0.0,
         "vcm_conductance": 1.0, "vcm_total": 20e-12, "vcm_error": 0.0}
# figures of the blocks at tt (model bench, extracted bank), typed in
TYPICAL = IDEAL | {"gain_va": 5500.0, "gain_vb": 5500.0, "offset_va": 0.35e-3, "offset_vb": 0.35e-3,
                   "vcm_conductance": 5.4e-6, "vcm_total": 17.1e-12, "vcm_error": -0.37e-3}
TYPICAL_STRAYS = {  # node: (code 1, code 15) in fF, bandpass; lowpass carries bank 2 on c
    "bandpass": {"a": (89.1, 214.9), "b": (60.4, 186.2), "c": (59.9, 59.9)},
    "lowpass": {"a": (18.6, 18.6), "b": (92.2, 218.0), "c": (77.9, 203.7)},
}


def ideal(f0_code=1, q_code=1, **changes):
    values = {"y1": CR, "y4": CR, "g3": CR, "g4": CR, "y1_plates": 0.0, "y4_plates": 0.0, "g3_plates": 0.0,
              "g4_plates": 0.0, "q1": (q_code + 1) * UNIT / 4, "q2": (q_code + 1) * UNIT / 4,
              "bank1": f0_code * CU, "bank2": f0_code * CU, "trim": 0.0, "cn": 20e-15, "stray_a": 0.0,
              "stray_b": 0.0, "stray_c": 0.0, "vcm_capacitance": 20e-12}
    return values | changes


def typical(topology, f0_code, q_code):
    strays = TYPICAL_STRAYS["lowpass" if topology == "lowpass" else "bandpass"]
    share = (f0_code - 1) / 14
    found = {f"stray_{node}": 1e-15 * (low + share * (high - low)) for node, (low, high) in strays.items()}
    plates = {f"{name}_plates": 8e-15 for name in ("y1", "y4", "g3", "g4")}
    return ideal(f0_code, q_code, trim=4 * UNIT, **found, **plates)


def test_ideal_network_rings_at_the_warped_design_value():
    f0, q = model.poles(ideal(), IDEAL, "bandpass", model.design_f0(1))
    assert f0 == pytest.approx(1993.6, rel=5e-4)
    assert q == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("code", [2, 15])
def test_the_bank_code_divides_f0(code):
    f0, _ = model.poles(ideal(f0_code=code), IDEAL, "bandpass", model.design_f0(code))
    assert f0 == pytest.approx(model.design_f0(code), rel=5e-4)


@pytest.mark.parametrize("q_code", [0, 7])
def test_the_q_code_sets_q(q_code):
    _, q = model.poles(ideal(q_code=q_code), IDEAL, "bandpass", model.design_f0(1))
    assert q == pytest.approx(model.design_q(q_code), rel=0.02)


# the nikgic design review, finding 1: 10 fF at code 1 and Q = 4
@pytest.mark.parametrize("node,f0_pct,q_pct", [("a", -0.24, None), ("b", None, 2.0), ("c", None, -1.9)])
def test_stray_sensitivities(node, f0_pct, q_pct):
    f0, q = model.poles(ideal(), IDEAL, "bandpass", 1993.6)
    f0_stray, q_stray = model.poles(ideal(**{f"stray_{node}": 10e-15}), IDEAL, "bandpass", 1993.6)
    if f0_pct is not None:
        assert 100 * (f0_stray / f0 - 1) == pytest.approx(f0_pct, abs=0.02)
    if q_pct is not None:
        assert 100 * (q_stray / q - 1) == pytest.approx(q_pct, abs=0.15)


def test_every_eigenvalue_lies_inside_the_unit_circle_at_every_code_and_topology():
    worst = max(
        float(np.max(np.abs(model.eigenvalues(typical(topology, f0_code, q_code), TYPICAL, topology))))
        for topology in model.TOPOLOGIES for f0_code in range(1, 16) for q_code in range(8)
    )
    assert worst < 1.0


# the nikgic design review, finding 6: 2 fF and 5 fF on the plates, gain 3000, no cn
def test_the_half_rate_mode_grows_without_cn_and_decays_with_it():
    plates = {f"{name}_plates": 7e-15 for name in ("y1", "y4", "g3", "g4")}
    gain = IDEAL | {"gain_va": 3000.0, "gain_vb": 3000.0}
    without = max(abs(model.eigenvalues(ideal(cn=0.0, **plates), gain, "bandpass")))
    assert without == pytest.approx(1.035, abs=0.003)
    assert max(abs(model.eigenvalues(ideal(**plates), gain, "bandpass"))) < 1.0


def test_the_notch_is_a_true_notch_with_ideal_elements():
    frequencies = np.linspace(1950.0, 2050.0, 2001)
    response = np.abs(model.frequency_response(ideal(), IDEAL, "notch", frequencies))
    deepest = frequencies[np.argmin(response)]
    assert deepest == pytest.approx(1993.6, rel=2e-3)
    assert 20 * math.log10(response.min()) < -60
    assert abs(model.frequency_response(ideal(), IDEAL, "notch", [100.0])[0]) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("topology,frequency,gain", [
    ("lowpass", 1.0, 2.0), ("highpass", 15e3, 2.0), ("bandpass", 1993.6, 2.0), ("notch", 1.0, 1.0)])
def test_passband_gains(topology, frequency, gain):
    q_code = 7 if topology in ("lowpass", "highpass") else 1
    response = model.frequency_response(ideal(q_code=q_code), IDEAL, topology, [frequency])[0]
    assert abs(response) == pytest.approx(gain, rel=0.02)


@pytest.mark.parametrize("topology,gain", [("lowpass", 2.0), ("bandpass", 0.0), ("highpass", 0.0), ("notch", 1.0)])
def test_the_step_settles_to_the_topology_gain(topology, gain):
    halves = int(2 * 12 * model.CLOCK_HZ / model.design_f0(1))
    levels = model.step_response(ideal(q_code=7), IDEAL, topology, 0.1, halves)
    settled = levels[-1, model.COLUMN[model.RESPONSE_NODE[topology]]]
    assert settled == pytest.approx(gain * 0.1, abs=2e-3)


def test_an_offset_moves_the_levels_and_not_f0():
    plain = model.poles(ideal(), IDEAL, "bandpass", 1993.6)
    offset = model.poles(ideal(), IDEAL | {"offset_va": 5e-3, "offset_vb": -3e-3}, "bandpass", 1993.6)
    assert offset == pytest.approx(plain, rel=1e-9)
    levels = model.step_response(ideal(), IDEAL | {"offset_va": 5e-3}, "bandpass", 0.0, 200)
    assert levels[-1, model.COLUMN["a"]] - levels[-1, model.COLUMN["b"]] == pytest.approx(5e-3, rel=1e-3)


def quiet(frequency):
    return 0.0


def switched_noise(scale, temperature=300.0):
    values = ideal(q_code=7)
    values = {name: value * scale if name not in ("vcm_capacitance",) else value for name, value in values.items()}
    frequencies = np.geomspace(100.0, 2000.0, 81)
    total, _ = model.input_noise(values, IDEAL, "lowpass", frequencies, {"ota": quiet, "vcm": quiet}, temperature)
    return model.band_rms(frequencies, total)


def test_switched_noise_goes_as_root_kt_over_c():
    assert switched_noise(2.0) / switched_noise(1.0) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert switched_noise(1.0, 600.0) / switched_noise(1.0, 300.0) == pytest.approx(math.sqrt(2), rel=0.01)
    # tens of microvolts for elements of 200 fF
    assert 20e-6 < switched_noise(1.0) < 200e-6


def test_ota_noise_at_the_input_is_referred_back():
    frequencies = np.geomspace(100.0, 2000.0, 81)
    flat = 1e-14
    total, shares = model.input_noise(ideal(q_code=7), IDEAL, "lowpass", frequencies,
                                      {"ota": lambda f: flat, "vcm": quiet}, 300.0)
    ota = shares["ota va"] + shares["ota vb"]
    # each ota adds its own density at the input, within a factor that the network sets
    assert 0.5 * flat < float(np.mean(ota)) < 20 * flat


def linear_transfer(gain):
    levels = np.linspace(-0.8, 0.8, 161)
    return model.inverse_transfer(levels, levels / gain)


def test_a_linear_ota_gives_no_distortion_and_a_clipping_one_does():
    values, dynamics = ideal(q_code=7), IDEAL | {"gain_va": 5000.0, "gain_vb": 5000.0}
    assert model.harmonic_distortion(values, dynamics, "lowpass", linear_transfer(5000.0), 0.25, periods=4, kept=2) < -120
    # an output that clips at 0.3 V against a swing of 0.5 V
    outputs = np.linspace(-0.29, 0.29, 117)
    clipping = model.inverse_transfer(outputs, np.arctanh(outputs / 0.3) / 5000.0)
    # past 0.29 V the gain falls to about 100, which the loop still corrects in part
    assert model.harmonic_distortion(values, dynamics, "lowpass", clipping, 0.25, periods=4, kept=2) > -60


def test_an_unknown_topology_is_refused():
    with pytest.raises(ValueError):
        model.network(ideal(), "allpass")
