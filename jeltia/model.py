# ============================================================================
# model.py  Poles, noise, supply coupling and calibration of the front end
# ============================================================================

import json
import math

import numpy as np

from jeltia import measure
from jeltia.measure import prbs7

REFERENCE_HZ = 100e6
LOWEST_HZ = 1e6
HIGHEST_HZ = 2e10
CODES = 64
MID_CODE = 32
BITS = 6
BIT_TIME_S = 0.8e-9
TARGET_BER = 1e-12
FIT_HZ = 1e9


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# Every parameter is taken from block simulations at one corner and sample.

SCALARS = {
    "input_conductance_s":  "gm (1 + A) of the cross-coupled pair, differential half circuit",
    "boost":                "A, the gate swing over the source swing",
    "input_capacitance_f":  "capacitance of the input node, photodiode and pad included",
    "first_resistance_ohm": "low-frequency transimpedance of tia_input",
    "first_pole_hz":        "pole of tia_input's output node",
    "postamp_gain":         "low-frequency gain of postamp",
    "postamp_pole_hz":      "pole of postamp",
    "buffer_gain":          "low-frequency gain of buffer",
    "buffer_pole_hz":       "pole of buffer",
    "noise_flicker_a2":     "flicker term of the input noise density (A^2)",
    "noise_white_a2_hz":    "white term of the input noise density (A^2/Hz)",
    "noise_rising_a2_hz3":  "term of the input noise density rising with f^2 (A^2/Hz^3)",
    "comparator_offset_v":  "comparator offset at the output common mode",
    "comparator_noise_v":   "comparator input noise, an estimate from .noise",
}
ARRAYS = {
    "dac_search_v":          CODES,
    "dac_done_v":            CODES,
    "supply_frequency_hz":   None,
    "supply_admittance_re":  None,
    "supply_admittance_im":  None,
    "supply_input_cm_re":    None,
    "supply_input_cm_im":    None,
}
# Arrays of no set length hold one value for each supply frequency.


def check_parameters(parameters):
    """Return the parameters as floats and arrays, or fail on any that is
    missing, not a number or not finite."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters: not a table of names and values")
    checked = {}
    for name in SCALARS:
        value = parameters.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameters: {name} is missing or not a finite number")
        checked[name] = float(value)
    for name, length in ARRAYS.items():
        value = parameters.get(name)
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"parameters: {name} is not a list of numbers") from None
        if length is None:
            length = max(np.size(parameters.get("supply_frequency_hz")), 2)
        if array.shape != (length,) or not np.all(np.isfinite(array)):
            raise ModelError(f"parameters: {name} must hold {length} finite numbers")
        checked[name] = array
    if not np.all(np.diff(checked["supply_frequency_hz"]) > 0):
        raise ModelError("parameters: supply_frequency_hz must rise")
    for name in ("input_conductance_s", "input_capacitance_f", "first_resistance_ohm", "first_pole_hz",
                 "postamp_gain", "postamp_pole_hz", "buffer_gain", "buffer_pole_hz", "comparator_noise_v"):
        if checked[name] <= 0:
            raise ModelError(f"parameters: {name} must be positive")
    return checked


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    return check_parameters(parameters)


def save_parameters(parameters, path):
    checked = check_parameters(parameters)
    table = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
             for name, value in checked.items()}
    with open(path, "w") as handle:
        json.dump(table, handle, indent=1)


# ----------------------------------------------------------------------------
# Signal path
# ----------------------------------------------------------------------------
# The photocurrent divides at the input node between the capacitance and
# the pair's source, whose conductance is gm (1 + A). The source current
# reaches the first output node and is amplified by postamp and buffer.

def input_pole_hz(p):
    return p["input_conductance_s"] / (2 * math.pi * p["input_capacitance_f"])


def poles_hz(p):
    return [input_pole_hz(p), p["first_pole_hz"], p["postamp_pole_hz"], p["buffer_pole_hz"]]


def midband_ohm(p):
    return p["first_resistance_ohm"] * p["postamp_gain"] * p["buffer_gain"]


def transimpedance(p, freq):
    """Differential output over the photocurrent into INP, complex."""
    s = 1j * np.asarray(freq, dtype=float)
    response = midband_ohm(p) + 0j
    for pole in poles_hz(p):
        response = response / (1 + s / pole)
    return response


def frequency_grid(points_per_decade=200):
    decades = math.log10(HIGHEST_HZ / LOWEST_HZ)
    return np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ), int(decades * points_per_decade) + 1)


def bandwidth_hz(p):
    freq = frequency_grid()
    return measure.bandwidth(freq, np.abs(transimpedance(p, freq)), REFERENCE_HZ)


def single_pole_hz(freq, ratio):
    """Pole of a first-order section whose magnitude has fallen to ratio of
    its low-frequency value at freq."""
    if not 0 < ratio < 1:
        raise ModelError(f"single_pole_hz: a magnitude ratio of {ratio:g} has no single pole")
    return freq / math.sqrt(1 / ratio ** 2 - 1)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# Input noise density In^2 = a / f + b + c f^2. The f^2 term is the pair's
# channel noise across the input capacitance, with the later stages' noise
# referred back through the first stage.

def input_noise_density(p, freq):
    freq = np.asarray(freq, dtype=float)
    return p["noise_flicker_a2"] / freq + p["noise_white_a2_hz"] + p["noise_rising_a2_hz3"] * freq ** 2


def output_noise_density(p, freq):
    """Output noise in V per root hertz."""
    return np.sqrt(np.maximum(input_noise_density(p, freq), 0.0)) * np.abs(transimpedance(p, freq))


def band_edge_hz(freq, density):
    """First frequency above the reference where a noise density (per root
    hertz) has fallen 20 dB below its value at the reference."""
    freq, density = measure._check_axis(freq, density, "band_edge_hz")
    plateau = measure.value_at(freq, density, REFERENCE_HZ)
    above = np.nonzero((freq > REFERENCE_HZ) & (density < plateau / 10))[0]
    if above.size == 0:
        raise ModelError("band_edge_hz: the density never falls 20 dB inside the sweep")
    return float(freq[above[0]])


def noise_band_edge_hz(p):
    freq = frequency_grid()
    return band_edge_hz(freq, output_noise_density(p, freq))


def whole_band_noise_v(p):
    freq = frequency_grid()
    return measure.integrated_noise(freq, output_noise_density(p, freq), LOWEST_HZ, noise_band_edge_hz(p))


def fit_input_noise(freq, density_a2):
    """Least-squares fit of a / f + b + c f^2 to an input noise density, each
    point weighted by its own size."""
    freq = np.asarray(freq, dtype=float)
    density_a2 = np.asarray(density_a2, dtype=float)
    if freq.shape != density_a2.shape or freq.size < 3 or np.any(density_a2 <= 0):
        raise ModelError("fit_input_noise: needs three or more positive densities")
    scaled = freq / REFERENCE_HZ
    basis = np.stack([1 / scaled, np.ones_like(scaled), scaled ** 2], axis=1) / density_a2[:, None]
    terms, *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    return {"noise_flicker_a2": float(terms[0] * REFERENCE_HZ),
            "noise_white_a2_hz": float(terms[1]),
            "noise_rising_a2_hz3": float(terms[2] / REFERENCE_HZ ** 2)}


def comparator_noise_v(freq, density, integration_s):
    """RMS noise of a comparator that averages its input over the
    integration time: the density weighted by sinc^2 (pi f T), which for a
    white density S gives S / (2 T)."""
    freq, density = measure._check_axis(freq, density, "comparator_noise_v")
    if integration_s <= 0:
        raise ModelError("comparator_noise_v: the integration time must be positive")
    weight = np.sinc(freq * integration_s) ** 2
    return math.sqrt(float(np.trapezoid(density ** 2 * weight, freq)))


# ----------------------------------------------------------------------------
# Supply coupling
# ----------------------------------------------------------------------------
# VDD reaches the inputs as a differential current Y vdd, where Y is the
# chain's own coupling at its calibrated code (mostly the DAC cells). A dummy
# larger than the photodiode by dC adds j omega dC (vdd - vcm) on INN, where
# vcm is the input common mode that VDD itself moves, because the
# cross-coupled pair holds its inputs firmly only in differential mode.

def supply_table(p, freq, name):
    table = p["supply_frequency_hz"]
    if np.any(freq < table[0] * (1 - 1e-9)) or np.any(freq > table[-1] * (1 + 1e-9)):
        raise ModelError("supply_gain: frequency outside the simulated coupling")
    axis = np.log(np.clip(freq, table[0], table[-1]))
    return (np.interp(axis, np.log(table), p[name + "_re"])
            + 1j * np.interp(axis, np.log(table), p[name + "_im"]))


def supply_gain(p, freq, dummy_excess_f=0.0):
    freq = np.asarray(freq, dtype=float)
    own = supply_table(p, freq, "supply_admittance")
    across = 1 - supply_table(p, freq, "supply_input_cm")
    admittance = own - 1j * 2 * math.pi * freq * dummy_excess_f * across
    return np.abs(admittance * transimpedance(p, freq))


def largest_supply_gain_db(p, dummy_excess_f=0.0, low=1e6, high=2e8):
    freq = np.logspace(math.log10(low), math.log10(high), 241)
    return float(20 * np.log10(np.max(supply_gain(p, freq, dummy_excess_f))))


# ----------------------------------------------------------------------------
# DAC and calibration
# ----------------------------------------------------------------------------
# A larger code moves the output down. During the search the half unit sits
# on IOP (levels dac_search_v), after DONE on ION (dac_done_v). The search
# keeps a trial bit while the comparator still sees OUTP above OUTN.

def dac_step_v(p):
    return float((p["dac_search_v"][0] - p["dac_search_v"][-1]) / (CODES - 1))


def dac_bit_errors(levels):
    """Step of each bit against its binary weight, as fractions. A bit's step
    is its mean over the 32 code pairs that differ in that bit alone, and the
    weight is 2^k times the least-squares step of the whole table."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise ModelError("the DAC table must hold a finite level for every code")
    codes = np.arange(CODES)
    unit = np.polyfit(codes, levels, 1)[0]
    if unit == 0:
        raise ModelError("the DAC table does not move with the code")
    errors = []
    for bit in range(BITS):
        low = codes[(codes >> bit) & 1 == 0]
        step = np.mean(levels[low + (1 << bit)] - levels[low])
        errors.append(step / ((1 << bit) * unit) - 1)
    return np.array(errors)


def dac_range_v(p):
    """Offsets at mid-code, DONE low, that codes 0 and 63 bring to zero
    once DONE is high."""
    middle, done = p["dac_search_v"][MID_CODE], p["dac_done_v"]
    return float(middle - done[0]), float(middle - done[-1])


def calibrate(p, offsets, rng=None):
    """Codes and residual output offsets that the search leaves for output
    offsets (at mid-code, DONE low) offsets. Without rng the comparator is
    noiseless."""
    offsets = np.asarray(offsets, dtype=float)
    search = p["dac_search_v"] - p["dac_search_v"][MID_CODE]
    done = p["dac_done_v"] - p["dac_search_v"][MID_CODE]
    codes = np.zeros(offsets.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = codes | (1 << bit)
        seen = offsets + search[trial] - p["comparator_offset_v"]
        if rng is not None:
            seen = seen + p["comparator_noise_v"] * rng.standard_normal(offsets.shape)
        codes = np.where(seen > 0, trial, codes)
    return codes, offsets + done[codes]


def calibration_residuals(p, count=10000, seed=1):
    """Residuals over count offsets spread evenly across the DAC range, with
    the comparator's noise drawn from a seeded generator."""
    low, high = dac_range_v(p)
    offsets = np.linspace(low, high, count)
    _, residuals = calibrate(p, offsets, np.random.default_rng(seed))
    return residuals


# ----------------------------------------------------------------------------
# PRBS7 eye, bit-error rate and sensitivity
# ----------------------------------------------------------------------------

def ber_from_q(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def q_for_ber(ber):
    if not 0 < ber < 0.5:
        raise ModelError(f"q_for_ber: {ber:g} is not a bit-error rate below one half")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ber_from_q(middle) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def prbs7_response(p, oversample=64, periods=3):
    """Output for a PRBS7 photocurrent of 1 A peak to peak (0 to 1 A), one
    repeat of 127 bits in the periodic steady state, oversample points a bit.
    Each pole is a first-order section, solved exactly for a held input."""
    bits = np.array(prbs7(127), dtype=float)
    current = np.repeat(np.tile(bits, periods), oversample)
    step = BIT_TIME_S / oversample
    signal = current * midband_ohm(p)
    for pole in poles_hz(p):
        decay = math.exp(-2 * math.pi * pole * step)
        output = np.empty_like(signal)
        state = 0.0
        for index, value in enumerate(signal):
            output[index] = state
            state = decay * state + (1 - decay) * value
        signal = output
    return bits.astype(int), signal[-127 * oversample:]


def eye_samples(response, bits, oversample, max_delay_bits=3):
    """Samples of every bit at every delay from 0 to max_delay_bits, as
    (delays in bits, samples[delay, bit])."""
    delays = np.arange(max_delay_bits * oversample + 1)
    index = (np.arange(bits.size)[None, :] * oversample + delays[:, None]) % response.size
    return delays / oversample, response[index]


def eye_centre(samples, bits):
    """Index of the delay in the middle of the eye: midway across the run of
    delays around the best one whose opening is at least half of it."""
    opening = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        raise ModelError("eye_centre: the eye is closed")
    floor = 0.5 * opening[best]
    low, high = best, best
    while low > 0 and opening[low - 1] >= floor:
        low -= 1
    while high < opening.size - 1 and opening[high + 1] >= floor:
        high += 1
    return (low + high) // 2


def bit_error_rates(samples, bits, sigma, threshold=None):
    """Mean bit-error rate over the pattern at every delay. The threshold is
    the middle of the inner eye at the best delay unless one is given."""
    ones, zeros = samples[:, bits == 1], samples[:, bits == 0]
    if threshold is None:
        opening = ones.min(axis=1) - zeros.max(axis=1)
        best = int(np.argmax(opening))
        threshold = 0.5 * (ones[best].min() + zeros[best].max())
    errors = np.vectorize(ber_from_q)
    wrong_one = errors((ones - threshold) / sigma)
    wrong_zero = errors((threshold - zeros) / sigma)
    return (wrong_one.sum(axis=1) + wrong_zero.sum(axis=1)) / bits.size, threshold


def sensitivity_a(p, sigma_v, oversample=64):
    """Peak-to-peak photocurrent at which the best delay reaches the target
    bit-error rate, with output noise sigma_v."""
    bits, response = prbs7_response(p, oversample)
    _, samples = eye_samples(response, bits, oversample)
    opening = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    if opening.max() <= 0:
        raise ModelError("sensitivity_a: the eye is closed by intersymbol interference alone")
    low, high = 1e-9, 1e-2
    for _ in range(60):
        middle = math.sqrt(low * high)
        rates, _ = bit_error_rates(samples * middle, bits, sigma_v)
        if rates.min() > TARGET_BER:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
