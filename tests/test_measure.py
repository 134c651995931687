# ============================================================================
# test_measure.py  Known answers for the bench measurements
# ============================================================================

import math

import numpy as np
import pytest

from jeltia import measure, post


def single_pole(pole, gain=1000.0):
    freq = np.logspace(6, 10, 801)
    return freq, gain / np.sqrt(1 + (freq / pole) ** 2)


def second_order_step(zeta, omega, time, start=1e-9, height=1.0, base=0.0):
    shifted = np.maximum(time - start, 0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * shifted) * (
        np.cos(damped * shifted) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * shifted))
    return base + height * response


def write_table(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


# ----------------------------------------------------------------------------
# Bandwidth and transimpedance
# ----------------------------------------------------------------------------

def test_bandwidth_single_pole():
    freq, magnitude = single_pole(700e6)
    expected = 700e6 * math.sqrt(1 + 2 * (100e6 / 700e6) ** 2)
    assert measure.bandwidth(freq, magnitude) == pytest.approx(expected, rel=5e-3)


def test_bandwidth_tells_poles_apart():
    low = measure.bandwidth(*single_pole(400e6))
    high = measure.bandwidth(*single_pole(800e6))
    assert low == pytest.approx(400e6 * math.sqrt(1.125), rel=5e-3)
    assert high == pytest.approx(800e6 * math.sqrt(1.03125), rel=5e-3)


def test_bandwidth_never_falling_fails():
    freq = np.logspace(6, 10, 100)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, np.full(freq.size, 3.0))


def test_value_at_100_mhz():
    freq, magnitude = single_pole(1e12, gain=2000.0)
    assert measure.value_at(freq, magnitude, 100e6) == pytest.approx(2000.0, rel=1e-4)


def test_value_outside_sweep_fails():
    freq, magnitude = single_pole(1e9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(freq, magnitude, 1e3)


# ----------------------------------------------------------------------------
# Noise integral
# ----------------------------------------------------------------------------

def test_white_noise_integral():
    freq = np.logspace(6, 9, 121)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * math.sqrt(1e9 - 1e6)
    assert measure.integrated_noise(freq, density, 1e6, 1e9) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_integral():
    freq = np.logspace(6, 9, 601)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(1e3))
    assert measure.integrated_noise(freq, density, 1e6, 1e9) == pytest.approx(expected, rel=1e-2)


def test_noise_band_outside_sweep_fails():
    freq = np.logspace(6, 8, 50)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones(freq.size), 1e6, 1e9)


def test_largest_gain_either_order():
    freq = np.logspace(6, 9, 4)
    assert measure.largest_gain_db(freq, np.array([0.01, 0.1, 0.02, 5.0]), 1e6, 2e8) == pytest.approx(-20.0)
    assert measure.largest_gain_db(freq, np.array([0.1, 0.01, 0.02, 5.0]), 1e6, 2e8) == pytest.approx(-20.0)


# ----------------------------------------------------------------------------
# Overshoot
# ----------------------------------------------------------------------------

def test_overshoot_second_order():
    time = np.linspace(0, 40e-9, 40001)
    zeta = 0.5
    value = second_order_step(zeta, 2 * math.pi * 1e9, time, height=0.06)
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert measure.overshoot_pct(time, value, 1e-9, 20e-9) == pytest.approx(expected, rel=0.01)


def test_overshoot_falling_step_has_same_ratio():
    time = np.linspace(0, 40e-9, 40001)
    rising = second_order_step(0.6, 2 * math.pi * 1e9, time, height=0.05, base=0.2)
    falling = second_order_step(0.6, 2 * math.pi * 1e9, time, height=-0.05, base=0.2)
    assert measure.overshoot_pct(time, falling, 1e-9, 20e-9) == pytest.approx(
        measure.overshoot_pct(time, rising, 1e-9, 20e-9), rel=1e-6)


def test_overshoot_of_common_mode_hump_with_zero_final_fails():
    time = np.linspace(0, 40e-9, 4001)
    hump = 0.01 * np.exp(-((time - 5e-9) / 2e-9) ** 2)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, hump, 1e-9, 20e-9)


def test_overdamped_step_has_no_overshoot():
    time = np.linspace(0, 40e-9, 4001)
    value = 1 - np.exp(-np.maximum(time - 1e-9, 0) / 1e-9)
    assert measure.overshoot_pct(time, value, 1e-9, 20e-9) == pytest.approx(0.0, abs=1e-6)


def write_step(folder, output, inputs):
    time = np.linspace(0, 60e-9, 6001)
    common = np.zeros(time.size)
    write_table(folder / "step.txt", time,
                second_order_step(output, 2 * math.pi * 1e9, time, start=5e-9),
                second_order_step(inputs, 2 * math.pi * 1e9, time, start=5e-9), common)


@pytest.mark.parametrize("output, inputs", [(0.4, 0.8), (0.8, 0.4)])
def test_step_post_takes_worst_of_either_order(tmp_path, capsys, output, inputs):
    write_step(tmp_path, output, inputs)
    assert post.main(["step", "--dir", str(tmp_path), "--step-ns", "5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst = 100 * math.exp(-0.4 * math.pi / math.sqrt(1 - 0.16))
    assert float(printed["overshoot_pct"]) == pytest.approx(worst, rel=0.02)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_exponential():
    time = np.linspace(0, 2e-6, 20001)
    ramp_end = 100e-9
    tau = 30e-9
    current = 20e-6 * (1 - 0.5 * np.exp(-np.maximum(time - ramp_end, 0) / tau))
    settle, finals = measure.settle_time(time, [current], ramp_end)
    assert settle == pytest.approx(tau * math.log(50), rel=0.01)
    assert finals[0] == pytest.approx(20e-6, rel=1e-3)


def test_settle_time_takes_slowest_branch_in_either_order():
    time = np.linspace(0, 2e-6, 20001)
    fast = 1e-5 * (1 - 0.5 * np.exp(-np.maximum(time - 1e-7, 0) / 10e-9))
    slow = 1e-5 * (1 - 0.5 * np.exp(-np.maximum(time - 1e-7, 0) / 40e-9))
    first, _ = measure.settle_time(time, [fast, slow], 1e-7)
    second, _ = measure.settle_time(time, [slow, fast], 1e-7)
    assert first == pytest.approx(second)
    assert first == pytest.approx(40e-9 * math.log(50), rel=0.01)


def test_bias_that_never_starts_reads_whole_run(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 2001)
    supply = np.minimum(time / 100e-9, 1.0) * 1.8
    dead = np.full(time.size, 1e-9)
    write_table(tmp_path / "startup.txt", time, supply, dead)
    assert post.main(["startup", "--dir", str(tmp_path), "--nominal-ua", "20"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(1900, rel=1e-3)


def test_started_bias_passes_band(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 2001)
    supply = np.minimum(time / 100e-9, 1.0) * 1.8
    current = 20e-6 * np.minimum(time / 100e-9, 1.0)
    write_table(tmp_path / "startup.txt", time, supply, current)
    assert post.main(["startup", "--dir", str(tmp_path), "--nominal-ua", "20"]) == 0
    assert "settle_ns = 0" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def nrz(bits, period, delay, high, edge, time):
    value = np.zeros(time.size)
    for index, bit in enumerate(bits):
        start = (index + delay) * period
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - period) / edge, 0, 1)
        value += high * bit * (rise - fall)
    return value


def test_eye_height_finds_delayed_eye():
    period = 0.8e-9
    bits = measure.prbs7(127)
    time = np.linspace(0, (127 + 4) * period, 40001)
    value = nrz(bits, period, 1.3, 0.06, 0.2e-9, time)
    assert measure.eye_height(time, value, 0.0, period, bits) == pytest.approx(0.06, rel=0.02)


def test_eye_height_of_inverted_data_is_negative():
    period = 0.8e-9
    bits = measure.prbs7(127)
    time = np.linspace(0, (127 + 4) * period, 40001)
    value = -nrz(bits, period, 0.5, 0.06, 0.2e-9, time)
    assert measure.eye_height(time, value, 0.0, period, bits) < 0


def test_eye_run_too_short_fails():
    period = 0.8e-9
    bits = measure.prbs7(127)
    time = np.linspace(0, 50 * period, 1001)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, np.zeros(time.size), 0.0, period, bits)


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        measure.read_table(tmp_path / "absent.txt", 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 3000\nfrequency magnitude\n")
    with pytest.raises(measure.MeasureError, match="not a numeric table"):
        measure.read_table(path, 1)


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.ones((5, 5)))
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(path, 1)


def test_post_without_file_exits_nonzero(tmp_path, capsys):
    assert post.main(["ac", "--dir", str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_complex_table_keeps_real_parts(tmp_path):
    path = tmp_path / "ac.txt"
    freq = np.array([1.0, 2.0, 3.0])
    np.savetxt(path, np.column_stack([freq, [4.0, 5.0, 6.0], [0.0, 0.0, 0.0]]))
    scale, (values,) = measure.read_table(path, 1)
    assert list(values) == [4.0, 5.0, 6.0]


# ----------------------------------------------------------------------------
# Link figures
# ----------------------------------------------------------------------------

def write_link(folder, offset, done_ns=950.0):
    period = 0.8e-9
    time = np.linspace(0, 1210e-9, 242001)
    bits = measure.prbs7(127)
    data = nrz(bits, period, 1100e-9 / period + 1.4, 0.05, 0.1e-9, time)
    output = offset + np.where(time < 300e-9, 3 * offset, 0.0) + data
    done = np.where(time > done_ns * 1e-9, 1.8, 0.0)
    reset = np.where(time > 120e-9, 1.8, 0.0)
    supply = np.full(time.size, 3.5e-3)
    write_table(folder / "link.txt", time, output, done, reset, supply)


@pytest.mark.parametrize("offset", [-4e-3, 6e-3])
def test_link_figures_known_answers(tmp_path, capsys, offset):
    write_link(tmp_path, offset)
    assert post.main(["link", "--dir", str(tmp_path), "--precal-ns", "200", "250"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["cal_cycles"] == 42
    assert printed["offset_mv"] == pytest.approx(1e3 * abs(offset), rel=1e-3)
    assert printed["offset_precal_mv"] == pytest.approx(4e3 * abs(offset), rel=1e-3)
    assert printed["power_mw"] == pytest.approx(6.3, rel=1e-3)
    assert printed["eye_height_mv"] == pytest.approx(50, rel=0.02)


def test_link_without_done_fails(tmp_path):
    write_link(tmp_path, 1e-3, done_ns=2000.0)
    assert post.main(["link", "--dir", str(tmp_path)]) == 1
