# ============================================================================
# measure.py  Waveform and spectrum measurements for the benches
# ============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Read an ngspice wrdata file and return its columns as arrays.

    wrdata writes the scale beside every vector, so a file of n vectors has
    2n columns (3n for complex data). Only the scale and the real parts are
    kept: columns is the number of vectors that must be present.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric table ({error})") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    width = data.shape[1]
    if width == 2 * columns:
        stride = 2
    elif width == 3 * columns:
        stride = 3
    else:
        raise MeasureError(f"{path}: {width} columns, expected {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    vectors = [data[:, stride * k + 1] for k in range(columns)]
    return scale, vectors


def read_show(path, fields):
    """Read the table that ngspice's 'show' writes and return, for every
    device, a dictionary of the fields asked for, and its model name (as
    far as ngspice prints it) under 'model' where the table has that row."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    devices = {}
    names = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                if name in devices:
                    raise MeasureError(f"{path}: device {name} appears twice")
                devices[name] = {}
        elif words[0] == "model" and names is not None and len(words) - 1 == len(names):
            for name, word in zip(names, words[1:]):
                devices[name]["model"] = word.split(":")[-1]
        elif words[0] in fields:
            if names is None or len(words) - 1 != len(names):
                raise MeasureError(f"{path}: row {words[0]} does not match its devices")
            for name, word in zip(names, words[1:]):
                try:
                    devices[name][words[0]] = float(word)
                except ValueError:
                    raise MeasureError(f"{path}: {word} is not a number") from None
    if not devices:
        raise MeasureError(f"{path}: no device")
    for name, values in devices.items():
        missing = [field for field in fields if field not in values]
        if missing:
            raise MeasureError(f"{path}: {name} lacks {', '.join(missing)}")
    return devices


def _check_axis(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError(f"{name}: axis and values must be equal 1-D arrays")
    if not np.all(np.diff(x) > 0):
        raise MeasureError(f"{name}: axis is not strictly increasing")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: values that are not finite")
    return x, y


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------

def value_at(freq, magnitude, at):
    """Magnitude at one frequency, interpolated on a log axis."""
    freq, magnitude = _check_axis(freq, magnitude, "value_at")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"value_at: {at:g} Hz lies outside the sweep")
    return float(np.interp(math.log(at), np.log(freq), magnitude))


def bandwidth(freq, magnitude, reference=100e6):
    """First frequency above the reference where the magnitude falls 3 dB
    below its value at the reference."""
    freq, magnitude = _check_axis(freq, magnitude, "bandwidth")
    limit = value_at(freq, magnitude, reference) / math.sqrt(2)
    start = int(np.searchsorted(freq, reference))
    for k in range(max(start, 1), freq.size):
        if magnitude[k - 1] >= limit > magnitude[k]:
            fraction = (magnitude[k - 1] - limit) / (magnitude[k - 1] - magnitude[k])
            low, high = math.log(freq[k - 1]), math.log(freq[k])
            return math.exp(low + fraction * (high - low))
    raise MeasureError("bandwidth: the response never falls 3 dB inside the sweep")


def integrated_noise(freq, density, low, high):
    """RMS of a noise density (unit per root hertz) from low to high."""
    freq, density = _check_axis(freq, density, "integrated_noise")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError(f"integrated_noise: {low:g} to {high:g} Hz is not inside the sweep")
    grid = np.unique(np.concatenate(([low, high], freq[(freq > low) & (freq < high)])))
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return math.sqrt(float(np.trapezoid(power, grid)))


def largest_gain_db(freq, magnitude, low, high):
    """Largest gain in dB between two frequencies."""
    freq, magnitude = _check_axis(freq, magnitude, "largest_gain_db")
    inside = (freq >= low) & (freq <= high)
    if not np.any(inside):
        raise MeasureError("largest_gain_db: no point in the band")
    if np.any(magnitude[inside] <= 0):
        raise MeasureError("largest_gain_db: a magnitude is zero or negative")
    return 20 * math.log10(float(np.max(magnitude[inside])))


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

def window_mean(time, value, start, stop):
    time, value = _check_axis(time, value, "window_mean")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window_mean: {start:g} to {stop:g} s is not inside the run")
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, time, value)))


def spread_db(time, value, start, stop, period):
    """Largest ratio in dB between the means of the periods that fit between
    start and stop, counted back from stop."""
    time, value = _check_axis(time, value, "spread_db")
    count = int((stop - start) / period + 1e-9)
    if count < 2:
        raise MeasureError("spread_db: fewer than two periods in the window")
    means = [window_mean(time, value, stop - (k + 1) * period, stop - k * period) for k in range(count)]
    if min(means) <= 0:
        raise MeasureError("spread_db: a mean is zero or negative")
    return 10 * math.log10(max(means) / min(means))


def overshoot_pct(time, value, step_time, settle_from):
    """Overshoot of a step response in percent of the step.

    The initial level is the mean over the 10 % of the run before the step,
    the final level the mean from settle_from to the end. A step whose final
    level equals its initial level has no overshoot ratio and is an error.
    """
    time, value = _check_axis(time, value, "overshoot_pct")
    if not time[0] < step_time < settle_from < time[-1]:
        raise MeasureError("overshoot_pct: step and settling window are not inside the run")
    initial = window_mean(time, value, max(time[0], step_time - 0.1 * (time[-1] - time[0])), step_time)
    final = window_mean(time, value, settle_from, time[-1])
    change = final - initial
    spread = float(np.max(value) - np.min(value))
    # a settled change below 5 % of the swing is a hump, not a step
    if spread == 0 or abs(change) < 0.05 * spread:
        raise MeasureError("overshoot_pct: the step has no settled change")
    after = value[time >= step_time]
    peak = float(np.max(after)) if change > 0 else float(np.min(after))
    return max(0.0, 100.0 * (peak - final) / change)


def settle_time(time, currents, ramp_end, tolerance=0.01, final_window=0.05):
    """Time from ramp_end after which every current stays within tolerance
    of its final value. Returns the time and the final values."""
    time = np.asarray(time, dtype=float)
    if not time[0] < ramp_end < time[-1]:
        raise MeasureError("settle_time: the ramp end is not inside the run")
    last = ramp_end
    finals = []
    for current in currents:
        time, current = _check_axis(time, current, "settle_time")
        tail = time >= time[-1] - final_window * (time[-1] - ramp_end)
        final = float(np.mean(current[tail]))
        if final == 0:
            raise MeasureError("settle_time: a branch current ends at zero")
        finals.append(final)
        outside = np.abs(current - final) > tolerance * abs(final)
        outside &= time >= ramp_end
        if np.any(outside):
            index = int(np.nonzero(outside)[0][-1])
            if index == time.size - 1:
                raise MeasureError("settle_time: a current has not settled by the end of the run")
            last = max(last, float(time[index + 1]))
    return last - ramp_end, finals


def check_band(values, nominal, low=0.5, high=2.0):
    """Fail unless every value lies within low..high times its nominal."""
    for value, target in zip(values, nominal, strict=True):
        if not low * target <= value <= high * target:
            raise MeasureError(f"check_band: {value:g} lies outside {low:g}..{high:g} x {target:g}")


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits."""
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("prbs7: the seed must not be zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def _eye_samples(time, value, start, period, bits, skip, max_delay_bits, phases):
    """Samples of the ones and the zeros at every delay from 0 to
    max_delay_bits bits, in steps of period / phases."""
    time, value = _check_axis(time, value, "eye")
    bits = np.asarray(bits, dtype=int)
    if bits.size <= skip + 2 or not (np.any(bits[skip:] == 1) and np.any(bits[skip:] == 0)):
        raise MeasureError("eye: the pattern has too few bits of each value")
    last_sample = start + (bits.size - 1 + max_delay_bits) * period
    if time[0] > start or time[-1] < last_sample:
        raise MeasureError("eye: the run does not cover the pattern")
    index = np.arange(skip, bits.size)
    for step in range(phases * max_delay_bits + 1):
        delay = step / phases
        samples = np.interp(start + (index + delay) * period, time, value)
        yield delay, samples[bits[index] == 1], samples[bits[index] == 0]


def eye_height(time, value, start, period, bits, skip=8, max_delay_bits=3, phases=40):
    """Vertical eye opening at the best sampling phase.

    Bit k of the pattern is driven from start + k * period. The response is
    sampled at start + (k + d) * period for every delay d from 0 to
    max_delay_bits in steps of period / phases; the eye at a delay is the
    lowest sample of the ones less the highest sample of the zeros. The
    first skip bits are left out while the pattern starts.
    """
    return max(float(np.min(ones) - np.max(zeros))
               for _, ones, zeros in _eye_samples(time, value, start, period, bits, skip,
                                                  max_delay_bits, phases))


def eye_about_zero(time, value, start, period, bits, skip=8, max_delay_bits=3, phases=80):
    """Eye seen by a slicer at a zero threshold: the opening and the width.

    At each delay the margin is the smallest distance from zero of a sample
    on its own side (negative when a sample lies on the wrong side). The
    opening is twice the best margin, the window centred on zero that no
    trace enters. The width is the longest run of delays, in bits, over
    which the margin stays positive.
    """
    margins = np.array([min(float(np.min(ones)), -float(np.max(zeros)))
                        for _, ones, zeros in _eye_samples(time, value, start, period, bits, skip,
                                                           max_delay_bits, phases)])
    longest = run = 0
    for open_here in margins > 0:
        run = run + 1 if open_here else 0
        longest = max(longest, run)
    return 2 * float(np.max(margins)), longest / phases


# ----------------------------------------------------------------------------
# DC loop
# ----------------------------------------------------------------------------

def low_corner(freq, real, imag, reference=100e6, peak_below=10e6):
    """Low corner of a band-pass transimpedance and what goes with it.

    Returns the highest frequency below the reference at which the
    magnitude falls 3 dB under its value at the reference, the phase there
    in degrees, and the largest rise above the reference value below
    peak_below in dB (zero when there is none). A response that stays
    within 3 dB down to the lowest frequency has its corner below the sweep.
    That frequency is then returned as the corner's bound, with the phase
    read there, so a loop that takes nothing out still gives its phase.
    """
    freq, real = _check_axis(freq, real, "low_corner")
    _, imag = _check_axis(freq, imag, "low_corner")
    magnitude = np.hypot(real, imag)
    level = value_at(freq, magnitude, reference)
    limit = level / math.sqrt(2)
    above = np.nonzero(freq <= reference)[0]
    corner = None
    for k in above[::-1]:
        if k == 0:
            break
        if magnitude[k] >= limit > magnitude[k - 1]:
            fraction = (magnitude[k] - limit) / (magnitude[k] - magnitude[k - 1])
            low, high = math.log(freq[k]), math.log(freq[k - 1])
            corner = math.exp(low + fraction * (high - low))
            break
    if corner is None:
        corner = float(freq[0])
    at_corner = complex(np.interp(math.log(corner), np.log(freq), real),
                        np.interp(math.log(corner), np.log(freq), imag))
    inside = freq <= peak_below
    peaking = 20 * math.log10(max(float(np.max(magnitude[inside])), level) / level)
    return corner, math.degrees(math.atan2(at_corner.imag, at_corner.real)), peaking


def settling(time, value, start, tolerance, final_window):
    """Time from start after which value stays within tolerance of its mean
    over the last final_window of the run."""
    time, value = _check_axis(time, value, "settling")
    if not time[0] < start < time[-1] - final_window:
        raise MeasureError("settling: the start and the final window are not inside the run")
    final = float(np.mean(value[time >= time[-1] - final_window]))
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    index = int(outside[-1])
    if time[index] >= time[-1] - final_window:
        raise MeasureError("settling: the value has not settled by the final window")
    return float(time[index + 1]) - start


def changes(time, value, threshold, start, stop):
    """Number of times value crosses threshold between start and stop."""
    time, value = _check_axis(time, value, "changes")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"changes: {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    above = value[inside] > threshold
    return int(np.count_nonzero(above[1:] != above[:-1]))
