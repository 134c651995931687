#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet curves from a whole signoff run
# ============================================================================
"""Usage: python3 scripts/plots.py RUN

RUN is the folder of `signoff run signoff/jeltia.toml` (build/signoff/jeltia).
Writes doc/curve_*.png."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jeltia import measure, model, post  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
SIZE = (5.0, 3.2)
DPI = 90


def spec_folder(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise measure.MeasureError(f"{path}: no run")
    return path


def samples(run, bench, corner):
    found = glob.glob(os.path.join(run, "spec", bench, corner + "_sample_*"))
    if not found:
        raise measure.MeasureError(f"{run}: no {bench} samples at {corner}")
    return sorted(found, key=lambda path: int(path.rsplit("_", 1)[1]))


def finish(axes, name, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.figure.tight_layout()
    axes.figure.savefig(os.path.join("doc", name), dpi=DPI)
    plt.close(axes.figure)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def transimpedance(run):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, (zt,) = measure.read_table(os.path.join(spec_folder(run, "ac", corner), "ac.txt"), 1)
        axes.semilogx(freq, 20 * np.log10(zt), color=COLOURS[corner], label=corner)
    axes.set_ylim(40, 80)
    finish(axes, "curve_transimpedance.png", "Frequency (Hz)", "Transimpedance (dBOhm)")


def noise_density(run):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec_folder(run, "noise", corner)
        freq, (onoise,) = measure.read_table(os.path.join(folder, "noise.txt"), 1)
        zt_freq, (zt,) = measure.read_table(os.path.join(folder, "zt.txt"), 1)
        zt = np.interp(np.log(freq), np.log(zt_freq), zt)
        axes.loglog(freq, 1e12 * onoise / zt, color=COLOURS[corner], label=corner)
    finish(axes, "curve_noise_density.png", "Frequency (Hz)", "Input noise (pA/rtHz)")


def supply_gain(run):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        worst = None
        for folder in samples(run, "psr", corner):
            freq, (gain,) = measure.read_table(os.path.join(folder, "psr.txt"), 1)
            if worst is None or gain.max() > worst[1].max():
                worst = (freq, gain)
        axes.semilogx(worst[0], 20 * np.log10(worst[1]), color=COLOURS[corner],
                      label=f"{corner}, worst sample")
    axes.axhline(-25, color="grey", linestyle="--", linewidth=0.8)
    finish(axes, "curve_supply_gain.png", "Frequency (Hz)", "VDD to output (dB)")


# ----------------------------------------------------------------------------
# Light runs
# ----------------------------------------------------------------------------

def rssi_transfer(run, count=10):
    """RSSI against the average photocurrent, psr deck, the first samples of each corner."""
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for index, folder in enumerate(samples(run, "psr", corner)[:count]):
            levels = post.light_table(os.path.join(folder, "light.txt"), 3)
            light = np.array(sorted(level for level in levels if level > 0))
            rssi = np.array([levels[level][1] for level in light])
            axes.loglog(1e6 * light, 1e6 * post.RSSI_RATIO * rssi, color=COLOURS[corner],
                        linewidth=0.6, label=f"{corner}, {count} samples" if index == 0 else None)
    ideal = np.array([5e-6, 700e-6])
    axes.loglog(1e6 * ideal, 1e6 * ideal, color="grey", linestyle="--", linewidth=0.8, label="ideal")
    finish(axes, "curve_rssi.png", "Average photocurrent (uA)",
           f"{post.RSSI_RATIO:g} x RSSI (uA)")


def eye_600ua(run, bits=127, bit_ns=0.8, start_ns=20.0, read_from=24):
    """The 127 bits that the eye bench reads at 600 uA, ER 9 dB, tt, over two UI."""
    path = os.path.join(spec_folder(run, "eye", "tt"), "eye_600u")
    time, (output, _, _, _) = measure.read_table(path, 4)
    unit = bit_ns * 1e-9
    start = (start_ns + read_from * bits * bit_ns) * 1e-9
    _, axes = plt.subplots(figsize=SIZE)
    for index in range(bits - 1):
        left = start + index * unit
        inside = (time >= left) & (time <= left + 2 * unit)
        axes.plot((time[inside] - left) / unit, 1e3 * output[inside], color="tab:blue",
                  linewidth=0.5, alpha=0.5)
    axes.plot([], [], color="tab:blue", label="600 uA average, ER 9 dB, tt")
    finish(axes, "curve_eye_600ua.png", "Time over two bits (UI)", "OUTP - OUTN (mV)")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def parameter_sets(run, corner):
    folders = [spec_folder(run, "model", corner)] + samples(run, "model", corner)
    return [model.load_parameters(os.path.join(folder, "model_parameters.json")) for folder in folders]


def eye(run):
    parameters = parameter_sets(run, "tt")[0]
    bits, response = model.prbs7_response(parameters)
    oversample = 64
    _, traces = model.eye_samples(response, bits, oversample)
    centre = model.eye_centre(traces, bits)
    start = (centre - oversample) % response.size
    _, axes = plt.subplots(figsize=SIZE)
    span = np.arange(2 * oversample + 1)
    for index in range(bits.size):
        window = (start + index * oversample + span) % response.size
        axes.plot(span / oversample - 1, 1e3 * 20e-6 * response[window], color="tab:blue",
                  linewidth=0.5, alpha=0.5)
    axes.plot([], [], color="tab:blue", label="model, tt, 20 uA pp")
    finish(axes, "curve_eye.png", "Time from the middle of the eye (UI)", "OUTP - OUTN (mV)")


def bathtub(run):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        parameters = parameter_sets(run, corner)[0]
        sigma = model.whole_band_noise_v(parameters)
        bits, response = model.prbs7_response(parameters)
        delays, traces = model.eye_samples(response, bits, 64)
        centre = model.eye_centre(traces, bits)
        shown = slice(max(centre - 32, 0), centre + 33)
        for current, style in ((10e-6, "--"), (20e-6, "-")):
            rates, _ = model.bit_error_rates(traces * current, bits, sigma)
            axes.semilogy(delays[shown] - delays[centre], np.maximum(rates[shown], 1e-30), style,
                          color=COLOURS[corner], label=f"{corner}, {current * 1e6:.0f} uA pp")
    axes.axhline(model.TARGET_BER, color="grey", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    finish(axes, "curve_bathtub.png", "Delay from the middle of the eye (UI)", "Bit-error rate (model)")


def residuals(run):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = np.concatenate([model.calibration_residuals(parameters, 10000, seed)
                                 for seed, parameters in enumerate(parameter_sets(run, corner))])
        axes.hist(1e3 * values, bins=80, range=(-15, 15), histtype="step", color=COLOURS[corner],
                  label=corner)
    axes.axvline(-15, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(15, color="grey", linestyle="--", linewidth=0.8)
    finish(axes, "curve_residual.png", "Residual output offset (mV, model)", "Offsets")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[0]
    try:
        for plot in (transimpedance, noise_density, supply_gain, rssi_transfer, eye_600ua, eye, bathtub,
                     residuals):
            plot(run)
    except (measure.MeasureError, model.ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
