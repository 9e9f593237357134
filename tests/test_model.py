import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import meiro_chop_model as model  # noqa: E402
import netlist  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402


def write_raw(path, names, rows, flags="real"):
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise.m.xpair.x0.msky130_fd_pr__pfet_01v8", "onoise.m.xpair.x0.msky130_fd_pr__pfet_01v8.1overf",
               "onoise.m.xpair.x0.msky130_fd_pr__pfet_01v8.id",
               "onoise.m.xota.xload_p1.msky130_fd_pr__nfet_01v8", "onoise.m.xota.xload_p1.msky130_fd_pr__nfet_01v8.1overf",
               "onoise_r.xcmfb.xrsense_p.rbody", "onoise_r.xcmfb.xrsense_p.rbody_thermal", "onoise_rline_p"]


def noise_rows(pair=30e-9, loads=40e-9, gain=10.0):
    """Output densities of a plot whose input-referred total is known: pair 3, loads 4, rest 1 and line 1 nV a unit of gain."""
    rows = []
    for frequency in (249e3, 250e3, 251e3):
        total = math.sqrt(pair**2 + loads**2 + 2 * (10e-9)**2)
        rows.append([frequency, total / gain, total, pair, pair / 2, pair * math.sqrt(3) / 2, loads, loads / 4, 10e-9, 10e-9, 10e-9])
    return rows


# equations with known answers

def test_attenuation_and_feedback_factor():
    assert model.attenuation(10e-12, 0.5e-12, 0.9e-12) == pytest.approx(1.14)
    assert model.feedback_factor(10e-12, 0.5e-12, 0.9e-12) == pytest.approx(0.5 / 11.4)
    assert model.capacitor_ratio(10.02e-12, 0.501e-12) == pytest.approx(20.0)


def test_doubled_contribution_moves_the_floor():
    terms = {"pair": 10e-9, "loads": 11e-9, "chopper": 2.2e-9, "lines": 2.6e-9}
    floor = model.root_sum_square(*terms.values())
    doubled = model.root_sum_square(*(dict(terms, loads=2 * terms["loads"]).values()))
    assert doubled == pytest.approx(math.sqrt(floor**2 + 3 * terms["loads"]**2))
    assert model.root_sum_square(3e-9, 4e-9) == pytest.approx(5e-9)


def test_first_stage_is_scaled_by_the_attenuation_and_the_feedback_chopper_by_the_ratio():
    assert model.first_stage_referred(10e-9, 1.135) == pytest.approx(11.35e-9)
    assert model.feedback_chopper_referred(1e-9, 10e-12, 0.5e-12) == pytest.approx(0.05e-9)


def test_folded_flicker_share_is_the_odd_harmonic_series():
    odd = np.arange(1, 200001, 2)
    assert model.folded_flicker_share() == pytest.approx(np.sum(8 / (np.pi**2 * odd**3)), rel=1e-9)
    assert model.chopped_floor(3e-9, 4e-9) == pytest.approx(math.sqrt(9 + 16 * 0.852557) * 1e-9, rel=1e-5)


def test_chopped_white_noise_stays_white():
    frequency = np.array([1.0, 1e3, 40e3])
    chopped = model.chopped_spectrum(frequency, lambda f: np.full_like(f, 10e-9), 250e3, harmonics=4001)
    assert chopped == pytest.approx(np.full(3, 10e-9), rel=1e-3)


def test_dynamic_range_of_a_white_floor():
    frequency = np.linspace(0, 40e3, 400001)
    power = np.trapezoid((16e-9 * np.sinc(frequency * 4e-6))**2, frequency)
    rms = model.integrated_noise(16e-9)
    assert rms == pytest.approx(math.sqrt(power), rel=1e-6)
    assert model.dynamic_range_db(rms) == pytest.approx(20 * math.log10(0.04 / math.sqrt(2) / math.sqrt(power)), rel=1e-6)
    assert model.dynamic_range_db(2 * rms) == pytest.approx(model.dynamic_range_db(rms) - 20 * math.log10(2))


@pytest.mark.parametrize("model_value, transistors", [(17.25, 15.0), (12.75, 15.0)])
def test_agreement_is_positive_in_both_orders(model_value, transistors):
    assert model.agreement_pct(model_value, transistors) == pytest.approx(15.0)


def test_settling_factor_of_the_plan():
    tau = 1 / (2 * math.pi * 0.045 * 5e6)
    k = model.settling_factor(tau, 2e-6)
    assert 1 / (1 - k) == pytest.approx(1.6, abs=0.02)


def synthetic_edges(slope_input=-2.76e-4, slope_output=1.38e-5, quiet=1e-9, ratio=20.0):
    output = 0.02 * ratio
    balanced = quiet + slope_input * 0.02 + slope_output * output
    apart = balanced + slope_output * 0.02
    return quiet, balanced, apart, output


def test_edge_gain_and_offset_known_answer():
    quiet, balanced, apart, output = synthetic_edges()
    slope_output = model.edge_slope_output(apart, balanced, 0.02)
    slope_input = model.edge_slope_input(balanced, quiet, slope_output, output, 0.02)
    assert slope_output == pytest.approx(1.38e-5)
    assert slope_input == pytest.approx(-2.76e-4)
    assert model.edge_gain(slope_input, slope_output) == pytest.approx(20.0)
    assert model.edge_offset(quiet, slope_input) == pytest.approx(1e-9 / -2.76e-4)


def test_reversed_sign_is_caught():
    quiet, balanced, apart, output = synthetic_edges(slope_output=-1.38e-5)
    slope_output = model.edge_slope_output(apart, balanced, 0.02)
    slope_input = model.edge_slope_input(balanced, quiet, slope_output, output, 0.02)
    assert model.edge_gain(slope_input, slope_output) == pytest.approx(-20.0)
    assert model.edge_offset(-1e-9, -2.76e-4) == pytest.approx(-model.edge_offset(1e-9, -2.76e-4))
    assert model.line_drop_pct(200, 108e-9, 0.02) == pytest.approx(-0.216)
    assert model.gain_error_pct(19.8) == pytest.approx(-1.0)
    assert model.gain_error_pct(20.2) == pytest.approx(1.0)


def test_loop_gain_and_transfer():
    assert model.loop_gain_factor(1000, 0.05) == pytest.approx(50 / 51)
    response = model.transfer(np.array([0.0, 250e3, 125e3]), 20.0, 125e3)
    assert abs(response[0]) == pytest.approx(20.0)
    assert abs(response[1]) == pytest.approx(0.0, abs=1e-12)
    assert abs(response[2]) == pytest.approx(20 / math.sqrt(2) * 2 / math.pi)


def test_ripple_from_raw_offset():
    assert model.triangular_ripple(320e-6, 1e-3, 10e-12, 2e-6) == pytest.approx(0.064)
    assert model.triangular_ripple(320e-6, -1e-3, 10e-12, 2e-6) == pytest.approx(0.064)
    assert model.triangular_ripple(640e-6, 1e-3, 10e-12, 2e-6) == pytest.approx(0.128)


# simulation outputs

def test_values_reads_each_name_once():
    text = "stage_gm1_s = 3.2e-04\nstage_ugf_hz        =  8.28e+06\nother line\n"
    assert simulation.values(text, ["stage_gm1_s", "stage_ugf_hz"]) == {"stage_gm1_s": 3.2e-4, "stage_ugf_hz": 8.28e6}


@pytest.mark.parametrize("text", ["stage_gm1_s = 3.2e-04\n", "stage_gm1_s = 3.2e-04\nstage_ugf_hz = 1\nstage_ugf_hz = 2\n",
                                  "stage_gm1_s = 3.2e-04\nstage_ugf_hz = 8.2e+0x\n", "stage_gm1_s = nan\nstage_ugf_hz = 1\n"])
def test_values_refuses_missing_doubled_or_garbled(text):
    with pytest.raises(SimulationError):
        simulation.values(text, ["stage_gm1_s", "stage_ugf_hz"])


def test_noise_groups_known_answer(tmp_path):
    write_raw(tmp_path / "spot.raw", NOISE_NAMES, noise_rows())
    groups = simulation.noise_groups(simulation.read_raw(tmp_path / "spot.raw"), [("pair", r"xpair\."), ("loads", r"xota\.xload")])
    assert np.sqrt(groups["pair"]["total"]) == pytest.approx(np.full(3, 3e-9))
    assert np.sqrt(groups["pair"]["flicker"]) == pytest.approx(np.full(3, 1.5e-9))
    assert np.sqrt(groups["loads"]["total"]) == pytest.approx(np.full(3, 4e-9))
    assert np.sqrt(groups["rest"]["total"]) == pytest.approx(np.full(3, math.sqrt(2) * 1e-9))


def test_noise_groups_double_one_contribution(tmp_path):
    write_raw(tmp_path / "spot.raw", NOISE_NAMES, noise_rows(pair=60e-9))
    groups = simulation.noise_groups(simulation.read_raw(tmp_path / "spot.raw"), [("pair", r"xpair\.")])
    assert np.sqrt(groups["pair"]["total"]) == pytest.approx(np.full(3, 6e-9))


def test_noise_groups_refuse_an_empty_group(tmp_path):
    write_raw(tmp_path / "spot.raw", NOISE_NAMES, noise_rows())
    with pytest.raises(SimulationError):
        simulation.noise_groups(simulation.read_raw(tmp_path / "spot.raw"), [("tail", r"xota\.xtail")])


def test_raw_missing_truncated_or_complex(tmp_path):
    with pytest.raises(SimulationError):
        simulation.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "spot.raw", NOISE_NAMES, noise_rows())
    text = (tmp_path / "spot.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) * 2 // 3])
    with pytest.raises(SimulationError):
        simulation.read_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_text(text.replace("e-08", "e-0x", 1))
    with pytest.raises(SimulationError):
        simulation.read_raw(tmp_path / "garbled.raw")
    write_raw(tmp_path / "complex.raw", NOISE_NAMES, noise_rows(), flags="complex")
    with pytest.raises(SimulationError):
        simulation.read_raw(tmp_path / "complex.raw")


# netlist reading

CELLS = """* cells
.subckt input_pair g_p g_n d_p d_n cs
X0 d_p g_p cs cs sky130_fd_pr__pfet_01v8 w=50 l=1
X1 d_n g_n cs cs sky130_fd_pr__pfet_01v8 w=50 l=1
X2 cs cs cs cs sky130_fd_pr__pfet_01v8 w=50 l=1
Cw0 cs g_p 10f
Cw1 g_n g_p 2.5e-15
.ends
.subckt cap_array cin_p cin_n fb_p fb_n vg_p vg_n vss
Cw0 cin_p vg_p 470f
Cw1 vg_p vss 12e-15
Cw2 fb_p vg_p 22f
.ends
"""


def test_netlist_reading():
    pair = netlist.subcircuit(CELLS, "input_pair")
    assert netlist.gate_devices(pair, "g_p") == ["x0"]
    assert netlist.wiring_capacitance(pair, "g_p", set()) == pytest.approx(15e-15)
    array = netlist.subcircuit(CELLS, "cap_array")
    assert netlist.wiring_capacitance(array, "vg_p", {"cin_p", "fb_p"}) == pytest.approx(12e-15)
    with pytest.raises(SimulationError):
        netlist.subcircuit(CELLS, "ota")
    with pytest.raises(SimulationError):
        netlist.number("ten")


# the command

def run_command(folder, netlist_text):
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "header.spice").write_text("* no models\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "run_model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run_model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_fails_on_a_garbled_netlist(tmp_path):
    result = run_command(tmp_path, "garbled\n")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        simulation.run("broken", deck, tmp_path)
