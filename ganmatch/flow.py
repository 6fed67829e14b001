"""flow bench: the control register through the kit's OpenROAD flow, judged by its routed DRC and by OpenSTA."""

import math
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from ganmatch.testbench import BenchError, run

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "ganmatch_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORES = 2
TIMEOUT_MINUTES = 40
STA_MINUTES = 5
DERATE = 0.05
KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {  # the same files as SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


# ROUTED DRC

def drc_count(text):
    """Violations in a detailed router's DRC report: each starts with a
    'violation type:' line, followed by its srcs, an optional comment and its bbox."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count and re.match(r"(srcs:|comment:|bbox = \(.*\) - \(.*\) on Layer \S+$)", stripped):
            continue
        else:
            raise BenchError(f"DRC report line {number} unparsed: {stripped!r}")
    return count


def router_count(text):
    """The router's own count after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise BenchError("the detailed route log has no count of violations")
    return int(counts[-1])


def drc_violations(report, log):
    """The routed count, from the report and checked against the router's log.
    An empty report means no violations only where the router says so too."""
    for path in (report, log):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    count = drc_count(Path(report).read_text())
    logged = router_count(Path(log).read_text())
    if count != logged:
        raise BenchError(f"{report} lists {count} violations, the router's log {logged}")
    return count


# STATIC TIMING

def sta_script(liberty, netlist, spef, sdc):
    """One corner alone, with parasitics and a 5% derate on cells and nets."""
    early, late = 1 - DERATE, 1 + DERATE
    return f"""read_liberty {liberty}
read_verilog {netlist}
link_design {DESIGN}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay {early:g}
set_timing_derate -early -net_delay {early:g}
set_timing_derate -late -cell_delay {late:g}
set_timing_derate -late -net_delay {late:g}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 5 -fields {{slew cap}}
report_checks -path_delay min -group_path_count 5 -fields {{slew cap}}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "cells [llength [get_cells *]]"
report_parasitic_annotation -report_unannotated
puts "sta done"
"""


def single(text, pattern, what):
    """The one match of a pattern's group in a log; none, several or a garbled value fails."""
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} lines of {what} in the timing log, not 1")
    return matches[0]


def sta_figures(text):
    """Worst setup and hold slack in ns (recovery and removal among them), and the
    cell count, from a log of sta_script."""
    if not re.search(r"^sta done$", text, re.MULTILINE):
        raise BenchError("the timing run stopped before its end")
    errors = re.findall(r"^Error.*$", text, re.MULTILINE)
    if errors:
        raise BenchError(f"the timing run failed: {errors[0]}")
    figures = {}
    for name, side in (("setup", "max"), ("hold", "min")):
        value = single(text, rf"^worst slack {side} (\S+)\s*$", f"worst {side} slack")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"worst {side} slack unparsed: {value!r}")
        figures[name] = float(value)
    figures["cells"] = int(single(text, r"^cells (\d+)\s*$", "cell count"))
    return figures


def constraint_problems(text):
    """What check_setup printed: unclocked registers, unconstrained endpoints, loops."""
    match = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("the timing log has no check_setup section")
    return [line.strip() for line in match.group(1).splitlines() if line.strip()]


def unannotated(text):
    """Drivers that the SPEF leaves without parasitics, wholly or in part."""
    match = re.search(r"^Found (\d+) unannotated drivers\.$(.*?)^Found (\d+) partially unannotated drivers\.$(.*?)^sta done$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("the timing log has no parasitic annotation report")
    drivers = match.group(2).split() + match.group(4).split()
    if len(drivers) != int(match.group(1)) + int(match.group(3)):
        raise BenchError("the parasitic annotation report lists fewer drivers than it counts")
    return drivers


def worst(corners):
    """The least setup and hold slack over the corners, {corner: {setup, hold}}."""
    if not corners:
        raise BenchError("no corner was timed")
    return {side: min(figures[side] for figures in corners.values()) for side in ("setup", "hold")}


# RUNS

def clean_environment():
    """The caller's environment without a parent make's flags, which would reach the flow's own make."""
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def command(arguments, log, minutes, cwd=None):
    """Run a tool into a log, in its own process group so that a time-out stops all of it."""
    with open(log, "w") as stream:
        process = subprocess.Popen(arguments, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd,
                                   env=clean_environment(), start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise BenchError(f"{arguments[0]} exceeded {minutes} minutes (see {log})") from None
    if code != 0:
        raise BenchError(f"{arguments[0]} exited with {code} (see {log})")


def folders(work):
    return {name: work / name / PLATFORM / DESIGN / VARIANT for name in ("results", "logs", "reports", "objects")}


def run_flow(flow_home, work, log):
    """The stock flow from RTL to the final routed design, all of its output under work."""
    paths = folders(work)
    arguments = [
        "make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}",
        f"RESULTS_DIR={paths['results']}", f"LOG_DIR={paths['logs']}",
        f"REPORTS_DIR={paths['reports']}", f"OBJECTS_DIR={paths['objects']}",
        "finish",
    ]
    command(arguments, log, TIMEOUT_MINUTES)
    return paths


def time_corner(corner, liberty, results, folder):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    inputs = [liberty, results / "6_final.v", results / "6_final.spef", SDC]
    for path in inputs:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    script.write_text(sta_script(*inputs))
    command(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, STA_MINUTES, cwd=folder)
    text = log.read_text()
    problems = constraint_problems(text)
    if problems:
        raise BenchError(f"check_setup at {corner}: {problems[0]} (see {log})")

    # The tree builder's dummy loads drive nothing, so they have no parasitics.
    missing = [driver for driver in unannotated(text) if not driver.startswith("clkload")]
    if missing:
        raise BenchError(f"{len(missing)} drivers at {corner} have no parasitics, {missing[0]} first (see {log})")
    return sta_figures(text)


def required_folder(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is unset")
    path = Path(value).resolve()
    if not path.is_dir():
        raise BenchError(f"{name} {path} is no folder")
    return path


def main():
    folder = required_folder("SIGNOFF_DIR")
    flow_home = required_folder("FLOW_HOME")
    kit = required_folder("PDK_ROOT")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the path")

    # FLOW
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    start = time.monotonic()
    paths = run_flow(flow_home, work, folder / "flow.log")
    minutes = (time.monotonic() - start) / 60

    # ROUTED DRC
    violations = drc_violations(paths["reports"] / "5_route_drc.rpt", paths["logs"] / "5_2_route.log")

    # TIMING, ONE CORNER AT A TIME
    corners = {corner: time_corner(corner, kit / KIT_LIB_DIR / name, paths["results"], folder)
               for corner, name in LIBERTY.items()}
    cells = {figures["cells"] for figures in corners.values()}
    if len(cells) != 1:
        raise BenchError(f"the corners read different netlists: {sorted(cells)} cells")
    slack = worst(corners)

    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    print(f"cells = {cells.pop()}")
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    run(main, "flow")
