# ============================================================================
# test_light.py  Eye about zero, low corner, settling and RSSI figures
# ============================================================================

import math

import numpy as np
import pytest

from jeltia import measure, post


# ----------------------------------------------------------------------------
# Eye about a zero threshold
# ----------------------------------------------------------------------------

def square_eye(bits, period, level_one, level_zero, edge_fraction):
    """A pattern with straight edges of edge_fraction of a bit."""
    time = np.linspace(0, (len(bits) + 4) * period, 40 * (len(bits) + 4) + 1)
    value = np.empty_like(time)
    for k, t in enumerate(time):
        index = min(int(t // period), len(bits) - 1)
        previous = bits[index - 1] if index else bits[0]
        level = level_one if bits[index] else level_zero
        before = level_one if previous else level_zero
        into = (t - index * period) / (edge_fraction * period)
        value[k] = before + (level - before) * min(into, 1.0)
    return time, value


def test_eye_about_zero_of_a_centred_eye():
    bits = measure.prbs7(127)
    time, value = square_eye(bits, 1.0, 0.05, -0.05, 0.2)
    opening, width = measure.eye_about_zero(time, value, 0.0, 1.0, bits)
    assert opening == pytest.approx(0.10, abs=1e-6)
    # every edge crosses zero at the same phase, so the eye is a whole bit wide
    assert width == pytest.approx(1.0, abs=0.02)


def test_eye_about_zero_sees_an_offset_eye_as_smaller():
    bits = measure.prbs7(127)
    time, value = square_eye(bits, 1.0, 0.08, -0.02, 0.2)
    opening, _ = measure.eye_about_zero(time, value, 0.0, 1.0, bits)
    assert opening == pytest.approx(0.04, abs=1e-6)


def test_eye_about_zero_closed_when_the_zeros_cross():
    bits = measure.prbs7(127)
    time, value = square_eye(bits, 1.0, 0.05, 0.01, 0.2)
    opening, width = measure.eye_about_zero(time, value, 0.0, 1.0, bits)
    assert opening < 0
    assert width == 0


def test_eye_about_zero_needs_the_whole_pattern():
    bits = measure.prbs7(127)
    time, value = square_eye(bits, 1.0, 0.05, -0.05, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.eye_about_zero(time[: len(time) // 2], value[: len(time) // 2], 0.0, 1.0, bits)


# ----------------------------------------------------------------------------
# Low corner
# ----------------------------------------------------------------------------

def high_pass(freq, corner, sign):
    """First-order high pass of gain 1000; sign -1 is the reversed loop."""
    s = 2j * np.pi * freq
    response = 1000 * s / (s + sign * 2 * np.pi * corner)
    return response.real, response.imag


@pytest.mark.parametrize("sign, phase", [(1, 45.0), (-1, -45.0)])
def test_low_corner_and_phase_of_a_first_order_high_pass(sign, phase):
    freq = np.logspace(3, np.log10(2e8), 200)
    real, imag = high_pass(freq, 300e3, sign)
    corner, measured, peaking = measure.low_corner(freq, real, imag)
    assert corner == pytest.approx(300e3, rel=0.01)
    assert abs(measured - phase) < 1.0 or abs(abs(measured) - 135.0) < 1.0 and sign < 0
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_low_corner_sees_a_peak():
    freq = np.logspace(3, np.log10(2e8), 300)
    s = 2j * np.pi * freq
    w = 2 * np.pi * 300e3
    response = 1000 * s * s / (s * s + 0.5 * w * s + w * w)
    _, _, peaking = measure.low_corner(freq, response.real, response.imag)
    assert peaking == pytest.approx(20 * math.log10(1 / (0.5 * math.sqrt(1 - 0.0625))), abs=0.05)


@pytest.mark.parametrize("lag", [0.0, 30.0])
def test_flat_response_gives_the_phase_at_its_lowest_frequency(lag):
    # a loop that takes nothing out, as when its sense is reversed and it rails
    freq = np.logspace(3, 8, 50)
    response = np.full(freq.size, 5.0 * np.exp(-1j * np.radians(lag)))
    corner, phase, peaking = measure.low_corner(freq, response.real, response.imag)
    assert corner == freq[0]
    assert phase == pytest.approx(-lag, abs=1e-9)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_low_corner_of_garbled_input_fails():
    freq = np.logspace(3, 8, 50)
    with pytest.raises(measure.MeasureError):
        measure.low_corner(freq, np.full(freq.size - 1, 5.0), np.zeros(freq.size))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-6, 2001)
    value = np.where(time < 1e-6, 0.0, 0.1 * np.exp(-(time - 1e-6) / 0.5e-6))
    settle = measure.settling(time, value, 1e-6, 1e-3, 0.3e-6)
    assert settle == pytest.approx(0.5e-6 * math.log(100), rel=0.01)


def test_settling_not_reached_fails():
    time = np.linspace(0, 2e-6, 401)
    value = 0.1 * np.exp(-time / 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, value, 0.1e-6, 1e-4, 0.3e-6)


# ----------------------------------------------------------------------------
# Light tables and RSSI
# ----------------------------------------------------------------------------

def test_rssi_error_is_in_optical_decibels():
    assert post.rssi_error_db(60e-6, 600e-6) == pytest.approx(0.0, abs=1e-12)
    assert post.rssi_error_db(2 * 60e-6, 600e-6) == pytest.approx(10 * math.log10(2))
    with pytest.raises(measure.MeasureError):
        post.rssi_error_db(0.0, 600e-6)


def test_light_table_reads_suffixes_and_refuses_repeats(tmp_path):
    path = tmp_path / "light.txt"
    path.write_text("0 -0.4 6E-08\n6u 0.2 6.1E-07\n600u 0.9 5.9E-05\n")
    table = post.light_table(path, 3)
    assert table[600e-6] == [0.9, 5.9e-5]
    path.write_text("6u 0.2 6.1E-07\n6u 0.3 6.1E-07\n")
    with pytest.raises(measure.MeasureError):
        post.light_table(path, 3)
    path.write_text("6u 0.2\n")
    with pytest.raises(measure.MeasureError):
        post.light_table(path, 3)


def test_light_offset_is_the_worst_of_four(tmp_path, capsys):
    (tmp_path / "light.txt").write_text("45u 45u -0.7\n45u 0 3.5\n600u 600u 0.9\n600u 0 -4.25\n")
    assert post.main(["light", "--dir", str(tmp_path)]) == 0
    assert "offset_mv = 4.25" in capsys.readouterr().out
    (tmp_path / "light.txt").write_text("45u 45u -0.7\n45u 0 3.5\n600u 600u 0.9\n")
    assert post.main(["light", "--dir", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def test_spread_of_a_drifting_reading():
    time = np.linspace(0, 2e-6, 20001)
    value = 100e-6 * (1 + 0.1 * time / 2e-6)
    spread = measure.spread_db(time, value, 1e-6, 2e-6, 0.1e-6)
    expected = 10 * math.log10(1.0975 / 1.0525)
    assert spread == pytest.approx(expected, rel=0.01)
    assert measure.spread_db(time, value[::-1].copy(), 1e-6, 2e-6, 0.1e-6) == pytest.approx(
        10 * math.log10(1.0475 / 1.0025), rel=0.01)


def test_spread_of_a_steady_reading_is_zero():
    time = np.linspace(0, 2e-6, 2001)
    assert measure.spread_db(time, np.full(time.size, 5e-5), 1e-6, 2e-6, 0.1e-6) == pytest.approx(0.0, abs=1e-12)


def test_spread_of_a_window_shorter_than_two_periods_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.spread_db(time, np.full(time.size, 5e-5), 1.9e-6, 2e-6, 0.1e-6)


# ----------------------------------------------------------------------------
# High-light mode
# ----------------------------------------------------------------------------

def test_changes_counts_each_crossing_inside_the_window():
    time = np.linspace(0, 10e-6, 10001)
    mode = np.where((time > 2e-6) & (time < 3e-6) | (time > 4e-6), 1.8, 0.0)
    assert measure.changes(time, mode, 0.9, 1e-6, 5e-6) == 3
    assert measure.changes(time, mode, 0.9, 5e-6, 10e-6) == 0
    with pytest.raises(measure.MeasureError):
        measure.changes(time, mode, 0.9, 5e-6, 11e-6)


def write_hl_tables(directory, chatter):
    time = np.linspace(0, 20.2e-6, 20201)
    output = np.where(time < 10.2e-6, 1e-3 * np.exp(-np.clip(time - 0.2e-6, 0, None) / 0.5e-6),
                      -1e-3 * np.exp(-(time - 10.2e-6) / 0.5e-6))
    output = output * 10
    mode = np.where((time > 0.5e-6) & (time < 10.5e-6), 1.8, 0.0)
    if chatter:
        mode = np.where((time > 11e-6) & (time < 11.2e-6), 1.8, mode)
    inputs = np.full(time.size, 0.5)
    np.savetxt(directory / "hl_step", np.column_stack([time, output, time, inputs, time, mode]))
    time = np.linspace(0, 12.05e-6, 12051)
    output = 0.2 * np.exp(-np.clip(time - 50e-9, 0, None) / 0.6e-6)
    mode = np.where(time > 1e-6, 1.8, 0.0)
    inputs = np.where(time < 1e-6, 0.9, 0.6)
    np.savetxt(directory / "hl_acquire", np.column_stack([time, output, time, inputs, time, mode]))


def test_hl_figures_of_a_clean_step(tmp_path, capsys):
    write_hl_tables(tmp_path, chatter=False)
    assert post.main(["hl", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "hl_changes_up = 1\n" in out
    assert "hl_changes_down = 1\n" in out
    assert "reverse_bias_v = 0.9\n" in out
    settle = 1e6 * 0.5e-6 * math.log(10)
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(settle, rel=0.01)
    assert float(figures["acquire_us"]) == pytest.approx(0.6 * math.log(200), rel=0.01)


def test_hl_counts_a_mode_that_chatters(tmp_path, capsys):
    write_hl_tables(tmp_path, chatter=True)
    assert post.main(["hl", "--dir", str(tmp_path)]) == 0
    assert "hl_changes_down = 3\n" in capsys.readouterr().out


def write_eye_tables(directory, flip_mode=None, drift=0.0):
    bits = measure.prbs7(127)
    (directory / "eye_modes.txt").write_text("set 2.3e-4\nclear 1.4e-4\n")
    lines = []
    for name, mode, patterns in (("11u", 0, 2), ("150u", 0, 2), ("set", 0, 2), ("clear", 1, 2), ("600u", 1, 26)):
        time, output = square_eye(list(bits) * patterns, 1e-9, 0.05, -0.05, 0.2)
        rssi = 60e-6 * (1 + drift * time / time[-1])
        level = np.full(time.size, 1.8 * mode)
        if name == flip_mode:
            level[time > 100e-9] = 1.8 * (1 - mode)
        inputs = np.full(time.size, 0.5)
        np.savetxt(directory / f"eye_{name}", np.column_stack([time, output, time, inputs, time, rssi, time, level]))
        lines.append(f"rssi_dc {name} 6e-05\n")
    (directory / "eye_dc.txt").write_text("".join(lines))


EYE_ARGS = ["--bit-ns", "1", "--pattern-start-ns", "0"]


def test_eye_figures_of_both_modes(tmp_path, capsys):
    write_eye_tables(tmp_path)
    assert post.main(["eye", "--dir", str(tmp_path)] + EYE_ARGS) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["band_opening_mv"]) == pytest.approx(100, abs=1e-3)
    assert float(figures["hl_set_ua"]) == pytest.approx(230)
    assert float(figures["reverse_bias_v"]) == pytest.approx(1.3)


def test_eye_fails_where_the_mode_did_not_hold(tmp_path):
    write_eye_tables(tmp_path, flip_mode="clear")
    assert post.main(["eye", "--dir", str(tmp_path)] + EYE_ARGS) == 1


def test_eye_fails_where_the_rssi_still_moves(tmp_path, capsys):
    write_eye_tables(tmp_path, drift=0.5)
    assert post.main(["eye", "--dir", str(tmp_path)] + EYE_ARGS) == 1
    assert "rssi_hold_db" in capsys.readouterr().out
