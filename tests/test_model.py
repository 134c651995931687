# ============================================================================
# test_model.py  Known answers of the front-end model
# ============================================================================

import json
import math

import numpy as np
import pytest

from jeltia import model, model_bench

FAR_HZ = 1e15
STEP_V = 2.0 ** -8


def parameters(**changes):
    """A front end with one pole at the input node and the others far away,
    a linear DAC of STEP_V and an ideal comparator."""
    codes = np.arange(model.CODES)
    table = {
        "input_conductance_s":  1e-2,
        "boost":                1.0,
        "input_capacitance_f":  1e-2 / (2 * math.pi * 800e6),
        "first_resistance_ohm": 1000.0,
        "first_pole_hz":        FAR_HZ,
        "postamp_gain":         4.0,
        "postamp_pole_hz":      FAR_HZ,
        "buffer_gain":          1.0,
        "buffer_pole_hz":       FAR_HZ,
        "noise_flicker_a2":     0.0,
        "noise_white_a2_hz":    1e-22,
        "noise_rising_a2_hz3":  0.0,
        "comparator_offset_v":  0.0,
        "comparator_noise_v":   1e-12,
        "dac_search_v":         STEP_V * (model.MID_CODE - codes) + STEP_V / 4,
        "dac_done_v":           STEP_V * (model.MID_CODE - codes) - STEP_V / 4,
        "supply_frequency_hz":  np.array([1e6, 2e8]),
        "supply_admittance_re": np.zeros(2),
        "supply_admittance_im": np.zeros(2),
        "supply_input_cm_re":   np.zeros(2),
        "supply_input_cm_im":   np.zeros(2),
    }
    table.update(changes)
    return model.check_parameters(table)


# ----------------------------------------------------------------------------
# Signal path
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole_hz", [700e6, 1.2e9])
def test_single_pole_gives_its_bandwidth(pole_hz):
    p = parameters(input_capacitance_f=1e-2 / (2 * math.pi * pole_hz))
    # 3 dB below the value at 100 MHz, which a single pole has already
    # lowered a little
    expected = pole_hz * math.sqrt(1 + 2 * (model.REFERENCE_HZ / pole_hz) ** 2)
    assert model.bandwidth_hz(p) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_follows_the_lowest_of_two_poles():
    low = parameters(first_pole_hz=900e6)
    high = parameters(first_pole_hz=9e9)
    assert model.bandwidth_hz(low) < model.bandwidth_hz(high) < 800e6 * 1.02


def test_single_pole_fit_inverts_the_section():
    pole = 2.5e9
    ratio = 1 / math.sqrt(1 + (1e9 / pole) ** 2)
    assert model.single_pole_hz(1e9, ratio) == pytest.approx(pole, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.single_pole_hz(1e9, 1.02)


def test_midband_transimpedance_is_the_product_of_the_stages():
    p = parameters()
    assert abs(model.transimpedance(p, 1e3)) == pytest.approx(4000.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def tie_offsets(p):
    """Offsets at which a trial code lands exactly on the threshold."""
    search = p["dac_search_v"]
    return -(search[1:] - search[model.MID_CODE])


def test_linear_dac_leaves_exactly_half_a_step_above():
    p = parameters()
    low, high = model.dac_range_v(p)
    offsets = np.concatenate([np.linspace(low, high, 10000), tie_offsets(p)])
    _, residuals = model.calibrate(p, offsets)
    assert residuals.max() == STEP_V / 2
    assert residuals.min() > -STEP_V / 2
    assert abs(residuals.min()) < residuals.max()


def test_comparator_offset_moves_the_residual_by_itself():
    offset = 3e-3
    p = parameters(comparator_offset_v=offset)
    low, high = model.dac_range_v(p)
    _, residuals = model.calibrate(p, np.linspace(low + 0.02, high - 0.02, 5000))
    assert residuals.max() <= offset + STEP_V / 2 + 1e-12
    assert residuals.min() > offset - STEP_V / 2
    assert np.median(residuals) == pytest.approx(offset, abs=STEP_V / 8)


def test_codes_follow_the_offset_monotonically():
    p = parameters()
    low, high = model.dac_range_v(p)
    codes, _ = model.calibrate(p, np.linspace(low, high, 2000))
    assert codes[0] == 0 and codes[-1] == model.CODES - 1
    assert np.all(np.diff(codes) >= 0)


def test_missing_dac_cells_raise_the_worst_residual():
    p = parameters()
    slip = p["dac_search_v"].copy(), p["dac_done_v"].copy()
    # bit 4 built with half its cells
    codes = np.arange(model.CODES)
    for levels in slip:
        levels += STEP_V * 8 * ((codes >> 4) & 1)
    broken = parameters(dac_search_v=slip[0], dac_done_v=slip[1])
    worst = np.abs(model.calibration_residuals(broken, 10000, seed=1)).max()
    assert worst > 3 * STEP_V


def test_linear_dac_has_binary_weights():
    errors = model.dac_bit_errors(parameters()["dac_search_v"])
    assert np.max(np.abs(errors)) < 1e-9


@pytest.mark.parametrize("bit", [1, 4])
@pytest.mark.parametrize("sign", [1, -1])
def test_half_cells_of_one_bit_show_in_its_weight(bit, sign):
    codes = np.arange(model.CODES)
    units = codes - (1 << (bit - 1)) * ((codes >> bit) & 1)
    errors = model.dac_bit_errors(sign * STEP_V * units)
    # the bit steps half its weight, on a unit that the short bit lowers
    unit = np.polyfit(codes, units, 1)[0]
    assert errors[bit] == pytest.approx(0.5 / unit - 1, rel=1e-9)
    assert errors[bit] < -0.3
    assert np.argmax(np.abs(errors)) == bit


def test_dac_table_that_is_short_or_flat_fails():
    with pytest.raises(model.ModelError):
        model.dac_bit_errors(np.zeros(model.CODES - 1))
    with pytest.raises(model.ModelError):
        model.dac_bit_errors(np.zeros(model.CODES))


def test_noise_draws_repeat_with_the_seed():
    p = parameters(comparator_noise_v=2e-3)
    first = model.calibration_residuals(p, 1000, seed=7)
    again = model.calibration_residuals(p, 1000, seed=7)
    other = model.calibration_residuals(p, 1000, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ----------------------------------------------------------------------------
# Noise and bit-error rate
# ----------------------------------------------------------------------------

def test_q_at_1e_12():
    assert model.q_for_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert model.ber_from_q(model.q_for_ber(1e-9)) == pytest.approx(1e-9, rel=1e-6)


def test_sensitivity_without_intersymbol_interference():
    p = parameters(input_capacitance_f=1e-2 / (2 * math.pi * FAR_HZ))
    sigma = 1e-3
    expected = 2 * model.q_for_ber(model.TARGET_BER) * sigma / model.midband_ohm(p)
    assert model.sensitivity_a(p, sigma, oversample=8) == pytest.approx(expected, rel=1e-6)


def test_intersymbol_interference_costs_sensitivity():
    slow = parameters(input_capacitance_f=1e-2 / (2 * math.pi * 500e6))
    fast = parameters(input_capacitance_f=1e-2 / (2 * math.pi * 5e9))
    assert model.sensitivity_a(slow, 1e-3, oversample=16) > model.sensitivity_a(fast, 1e-3, oversample=16)


def test_noise_fit_recovers_its_terms():
    freq = np.logspace(6, 10, 200)
    terms = {"noise_flicker_a2": 3e-16, "noise_white_a2_hz": 1e-22, "noise_rising_a2_hz3": 5e-41}
    density = terms["noise_flicker_a2"] / freq + terms["noise_white_a2_hz"] + terms["noise_rising_a2_hz3"] * freq ** 2
    fitted = model.fit_input_noise(freq, density)
    for name, value in terms.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_comparator_noise_of_a_white_density():
    freq = np.linspace(1e3, 2e12, 400001)
    density = np.full(freq.shape, 4e-9)
    integration = 500e-12
    expected = math.sqrt(16e-18 / (2 * integration))
    assert model.comparator_noise_v(freq, density, integration) == pytest.approx(expected, rel=0.01)


def test_whole_band_noise_of_a_single_pole_with_white_input():
    pole = 1e9
    p = parameters(input_capacitance_f=1e-2 / (2 * math.pi * pole))
    edge = model.noise_band_edge_hz(p)
    # the density falls 20 dB where (f / pole)^2 reaches about 100
    assert edge == pytest.approx(pole * math.sqrt(100 * (1 + (model.REFERENCE_HZ / pole) ** 2) - 1), rel=0.01)
    rms = 4000 * math.sqrt(1e-22 * pole * (math.atan(edge / pole) - math.atan(model.LOWEST_HZ / pole)))
    assert model.whole_band_noise_v(p) == pytest.approx(rms, rel=0.01)


# ----------------------------------------------------------------------------
# Supply coupling
# ----------------------------------------------------------------------------

def test_dummy_excess_gives_its_own_supply_gain():
    p = parameters(input_capacitance_f=1e-2 / (2 * math.pi * FAR_HZ))
    excess = 10e-15
    expected = 20 * math.log10(2 * math.pi * 2e8 * excess * 4000)
    assert model.largest_supply_gain_db(p, excess) == pytest.approx(expected, abs=0.01)
    assert model.largest_supply_gain_db(p, -excess) == pytest.approx(expected, abs=0.01)


def test_input_common_mode_shrinks_the_dummy_current():
    p = parameters(input_capacitance_f=1e-2 / (2 * math.pi * FAR_HZ),
                   supply_input_cm_re=np.full(2, 0.5))
    excess = 10e-15
    expected = 20 * math.log10(2 * math.pi * 2e8 * excess * 4000 * 0.5)
    assert model.largest_supply_gain_db(p, excess) == pytest.approx(expected, abs=0.01)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(parameters(), path)
    again = model.load_parameters(path)
    assert again["first_resistance_ohm"] == 1000.0
    assert np.array_equal(again["dac_done_v"], parameters()["dac_done_v"])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"input_conductance_s": 0.01, "boost": ')
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("name, value", [
    ("boost", None),
    ("first_pole_hz", "1e9"),
    ("postamp_gain", float("nan")),
    ("buffer_pole_hz", -1.0),
    ("dac_done_v", [0.0] * 63),
    ("supply_admittance_im", [0.0]),
])
def test_bad_parameter_fails(tmp_path, name, value):
    table = json.loads(json.dumps({k: (v.tolist() if isinstance(v, np.ndarray) else v)
                                   for k, v in parameters().items()}))
    if value is None:
        del table[name]
    else:
        table[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


# ----------------------------------------------------------------------------
# DAC levels from the chain deck
# ----------------------------------------------------------------------------

def level_lines(skip=None):
    lines = []
    for state in (0, 1):
        for code in range(model.CODES):
            if (state, code) != skip:
                lines.append(f"dac_level {state} {code} {0.001 * (model.MID_CODE - code) - 0.0002 * state:.6g}")
    return "\n".join(lines)


def test_dac_levels_are_read_in_order():
    search, done = model_bench.dac_levels(level_lines())
    assert search[0] == pytest.approx(0.032) and done[63] == pytest.approx(-0.0312)


def test_missing_dac_level_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_levels(level_lines(skip=(1, 17)))


def test_garbled_dac_level_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_levels(level_lines() + "\ndac_level 0 five 0.1")


def test_eye_centre_lies_midway_across_the_open_delays():
    bits = np.array([0, 1, 0, 1])
    opening = np.concatenate([np.full(30, -1.0), np.full(31, 1.0), np.linspace(1.0, 0.6, 20), np.full(10, -1.0)])
    samples = np.stack([np.where(bits == 1, level / 2, -level / 2) for level in opening])
    assert model.eye_centre(samples, bits) == (30 + 80) // 2
    with pytest.raises(model.ModelError):
        model.eye_centre(-np.abs(samples), bits)
