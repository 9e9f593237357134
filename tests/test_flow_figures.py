import pytest

import flow_figures

DRC_ENTRY = """violation type: Short
\tsrcs: net:_12_ net:_15_
\tbbox = ( 10.5, 20.1 ) - ( 10.64, 20.3 ) on Layer met1
"""

ANTENNA_CLEAN = """Net: _00_
  Pin:   hold11/A (sky130_fd_sc_hd__dlygate4sd3_1)
    Layer: met1
      Partial area ratio:    3.80
      Required ratio:    0.00 (Gate area) 
      Cumulative area ratio:    3.80
      Required ratio:    0.00 (Cumulative area) 

"""

ANTENNA_VIOLATED = """Net: _07_
  Pin:   _31_/A (sky130_fd_sc_hd__nor2_1)
    Layer: met3
      Partial area ratio:  512.00
      Required ratio:  400.00 (Gate area) (VIOLATED)
      Cumulative area ratio:  530.10
      Required ratio:  400.00 (Cumulative area) (VIOLATED)

"""


def route_log(drc, antenna):
    return (f"[INFO DRT-0199]   Number of violations = 4.\n"
            f"[INFO DRT-0199]   Number of violations = {drc}.\n"
            f"[INFO GRT-0012] Found 0 antenna violations.\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n"
            f"[INFO ANT-0001] Found {antenna} pin violations.\n")


def timing_log(setup, hold):
    return (f"Startpoint: count[2]\n   0.0000    0.0000   clock clk (rise edge)\n"
            f"worst setup slack {setup} ns\nworst hold slack {hold} ns\n")


@pytest.fixture
def flow(tmp_path):
    files = {
        "drc": tmp_path / "5_route_drc.rpt",
        "antenna": tmp_path / "drt_antennas.log",
        "route_log": tmp_path / "5_2_route.log",
        "slow": tmp_path / "timing_slow.log",
        "fast": tmp_path / "timing_fast.log",
    }
    files["drc"].write_text(DRC_ENTRY * 2)
    files["antenna"].write_text(ANTENNA_CLEAN + ANTENNA_VIOLATED)
    files["route_log"].write_text(route_log(2, 1))
    files["slow"].write_text(timing_log("10.0259", "0.7854"))
    files["fast"].write_text(timing_log("9.9824", "-0.0123"))
    return files


def run(files):
    return flow_figures.figures(files["drc"], files["antenna"], files["route_log"], [files["slow"], files["fast"]])


def test_known_answer(flow):
    assert run(flow) == {"setup_slack_ns": 9.9824, "hold_slack_ns": -0.0123, "violations": 3}


def test_clean_reports_are_empty(flow):
    flow["drc"].write_text("")
    flow["antenna"].write_text("")
    flow["route_log"].write_text(route_log(0, 0))
    assert run(flow)["violations"] == 0


def test_printed_figures(flow, capsys):
    arguments = ["--drc", str(flow["drc"]), "--antenna", str(flow["antenna"]),
                 "--route-log", str(flow["route_log"]), str(flow["slow"]), str(flow["fast"])]
    assert flow_figures.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 9.9824", "hold_slack_ns = -0.0123", "violations = 3"]


@pytest.mark.parametrize("name", ["drc", "antenna", "route_log", "slow", "fast"])
def test_missing_report_fails(flow, name, capsys):
    flow[name].unlink()
    with pytest.raises(flow_figures.ReportError, match="cannot read"):
        run(flow)
    arguments = ["--drc", str(flow["drc"]), "--antenna", str(flow["antenna"]),
                 "--route-log", str(flow["route_log"]), str(flow["slow"]), str(flow["fast"])]
    assert flow_figures.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("name, text", [
    ("drc", DRC_ENTRY + "\tbbox = ( 10.5, 20.1 ) - ( 10.64 ) on Layer met1\n"),
    ("drc", "Number of violations: 2\n"),
    ("antenna", ANTENNA_CLEAN.replace("3.80", "3.8O")),
    ("antenna", ANTENNA_VIOLATED + "Antenna violations: 1\n"),
    ("slow", timing_log("10.0259", "0.78.54")),
    ("fast", "worst setup slack 9.98 ps\nworst hold slack 0.1 ns\n"),
])
def test_garbled_line_fails(flow, name, text):
    flow[name].write_text(text)
    with pytest.raises(flow_figures.ReportError, match="unparsed line"):
        run(flow)


def test_missing_slack_fails(flow):
    flow["fast"].write_text("worst setup slack 9.9824 ns\n")
    with pytest.raises(flow_figures.ReportError, match="no worst hold slack"):
        run(flow)


def test_repeated_slack_fails(flow):
    flow["slow"].write_text(timing_log("10.0", "0.7") + "worst hold slack 0.5 ns\n")
    with pytest.raises(flow_figures.ReportError, match="given twice"):
        run(flow)


def test_untimed_corner_fails(flow):
    flow["fast"].write_text(timing_log("1e+30", "1e+30"))
    with pytest.raises(flow_figures.ReportError, match="no path was timed"):
        run(flow)


def test_route_log_disagreeing_with_reports_fails(flow):
    flow["route_log"].write_text(route_log(0, 1))
    with pytest.raises(flow_figures.ReportError, match="gives 0 DRC"):
        run(flow)


def test_route_log_without_counts_fails(flow):
    flow["route_log"].write_text("[INFO DRT-0199]   Number of violations = 2.\n")
    with pytest.raises(flow_figures.ReportError, match="antenna violations"):
        run(flow)
