# ============================================================================
# model_bench.py  Block simulations that feed the front-end model
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from jeltia import measure, model

SPICEINIT = """set ng_nomodcheck
set ngbehavior=hsa
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def run_deck(deck, folder, header, netlist, params=None):
    """Run one block deck through the corner's header and netlist and return
    the figures that it echoes."""
    root = os.getcwd()
    lines = open(deck).read().replace("$ROOT", root).splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".param {name} = {value!r}" for name, value in (params or {}).items()]
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(body + lines[1:]) + "\n")

    log = os.path.join(folder, name + ".log")
    # ngspice reads $ROOT from the environment in the files that a deck includes
    result = subprocess.run(["ngspice", "-b", name + ".sp", "-o", name + ".log"],
                            cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                            env=dict(os.environ, ROOT=root))
    text = open(log).read() if os.path.exists(log) else ""
    errors = [line for line in text.splitlines() + result.stderr.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or not text:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail})")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    figures["log"] = text
    return figures


def need(figures, name, deck):
    if name not in figures or not np.isfinite(figures[name]):
        raise BenchError(f"{deck}: no value for {name}")
    return figures[name]


def complex_columns(path, pairs):
    """Read a wrdata file of real and imaginary parts, pair by pair."""
    frequency, columns = measure.read_table(path, 2 * pairs)
    return frequency, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(pairs)]


def dac_levels(text):
    """The output at every code, DONE low and DONE high, from the lines
    'dac_level STATE CODE VOLTS' of the chain deck."""
    levels = np.full((2, 64), np.nan)
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "dac_level":
            try:
                state, code, volts = int(words[1]), int(float(words[2])), float(words[3])
            except ValueError:
                raise BenchError(f"model_chain: unreadable line '{line}'") from None
            levels[state, code] = volts
    if not np.all(np.isfinite(levels)):
        raise BenchError("model_chain: a DAC level is missing")
    return levels[0], levels[1]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def simulate(folder, header, netlist):
    """Simulate the blocks and return the model's parameters."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    chain = run_deck("benches/model_chain.sp", folder, header, netlist)
    run_deck("benches/model_noise.sp", folder, header, netlist)
    cm = need(chain, "out_cm_v", "model_chain")
    run_deck("benches/model_comparator_noise.sp", folder, header, netlist, {"cmp_cm": cm})

    frequency, (node, first, post, out, gates) = complex_columns(
        os.path.join(folder, "chain_ac.txt"), 5)
    supply_frequency, (supply, input_cm) = complex_columns(os.path.join(folder, "supply_ac.txt"), 2)
    levels_search, levels_done = dac_levels(chain["log"])
    noise_frequency, (onoise,) = measure.read_table(os.path.join(folder, "midcode_noise.txt"), 1)
    midcode_frequency, (midcode_zt,) = measure.read_table(os.path.join(folder, "midcode_ac.txt"), 1)
    cmp_frequency, (cmp_density,) = measure.read_table(os.path.join(folder, "comparator_noise.txt"), 1)

    return {
        "frequency_hz": frequency,
        "node_ohm": node,
        "first_ohm": first,
        "postamp_ohm": post,
        "chain_ohm": out,
        "gates_ohm": gates,
        "supply_frequency_hz": supply_frequency,
        "supply_gain": supply,
        "supply_input_cm": input_cm,
        "dac_search_v": levels_search,
        "dac_done_v": levels_done,
        "trimmed_code": need(chain, "trimmed_code", "model_chain"),
        "noise_frequency_hz": noise_frequency,
        "output_noise_v_rthz": onoise,
        "midcode_frequency_hz": midcode_frequency,
        "midcode_zt_ohm": midcode_zt,
        "comparator_offset_v": need(chain, "comparator_offset_v", "model_chain"),
        "comparator_integration_s": need(chain, "comparator_integration_s", "model_chain"),
        "comparator_frequency_hz": cmp_frequency,
        "comparator_density_v_rthz": cmp_density,
        "out_cm_v": cm,
    }


def at(freq, values, where):
    """Complex response at one frequency, interpolated on a log axis."""
    axis = np.log(freq)
    return complex(np.interp(math.log(where), axis, values.real), np.interp(math.log(where), axis, values.imag))


def parameters(raw):
    """Model parameters from the block responses."""
    freq = raw["frequency_hz"]
    fit = model.FIT_HZ
    omega = 2 * math.pi * fit

    node = at(freq, raw["node_ohm"], fit)
    admittance = 1 / node
    conductance = admittance.real
    capacitance = admittance.imag / omega
    boost = abs(at(freq, raw["gates_ohm"], fit) / node)

    first_resistance = abs(raw["first_ohm"][0])
    division = conductance / (conductance + 1j * omega * capacitance)
    load_ratio = abs(at(freq, raw["first_ohm"], fit)) / (first_resistance * abs(division))

    postamp = raw["postamp_ohm"] / raw["first_ohm"]
    buffer = raw["chain_ohm"] / raw["postamp_ohm"]
    postamp_gain, buffer_gain = abs(postamp[0]), abs(buffer[0])

    noise_freq = raw["noise_frequency_hz"]
    zt = np.interp(np.log(noise_freq), np.log(raw["midcode_frequency_hz"]), raw["midcode_zt_ohm"])
    output = raw["output_noise_v_rthz"]
    inside = noise_freq <= model.band_edge_hz(noise_freq, output)
    noise = model.fit_input_noise(noise_freq[inside], (output[inside] / zt[inside]) ** 2)

    supply_freq = raw["supply_frequency_hz"]
    chain = np.array([at(freq, raw["chain_ohm"], f) for f in supply_freq])
    coupling = raw["supply_gain"] / chain

    return {
        "input_conductance_s":  conductance,
        "boost":                boost,
        "input_capacitance_f":  capacitance,
        "first_resistance_ohm": first_resistance,
        "first_pole_hz":        model.single_pole_hz(fit, load_ratio),
        "postamp_gain":         postamp_gain,
        "postamp_pole_hz":      model.single_pole_hz(fit, abs(at(freq, postamp, fit)) / postamp_gain),
        "buffer_gain":          buffer_gain,
        "buffer_pole_hz":       model.single_pole_hz(fit, abs(at(freq, buffer, fit)) / buffer_gain),
        **noise,
        "supply_frequency_hz":  supply_freq,
        "supply_admittance_re": coupling.real,
        "supply_admittance_im": coupling.imag,
        "supply_input_cm_re":   raw["supply_input_cm"].real,
        "supply_input_cm_im":   raw["supply_input_cm"].imag,
        "comparator_offset_v":  raw["comparator_offset_v"],
        "comparator_noise_v":   model.comparator_noise_v(raw["comparator_frequency_hz"],
                                                         raw["comparator_density_v_rthz"],
                                                         raw["comparator_integration_s"]),
        "dac_search_v":         raw["dac_search_v"],
        "dac_done_v":           raw["dac_done_v"],
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def emit(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def figures(p, raw, seed):
    chain_bw = measure.bandwidth(raw["frequency_hz"], np.abs(raw["chain_ohm"]), model.REFERENCE_HZ)
    model_bw = model.bandwidth_hz(p)
    emit("model_bw_mhz", model_bw / 1e6)
    emit("chain_bw_mhz", chain_bw / 1e6)
    emit("bw_error_pct", 100 * abs(model_bw - chain_bw) / chain_bw)
    emit("input_pole_mhz", model.input_pole_hz(p) / 1e6)
    emit("first_pole_mhz", p["first_pole_hz"] / 1e6)
    emit("postamp_pole_mhz", p["postamp_pole_hz"] / 1e6)
    emit("buffer_pole_mhz", p["buffer_pole_hz"] / 1e6)
    emit("boost", p["boost"])
    emit("pair_gm_ms", 1e3 * p["input_conductance_s"] / (1 + p["boost"]))

    residuals = np.abs(model.calibration_residuals(p, 10000, seed))
    emit("cal_residual_mv", 1e3 * residuals.max())
    for percent in (50, 95, 99):
        emit(f"cal_residual_p{percent}_mv", 1e3 * np.percentile(residuals, percent))
    emit("dac_step_mv", 1e3 * model.dac_step_v(p))
    errors = np.concatenate([model.dac_bit_errors(p["dac_search_v"]), model.dac_bit_errors(p["dac_done_v"])])
    emit("dac_bit_error_pct", 100 * np.max(np.abs(errors)))
    emit("comparator_offset_mv", 1e3 * abs(p["comparator_offset_v"]))
    emit("comparator_noise_mv", 1e3 * p["comparator_noise_v"])

    sigma = model.whole_band_noise_v(p)
    edge = model.noise_band_edge_hz(p)
    simulated = measure.integrated_noise(raw["noise_frequency_hz"], raw["output_noise_v_rthz"],
                                         model.LOWEST_HZ, min(edge, raw["noise_frequency_hz"][-1]))
    emit("noise_edge_ghz", edge / 1e9)
    emit("wholeband_noise_na", 1e9 * sigma / model.midband_ohm(p))
    emit("wholeband_noise_sim_na", 1e9 * simulated / model.midband_ohm(p))
    emit("sensitivity_uapp", 1e6 * model.sensitivity_a(p, sigma))

    supply = raw["supply_gain"]
    emit("supply_gain_db", model.largest_supply_gain_db(p))
    emit("supply_gain_sim_db", float(20 * np.log10(np.max(np.abs(supply)))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Front-end model from block simulations")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    os.makedirs(args.folder, exist_ok=True)
    try:
        raw = simulate(args.folder, header, netlist)
        p = parameters(raw)
        model.save_parameters(p, os.path.join(args.folder, "model_parameters.json"))
        p = model.load_parameters(os.path.join(args.folder, "model_parameters.json"))
        figures(p, raw, seed)
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
