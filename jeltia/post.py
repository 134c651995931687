# ============================================================================
# post.py  Figures from the files that the benches write
# ============================================================================
"""Usage: python3 -m jeltia.post BENCH [options]

Reads the tables that a deck wrote with wrdata in $SIGNOFF_DIR (or --dir)
and prints its figures as 'name = number'. Exits non-zero when a table is
missing or does not hold what the bench needs.
"""

import argparse
import math
import os
import sys

import numpy as np

from jeltia import measure

BOLTZMANN = 1.380649e-23


def emit(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def table(args, name, columns):
    return measure.read_table(os.path.join(args.dir, name), columns)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def post_ac(args):
    freq, (zt,) = table(args, "ac.txt", 1)
    emit("zt_db", 20 * math.log10(measure.value_at(freq, zt, 100e6)))
    emit("bw_mhz", measure.bandwidth(freq, zt) / 1e6)


def post_noise(args):
    freq, (zt,) = table(args, "zt.txt", 1)
    noise_freq, (density,) = table(args, "noise.txt", 1)
    output = measure.integrated_noise(noise_freq, density, 1e6, 1e9)
    emit("onoise_uv", 1e6 * output)
    emit("irn_na", 1e9 * output / measure.value_at(freq, zt, 100e6))


def post_psr(args):
    freq, (gain,) = table(args, "psr.txt", 1)
    emit("supply_gain_db", measure.largest_gain_db(freq, gain, 1e6, 200e6))
    freq, (gain,) = table(args, "held.txt", 1)
    emit("held_supply_gain_db", measure.largest_gain_db(freq, gain, 1e6, 200e6))
    emit("margin_mv", 1e3 * smallest_margin(os.path.join(args.dir, "headroom.txt"))[0])

    # DC light after a search in the dark
    levels = light_table(os.path.join(args.dir, "light.txt"), 3)
    expected = [0, 6e-6, 11e-6, 20e-6, 50e-6, 150e-6, 300e-6, 600e-6]
    if sorted(levels) != sorted(expected):
        raise measure.MeasureError("psr: light.txt does not hold every light level")
    emit("light_offset_mv", max(abs(levels[light][0]) for light in (0, 11e-6, 600e-6)))
    errors = {light: rssi_error_db(levels[light][1], light) for light in expected if light}
    emit("rssi_error_db", max(abs(errors[light]) for light in expected if light >= 20e-6))
    emit("rssi_error_6ua_db", abs(errors[6e-6]))
    emit("light_margin_mv", 1e3 * min(smallest_margin(os.path.join(args.dir, f"margin_{name}.txt"))[0]
                                      for name in ("11", "150", "600")))
    freq, (gain,) = table(args, "psr600.txt", 1)
    emit("light_supply_gain_db", measure.largest_gain_db(freq, gain, 1e6, 200e6))


def post_light(args):
    rows = light_table(os.path.join(args.dir, "light.txt"), 3, keyed=False)
    if len(rows) != 4:
        raise measure.MeasureError("light: light.txt does not hold four operating points")
    emit("offset_mv", max(abs(row[2]) for row in rows))


def post_lowcut(args):
    corners, phases, peaks = [], [], []
    for name in ("11u", "600u"):
        freq, (real, imag) = table(args, f"lowcut_{name}", 2)
        corner, phase, peaking = measure.low_corner(freq, real, imag)
        emit(f"low_corner_{name}a_khz", corner / 1e3)
        emit(f"phase_{name}a_deg", phase)
        corners.append(corner)
        phases.append(phase)
        peaks.append(peaking)
    emit("low_corner_khz", max(corners) / 1e3)
    emit("phase_deg", min(phases))
    emit("phase_high_deg", max(phases))
    emit("peaking_db", max(peaks))


def post_lightstep(args):
    times = []
    for name in ("150u", "600u"):
        time, (output,) = table(args, f"step_{name}", 1)
        times.append(measure.settling(time, output, args.step_ns * 1e-9, 1e-3, 0.3e-6))
        emit(f"settle_{name}a_us", 1e6 * times[-1])
    emit("settle_us", 1e6 * max(times))


def post_eye(args):
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    dc = {}
    for words in read_words(os.path.join(args.dir, "eye_dc.txt"), 3):
        dc[words[1]] = parse_number(words[2])
    points = {}
    for words in read_words(os.path.join(args.dir, "eye_modes.txt"), 2):
        points[words[0]] = parse_number(words[1])
    if sorted(points) != ["clear", "set"]:
        raise measure.MeasureError("eye: eye_modes.txt does not hold the set and clear points")
    emit("hl_set_ua", 1e6 * points["set"])
    emit("hl_clear_ua", 1e6 * points["clear"])
    bits = measure.prbs7(args.bits)
    pattern = args.bits * args.bit_ns * 1e-9
    figures = {}
    reverse = []
    for name, read_from, mode in (("11u", 1, None), ("150u", 1, 0), ("set", 1, 0), ("clear", 1, 1), ("600u", 24, None)):
        time, (output, inputs, rssi, hl) = table(args, f"eye_{name}", 4)
        start = (args.pattern_start_ns + read_from * args.bits * args.bit_ns) * 1e-9
        if mode is not None:
            held = measure.changes(time, hl, vdd / 2, time[0], time[-1]) == 0 and (hl[-1] > vdd / 2) == bool(mode)
            if not held:
                raise measure.MeasureError(f"eye: the mode did not hold in the {name} run")
        if name == "600u":
            if name not in dc:
                raise measure.MeasureError("eye: no DC RSSI reading at 600 uA")
            hold = measure.spread_db(time, rssi, start - 1e-6, start, pattern)
            emit("rssi_hold_db", hold)
            if hold > args.rssi_hold_db:
                raise measure.MeasureError(f"eye: the RSSI moved {hold:.3g} dB over the microsecond before "
                                           f"the 600 uA pattern, more than {args.rssi_hold_db:g} dB")
            average = measure.window_mean(time, rssi, start, start + pattern)
            emit("rssi_pattern_db", abs(10 * math.log10(average / dc[name])))
        opening, width = measure.eye_about_zero(time, output, start, args.bit_ns * 1e-9, bits)
        label = f"{name}a" if name.endswith("u") else name
        emit(f"eye_opening_{label}_mv", 1e3 * opening)
        emit(f"eye_width_{label}_ui", width)
        figures[name] = (opening, width)
        reverse.append(vdd - float(np.max(inputs)))
    light = [figures[name] for name in ("11u", "150u", "600u")]
    band = [figures[name] for name in ("set", "clear")]
    emit("eye_opening_mv", 1e3 * min(opening for opening, _ in light))
    emit("eye_width_ui", min(width for _, width in light))
    emit("band_opening_mv", 1e3 * min(opening for opening, _ in band))
    emit("band_width_ui", min(width for _, width in band))
    emit("reverse_bias_v", min(reverse))


def post_hl(args):
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    up, down, stop = (1e-9 * value for value in args.steps_ns)
    time, (output, inputs, mode) = table(args, "hl_step", 3)
    emit("hl_changes_up", measure.changes(time, mode, vdd / 2, up, down))
    emit("hl_changes_down", measure.changes(time, mode, vdd / 2, down, stop))
    rising = time < down
    settle_up = measure.settling(time[rising], output[rising], up, 1e-3, 0.3e-6)
    settle_down = measure.settling(time, output, down, 1e-3, 0.3e-6)
    emit("settle_up_us", 1e6 * settle_up)
    emit("settle_down_us", 1e6 * settle_down)
    emit("settle_us", 1e6 * max(settle_up, settle_down))
    reverse = [vdd - float(np.max(inputs))]

    time, (output, inputs, mode) = table(args, "hl_acquire", 3)
    emit("acquire_us", 1e6 * measure.settling(time, output, args.done_ns * 1e-9, 1e-3, 0.3e-6))
    emit("acquire_changes", measure.changes(time, mode, vdd / 2, time[0], time[-1]))
    reverse.append(vdd - float(np.max(inputs)))
    emit("reverse_bias_v", min(reverse))


RSSI_RATIO = 10


def rssi_error_db(rssi, light):
    if rssi <= 0:
        raise measure.MeasureError(f"RSSI reads {rssi:g} A at {light:g} A of light")
    return 10 * math.log10(RSSI_RATIO * rssi / light)


def parse_number(word):
    try:
        return float(word.replace("u", "e-6").replace("m", "e-3"))
    except ValueError:
        raise measure.MeasureError(f"{word} is not a number") from None


def read_words(path, count):
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot be read ({error})") from None
    if not lines or any(len(words) != count for words in lines):
        raise measure.MeasureError(f"{path}: every line must hold {count} words")
    return lines


def light_table(path, count, keyed=True):
    """Rows that a deck echoed, one an operating point, light first."""
    rows = [[parse_number(word) for word in words] for words in read_words(path, count)]
    if not keyed:
        return rows
    table = {}
    for row in rows:
        if row[0] in table:
            raise measure.MeasureError(f"{path}: light {row[0]:g} appears twice")
        table[row[0]] = row[1:]
    return table


def post_plain(args):
    freq, (zt,) = table(args, "zt.txt", 1)
    noise_freq, (density,) = table(args, "noise.txt", 1)
    supply_freq, (gain,) = table(args, "psr.txt", 1)
    zt100 = measure.value_at(freq, zt, 100e6)
    emit("zt_db", 20 * math.log10(zt100))
    emit("bw_mhz", measure.bandwidth(freq, zt) / 1e6)
    emit("irn_na", 1e9 * measure.integrated_noise(noise_freq, density, 1e6, 1e9) / zt100)
    emit("supply_gain_db", measure.largest_gain_db(supply_freq, gain, 1e6, 200e6))


def post_step(args):
    time, (output, inputs, common) = table(args, "step.txt", 3)
    step = args.step_ns * 1e-9
    settle_from = step + 0.6 * (time[-1] - step)
    output_pct = measure.overshoot_pct(time, output, step, settle_from)
    input_pct = measure.overshoot_pct(time, inputs, step, settle_from)
    emit("overshoot_out_pct", output_pct)
    emit("overshoot_in_pct", input_pct)
    emit("overshoot_pct", max(output_pct, input_pct))
    before = measure.window_mean(time, common, step - 0.5e-9, step)
    emit("cm_peak_mv", 1e3 * float(np.max(np.abs(common[time >= step] - before))))


def post_startup(args):
    time, vectors = table(args, "startup.txt", 1 + len(args.nominal_ua))
    supply, currents = vectors[0], vectors[1:]
    final = supply[-1]
    reached = np.nonzero(supply >= 0.999 * final)[0]
    if reached.size == 0:
        raise measure.MeasureError("startup: the supply never reaches its final value")
    ramp_end = float(time[reached[0]])
    emit("ramp_end_ns", 1e9 * ramp_end)
    try:
        finals = [abs(float(np.mean(current[-5:]))) * 1e6 for current in currents]
        measure.check_band(finals, args.nominal_ua)
        settle, _ = measure.settle_time(time, currents, ramp_end)
    except measure.MeasureError as error:
        # a bias that never reaches its designed currents has not settled
        # within the run, so the whole run after the ramp is its figure
        print(f"jeltia.post startup: {error}", file=sys.stderr)
        settle = float(time[-1]) - ramp_end
    emit("settle_ns", 1e9 * settle)


def post_link(args):
    time, (output, done, reset, supply_current) = table(args, "link.txt", 4)
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    release = _first_rise(time, reset, vdd / 2, "RST_N")
    finished = _first_rise(time, done, vdd / 2, "DONE")
    emit("cal_cycles", math.ceil((finished - release) / (args.clock_ns * 1e-9) - 1e-6))
    idle_start, idle_stop = args.idle_ns[0] * 1e-9, args.idle_ns[1] * 1e-9
    if finished > idle_start:
        raise measure.MeasureError("link: calibration ends after the idle window starts")
    precal_start, precal_stop = args.precal_ns[0] * 1e-9, args.precal_ns[1] * 1e-9
    emit("offset_precal_mv", 1e3 * abs(measure.window_mean(time, output, precal_start, precal_stop)))
    emit("offset_mv", 1e3 * abs(measure.window_mean(time, output, idle_start, idle_stop)))
    emit("power_mw", 1e3 * vdd * abs(measure.window_mean(time, supply_current, idle_start, idle_stop)))
    bits = measure.prbs7(args.bits)
    height = measure.eye_height(time, output, args.data_ns * 1e-9, args.bit_ns * 1e-9, bits)
    emit("eye_height_mv", 1e3 * height)


def post_ktc(args):
    freq, (density,) = table(args, "ktc.txt", 1)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", args.temp)) + 273.15
    measured = measure.integrated_noise(freq, density, freq[0], freq[-1])
    expected = math.sqrt(BOLTZMANN * kelvin / (args.cap_ff * 1e-15))
    emit("ktc_noise_uv", 1e6 * measured)
    emit("ktc_expected_uv", 1e6 * expected)
    emit("ktc_error_pct", 100 * abs(measured / expected - 1))


# signal path, bias outputs, DAC sources and DC loop; switches, logic, the
# comparator and the bias start-up are left out
BIASED_PREFIXES = ("m.xdut.xtia.", "m.xdut.xpa.", "m.xdut.xbuf.", "m.xdut.xbias.",
                   "m.xdut.xdac.xsrc", "m.xdut.xdac.xdiode", "m.xdut.xdc.")
# in dcloop: the twin that the INP side starves, the diode it starves, the
# hold devices, the integrator's enable switch, the clamp amplifier that is
# off once DONE is high, and the clamps' reference diode, which sits in weak
# inversion with its drain on its gate
UNBIASED_PREFIXES = ("m.xdut.xbias.xmps", "m.xdut.xbias.xmns", "m.xdut.xdc.xc.",
                     "m.xdut.xdc.xdn", "m.xdut.xdc.xh", "m.xdut.xdc.xq", "m.xdut.xdc.xte",
                     "m.xdut.xdc.xcr")


# The extracted tia_input has no schematic names. Its mode switches are its
# only regular-threshold PMOS of the shortest length, and its switch and
# inverter NMOS the only ones of that length as narrow as 1 um; the HL sinks
# share the length but not the width, so they still count.
SWITCH_LENGTH_M = 0.16e-6
SWITCH_NMOS_WIDTH_M = 1.01e-6


def is_mode_switch(name, values):
    if not name.startswith("m.xdut.xtia.") or values["l"] >= SWITCH_LENGTH_M:
        return False
    model = values.get("model", "")
    return model.startswith("pshort") or (model.startswith("nshort") and values["w"] < SWITCH_NMOS_WIDTH_M)


def smallest_margin(path):
    devices = measure.read_show(path, ("vds", "vdsat", "id", "l", "w"))
    # dummies of a drawn block have every terminal on one net
    biased = {name: values for name, values in devices.items()
              if name.startswith(BIASED_PREFIXES) and not name.startswith(UNBIASED_PREFIXES)
              and not is_mode_switch(name, values)
              and not (abs(values["vds"]) < 1e-3 and abs(values["id"]) < 1e-9)}
    if not biased:
        raise measure.MeasureError(f"{path}: no biased device in the operating point")
    margins = {name: abs(values["vds"]) - abs(values["vdsat"]) for name, values in biased.items()}
    worst = min(margins, key=margins.get)
    print(f"{os.path.basename(path)}: smallest margin at {worst}")
    return margins[worst], len(margins)


def post_headroom(args):
    margin, count = smallest_margin(os.path.join(args.dir, "headroom.txt"))
    emit("devices", count)
    emit("margin_mv", 1e3 * margin)


def _first_rise(time, value, threshold, name):
    above = np.nonzero((value[1:] >= threshold) & (value[:-1] < threshold))[0]
    if above.size == 0:
        raise measure.MeasureError(f"link: {name} never rises")
    k = int(above[0])
    return float(np.interp(threshold, [value[k], value[k + 1]], [time[k], time[k + 1]]))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="jeltia.post")
    parser.add_argument("bench", choices=["ac", "noise", "psr", "plain", "step", "startup", "link", "ktc", "headroom",
                                          "light", "lowcut", "lightstep", "eye", "hl"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--step-ns", type=float, default=5.0)
    parser.add_argument("--nominal-ua", type=float, nargs="*", default=[])
    parser.add_argument("--clock-ns", type=float, default=20.0)
    parser.add_argument("--bit-ns", type=float, default=0.8)
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--data-ns", type=float, default=1100.0)
    parser.add_argument("--idle-ns", type=float, nargs=2, default=[1000.0, 1080.0])
    parser.add_argument("--precal-ns", type=float, nargs=2, default=[520.0, 596.0])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--cap-ff", type=float, default=1000.0)
    parser.add_argument("--steps-ns", type=float, nargs=3, default=[200.0, 10200.0, 20200.0])
    parser.add_argument("--rssi-hold-db", type=float, default=0.1)
    parser.add_argument("--done-ns", type=float, default=50.0)
    parser.add_argument("--pattern-start-ns", type=float, default=20.0)
    args = parser.parse_args(argv)
    handler = globals()[f"post_{args.bench}"]
    try:
        handler(args)
    except measure.MeasureError as error:
        print(f"jeltia.post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
