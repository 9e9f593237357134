import csv
import math
import sys
from pathlib import Path

import numpy as np

import meiro_chop_model as model
import netlist
from simulation import ROOT, SimulationError, compose, noise_groups, read_raw, run, signoff_environment, values

CHOP_FREQUENCY = 1 / model.CHOP_PERIOD
INPUT_STEP = 0.02
OUTPUT_STEP = 0.02

STAGE_GROUPS = [("pair", r"xpair\."), ("loads", r"xota\.xload"), ("tail", r"xota\.x(tail|cas)\d")]
INPUT_GROUPS = [("lines", r"rline_"), ("chopper_in", r"xchop_in\."), ("chopper_fb", r"xchop_fb\.")]


def at_chop(spectrum):
    """The middle point of a three-point spot noise at 249, 250 and 251 kHz."""
    return float(np.sqrt(spectrum[1]))


def amplifier_noise(environment, folder):
    text = compose(ROOT / "benches/noise.spice", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    return values(run("amplifier", text, folder), ["vn_nv"])["vn_nv"] * 1e-9


def first_stage(environment, folder, cells):
    pair = netlist.gate_devices(netlist.subcircuit(cells, "input_pair"), "g_p")
    width, length = netlist.miller_capacitor(netlist.subcircuit(cells, "ota"), "s_p")
    probes = " + ".join(f"@m.xpair.{name}.msky130_fd_pr__pfet_01v8[{{0}}]" for name in pair)
    lines = [f"let gm1 = {probes.format('gm')}", f"let cgg = {probes.format('cgg')}",
             'echo "stage_gm1_s = $&gm1"', 'echo "stage_cgg_f = $&cgg"']
    text = compose(ROOT / "benches/model_stage.spice", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   {"miller_w": width, "miller_l": length}, {"*@pair_probes": "\n".join(lines)})
    printed = values(run("stage", text, folder), ["stage_vos_raw_v", "stage_out_v", "stage_d_v", "stage_vcmi_v", "stage_gm1_s",
                                                  "stage_cgg_f", "stage_ota_gain", "stage_ugf_hz", "stage_miller_f"])
    spot = noise_groups(read_raw(Path(folder) / "stage_spot.raw"), STAGE_GROUPS)
    sweep = read_raw(Path(folder) / "stage_sweep.raw")
    return printed, spot, sweep


def input_network(environment, folder):
    text = compose(ROOT / "benches/model_input.spice", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    printed = values(run("input", text, folder), ["input_cin_f", "input_cfb_f", "input_rline_ohm"])
    path = noise_groups(read_raw(Path(folder) / "input_spot.raw"), INPUT_GROUPS)
    feedback = noise_groups(read_raw(Path(folder) / "feedback_spot.raw"), INPUT_GROUPS)
    return printed, path, feedback


def ripple_loop(environment, folder, cells):
    sense = netlist.element(netlist.subcircuit(cells, "rrl_sense"), "xcs_p")
    fast = netlist.element(netlist.subcircuit(cells, "rrl_integrator"), "xcfast_p")
    slow = netlist.element(netlist.subcircuit(cells, "rrl_integrator"), "xcslow_p")
    sizes = {}
    for name, words in (("sense", sense), ("fast", fast), ("slow", slow)):
        found = netlist.parameters(words)
        sizes |= {f"{name}_w": netlist.number(found["w"]), f"{name}_l": netlist.number(found["l"])}
    text = compose(ROOT / "benches/model_rrl.spice", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], sizes)
    return values(run("rrl", text, folder), ["rrl_gm4_s", "rrl_a3", "rrl_vos3_v", "rrl_sense_f", "rrl_fast_f", "rrl_slow_f"])


def chopper_edges(environment, folder, cells, vcmi, first_level, ratio):
    (Path(folder) / "output_chopper.spice").write_text(netlist.output_chopper(netlist.subcircuit(cells, "ota")))
    text = compose(ROOT / "benches/model_edges.spice", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   {"vcmi": vcmi, "first_stage": first_level, "ratio": ratio})
    run("edges", text, folder)
    raw = read_raw(Path(folder) / "edges.raw")
    time = raw["time"]
    if time[-1] < 5e-6 - 1e-9:
        raise SimulationError("the edge transient ended early")
    window = (time >= 1e-6) & (time <= 5e-6)
    demodulation = np.where(time % model.CHOP_PERIOD < model.CHOP_PERIOD / 2, 1.0, -1.0)

    def average(vector, sign=1.0):
        return float(np.trapezoid((sign * vector)[window], time[window]) / model.CHOP_PERIOD)

    current = {copy: average(raw[f"i(vd_{copy}_p)"] - raw[f"i(vd_{copy}_n)"], demodulation) for copy in ("quiet", "balanced", "apart")}
    current["output_chopper"] = average(raw["i(vos_p)"] - raw["i(vos_n)"])
    current["line"] = average(raw["i(vline_balanced)"])
    return current


def main():
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    cells = Path(environment["SIGNOFF_NETLIST"]).read_text()
    figures = {}

    # capacitances
    stage, stage_noise, stage_sweep = first_stage(environment, folder, cells)
    inputs, path_noise, feedback_noise = input_network(environment, folder)
    wiring = (netlist.wiring_capacitance(netlist.subcircuit(cells, "cap_array"), "vg_p", {"cin_p", "cin_n", "fb_p", "fb_n"})
              + netlist.wiring_capacitance(netlist.subcircuit(cells, "input_pair"), "g_p", set()))
    cin, cfb = inputs["input_cin_f"], inputs["input_cfb_f"]
    cp = model.parasitic_capacitance(wiring, stage["stage_cgg_f"])
    attenuation = model.attenuation(cin, cfb, cp)
    beta = model.feedback_factor(cin, cfb, cp)
    ratio = model.capacitor_ratio(cin, cfb)
    figures |= {"cin_pf": cin * 1e12, "cfb_pf": cfb * 1e12, "ratio": ratio, "cp_wiring_ff": wiring * 1e15,
                "cp_gate_ff": stage["stage_cgg_f"] * 1e15, "cp_ff": cp * 1e15, "attenuation": attenuation, "beta": beta}

    # noise at 250 khz
    def density(groups, group, kind="total"):
        return at_chop(groups[group][kind])

    stage_white = math.sqrt(sum(density(stage_noise, group)**2 - density(stage_noise, group, "flicker")**2 for group in stage_noise))
    stage_flicker = math.sqrt(sum(density(stage_noise, group, "flicker")**2 for group in stage_noise))
    terms = {
        "pair": model.first_stage_referred(density(stage_noise, "pair"), attenuation),
        "loads": model.first_stage_referred(density(stage_noise, "loads"), attenuation),
        "tail": model.first_stage_referred(density(stage_noise, "tail"), attenuation),
        "ota_rest": model.first_stage_referred(density(stage_noise, "rest"), attenuation),
        "chopper": math.hypot(density(path_noise, "chopper_in"),
                              model.feedback_chopper_referred(density(feedback_noise, "chopper_fb"), cin, cfb)),
        "lines": density(path_noise, "lines"),
    }
    floor = model.root_sum_square(*terms.values())
    white = model.root_sum_square(model.first_stage_referred(stage_white, attenuation), terms["chopper"], terms["lines"])
    flicker = model.first_stage_referred(stage_flicker, attenuation)
    baseband = model.chopped_floor(white, flicker)
    estimate = amplifier_noise(environment, folder)
    for name, value in terms.items():
        figures[f"vn_{name}_nv"] = value * 1e9
    figures |= {"vn_stage_gate_nv": at_chop(stage_noise["pair"]["total"] + stage_noise["loads"]["total"] + stage_noise["tail"]["total"]
                                            + stage_noise["rest"]["total"]) * 1e9,
                "vn_white_nv": white * 1e9, "vn_flicker_nv": flicker * 1e9,
                "flicker_corner_khz": model.flicker_corner(white, flicker, CHOP_FREQUENCY) / 1e3,
                "vn_nv": floor * 1e9, "vn_baseband_nv": baseband * 1e9, "vn_estimate_nv": estimate * 1e9,
                "noise_err_pct": model.agreement_pct(floor, estimate)}

    # dynamic range in 40 khz
    noise_rms = model.integrated_noise(baseband)
    figures |= {"noise_rms_uv": noise_rms * 1e6, "dr_db": model.dynamic_range_db(noise_rms)}

    # gain
    edges = chopper_edges(environment, folder, cells, stage["stage_vcmi_v"], stage["stage_d_v"], ratio)
    output = INPUT_STEP * ratio
    slope_output = model.edge_slope_output(edges["apart"], edges["balanced"], OUTPUT_STEP)
    slope_input = model.edge_slope_input(edges["balanced"], edges["quiet"], slope_output, output, INPUT_STEP)
    edge_gain = model.edge_gain(slope_input, slope_output)
    loop_factor = model.loop_gain_factor(stage["stage_ota_gain"], beta)
    gain = model.closed_loop_gain(edge_gain, loop_factor)
    bandwidth = model.closed_loop_bandwidth(stage["stage_ugf_hz"], beta)
    tau = model.loop_time_constant(bandwidth)
    figures |= {"ota_gain_db": 20 * math.log10(stage["stage_ota_gain"]), "ota_ugf_mhz": stage["stage_ugf_hz"] / 1e6,
                "edge_gain": edge_gain, "edge_term_pct": (edge_gain / ratio - 1) * 100, "loop_term_pct": (loop_factor - 1) * 100,
                "iin_na": edges["line"] * 1e9, "rline_ohm": inputs["input_rline_ohm"],
                "line_drop_pct": model.line_drop_pct(inputs["input_rline_ohm"], edges["line"], INPUT_STEP),
                "bandwidth_khz": bandwidth / 1e3, "tau_us": tau * 1e6, "settling_k": model.settling_factor(tau),
                "gain": gain, "gain_err_pct": model.gain_error_pct(gain)}
    figures["chopper_term_pct"] = figures["edge_term_pct"] - figures["line_drop_pct"]

    # offset and ripple
    edge_offset = model.edge_offset(edges["quiet"], slope_input)
    chopper_offset = model.output_chopper_offset(edges["output_chopper"], slope_input)
    ripple = model.triangular_ripple(stage["stage_gm1_s"], stage["stage_vos_raw_v"], stage["stage_miller_f"])
    loop = ripple_loop(environment, folder, cells)
    fast_rate = model.loop_rate(stage["stage_miller_f"], loop["rrl_gm4_s"], loop["rrl_sense_f"], loop["rrl_fast_f"])
    slow_rate = model.loop_rate(stage["stage_miller_f"], loop["rrl_gm4_s"], loop["rrl_sense_f"],
                                loop["rrl_fast_f"] + loop["rrl_slow_f"])
    floor = model.integrator_floor(stage["stage_gm1_s"], stage["stage_vos_raw_v"], loop["rrl_gm4_s"], loop["rrl_vos3_v"],
                                   loop["rrl_a3"])
    figures |= {"vos_choppers_uv": edge_offset * 1e6, "vos_output_chopper_uv": chopper_offset * 1e6,
                "vos_uv": model.total_offset(edge_offset, chopper_offset) * 1e6,
                "gm1_us": stage["stage_gm1_s"] * 1e6, "miller_pf": stage["stage_miller_f"] * 1e12,
                "vos_ota_raw_mv": stage["stage_vos_raw_v"] * 1e3, "ripple_open_mv": ripple * 1e3,
                "rrl_fast_rate": fast_rate, "rrl_slow_rate": slow_rate, "rrl_gm4_us": loop["rrl_gm4_s"] * 1e6,
                "rrl_vos3_mv": loop["rrl_vos3_v"] * 1e3, "rrl_a3": loop["rrl_a3"],
                "ripple_mv": model.loop_ripple(ripple, fast_rate, floor) * 1e3}

    write_records(folder, stage_sweep, attenuation, math.hypot(terms["chopper"], terms["lines"]), gain, bandwidth)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value + 0.0:.6g}")


def write_records(folder, sweep, attenuation, white_input, gain, bandwidth):
    """Spectrum and transfer function of the chopped amplifier. The first stage's noise is chopped, while the
    second stage, cmfb and bias follow the output chopper and are taken as they are."""
    groups = noise_groups(sweep, STAGE_GROUPS)
    first = np.sqrt(sum(groups[group]["total"] for group, _ in STAGE_GROUPS))
    rest = np.sqrt(groups["rest"]["total"])
    points = sweep["frequency"]

    def interpolate(density):
        return lambda frequency: np.interp(np.log10(np.maximum(frequency, points[0])), np.log10(points), density)

    frequency = np.logspace(0, 6, 121)
    chopped_first = model.chopped_spectrum(frequency, interpolate(first), CHOP_FREQUENCY)
    chopped = attenuation * np.sqrt(chopped_first**2 + interpolate(rest)(frequency)**2)
    chopped = np.sqrt(chopped**2 + white_input**2)
    unchopped = np.sqrt((attenuation * interpolate(np.sqrt(first**2 + rest**2))(frequency))**2 + white_input**2)
    averaged = chopped * model.period_average_response(frequency)
    with open(folder / "noise_spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "chopped_nv", "period_averaged_nv", "held_phases_nv"])
        for row in zip(frequency, chopped * 1e9, averaged * 1e9, unchopped * 1e9):
            writer.writerow([f"{value:.6g}" for value in row])

    frequency = np.linspace(0, 250e3, 251)
    response = model.transfer(frequency, gain, bandwidth)
    with open(folder / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "gain", "phase_deg"])
        for point, value in zip(frequency, response):
            writer.writerow([f"{point:.6g}", f"{abs(value):.6g}", f"{np.degrees(np.angle(value)):.6g}"])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
