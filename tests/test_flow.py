import re

import pytest

from ganmatch import flow
from ganmatch.testbench import BenchError

TWO_VIOLATIONS = """violation type: Metal Spacing
\tsrcs: net:sclk net:VDD
\tbbox = ( 107.1200, 37.9000 ) - ( 107.4200, 38.1200 ) on Layer Metal3
violation type: Short
\tsrcs: net:_12_ inst:_40_
\tcomment: pin access
\tbbox = ( 20.1600, 11.3400 ) - ( 20.4000, 11.5800 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 17th optimization iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 18th optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
"""


def sta_log(setup="23.8630", hold="0.3914", cells="73", problems="",
            annotation="Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\nFound 0 partially unannotated drivers.\n"):
    return f"""OpenSTA 3.1.0
check_setup begin
{problems}check_setup end
Startpoint: rstn (input port clocked by sclk)
          23.88   slack (MET)
worst slack max {setup}
worst slack min {hold}
cells {cells}
{annotation}sta done
"""


# ROUTED DRC

def test_drc_report_counts_each_violation():
    assert flow.drc_count(TWO_VIOLATIONS) == 2


def test_empty_drc_report_is_zero():
    assert flow.drc_count("") == 0


@pytest.mark.parametrize("text", [
    TWO_VIOLATIONS.replace("violation type: Short", "violation tpye: Short"),
    "\tsrcs: net:sclk net:VDD\n",
    TWO_VIOLATIONS + "DRC report truncated\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(BenchError):
        flow.drc_count(text)


def test_router_count_is_the_last_iteration():
    assert flow.router_count(ROUTE_LOG.format(final=0)) == 0
    assert flow.router_count(ROUTE_LOG.format(final=7)) == 7


def test_router_log_without_count_fails():
    with pytest.raises(BenchError):
        flow.router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_violations_agree(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text(TWO_VIOLATIONS)
    log.write_text(ROUTE_LOG.format(final=2))
    assert flow.drc_violations(report, log) == 2


def test_empty_report_against_a_router_that_saw_violations_fails(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text("")
    log.write_text(ROUTE_LOG.format(final=3))
    with pytest.raises(BenchError):
        flow.drc_violations(report, log)


def test_missing_drc_report_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG.format(final=0))
    with pytest.raises(BenchError, match="missing"):
        flow.drc_violations(tmp_path / "5_route_drc.rpt", log)


# TIMING LOG

def test_sta_figures_known_answer():
    assert flow.sta_figures(sta_log()) == {"setup": 23.863, "hold": 0.3914, "cells": 73}


def test_negative_slack_keeps_its_sign():
    figures = flow.sta_figures(sta_log(setup="-1.2500", hold="-0.0420"))
    assert figures["setup"] == -1.25
    assert figures["hold"] == -0.042


@pytest.mark.parametrize("text", [
    sta_log(hold="INF"),
    sta_log(setup="nan"),
    sta_log(setup="1.2.3"),
    sta_log().replace("worst slack min 0.3914\n", ""),
    sta_log().replace("cells 73\n", ""),
    sta_log().replace("sta done\n", ""),
    sta_log() + "worst slack max 1.0000\n",
    sta_log() + "Error: read_spef failed\n",
])
def test_garbled_timing_log_fails(text):
    with pytest.raises(BenchError):
        flow.sta_figures(text)


def test_constraint_problems():
    assert flow.constraint_problems(sta_log()) == []
    problems = flow.constraint_problems(sta_log(problems="Warning: There is 1 unconstrained endpoint.\n  sdo\n"))
    assert problems == ["Warning: There is 1 unconstrained endpoint.", "sdo"]


def test_timing_log_without_check_setup_fails():
    with pytest.raises(BenchError):
        flow.constraint_problems(sta_log().replace("check_setup end\n", ""))


def test_unannotated_drivers_are_listed():
    assert flow.unannotated(sta_log()) == ["clkload0/Y", "clkload1/Y"]
    partial = "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n _40_/X\n"
    assert flow.unannotated(sta_log(annotation=partial)) == ["_40_/X"]


@pytest.mark.parametrize("annotation", [
    "",
    "Found 3 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n",
])
def test_garbled_annotation_report_fails(annotation):
    with pytest.raises(BenchError):
        flow.unannotated(sta_log(annotation=annotation))


def test_script_derates_cells_and_nets_by_5_percent():
    script = flow.sta_script("slow.lib", "6_final.v", "6_final.spef", "constraint.sdc")
    derates = re.findall(r"^set_timing_derate -(early|late) -(cell|net)_delay (\S+)$", script, re.MULTILINE)
    assert sorted(derates) == [("early", "cell", "0.95"), ("early", "net", "0.95"),
                               ("late", "cell", "1.05"), ("late", "net", "1.05")]
    assert "read_spef 6_final.spef" in script
    assert script.count("read_liberty") == 1


# WORST OF THE CORNERS

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_each_side_in_either_order(order):
    figures = {"slow": {"setup": 23.86, "hold": 0.39}, "fast": {"setup": 24.41, "hold": 0.13}}
    corners = {corner: figures[corner] for corner in order}
    assert flow.worst(corners) == {"setup": 23.86, "hold": 0.13}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_keeps_a_negative_slack(order):
    figures = {"slow": {"setup": -0.5, "hold": 0.2}, "fast": {"setup": 3.0, "hold": -0.01}}
    corners = {corner: figures[corner] for corner in order}
    assert flow.worst(corners) == {"setup": -0.5, "hold": -0.01}


def test_no_corner_fails():
    with pytest.raises(BenchError):
        flow.worst({})


# CONFIGURATION

def test_bench_times_the_libraries_that_the_flow_repairs():
    config = flow.CONFIG.read_text()
    for corner, name in flow.LIBERTY.items():
        line = re.search(rf"^export {corner.upper()}_LIB_FILES = (.*)$", config, re.MULTILINE)
        assert line and line.group(1).endswith(name)
    assert re.search(rf"^export KIT_LIB_DIR = \$\(PDK_ROOT\)/{flow.KIT_LIB_DIR}$", config, re.MULTILINE)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        flow.required_folder("SIGNOFF_DIR")


# RUNS

def test_tool_past_its_time_fails(tmp_path):
    with pytest.raises(BenchError, match="exceeded"):
        flow.command(["sleep", "30"], tmp_path / "sleep.log", minutes=0.01)


def test_failing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        flow.command(["false"], tmp_path / "false.log", minutes=1)


def test_missing_routed_netlist_fails(tmp_path):
    liberty = tmp_path / "slow.lib"
    liberty.write_text("library (slow) {}\n")
    with pytest.raises(BenchError, match="6_final.v is missing"):
        flow.time_corner("slow", liberty, tmp_path, tmp_path)
