import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ganmatch import logic, testbench

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "dead_time.patch"
needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="Icarus is not installed")

GOOD = {
    "ctrl_tb": "mode loads 00 100\nchecks = 35000\nfailures = 0\nbench.sv:400: $finish called at 1 (1ps)\n",
    "ctrl_reset_tb": "power-on: 8 of 8 output bits unknown (not counted)\nreset_checks = 1984\nunknown_outputs = 0\n",
}


def test_counts_are_read_from_the_outputs():
    assert logic.figures(GOOD) == {"checks": 35000, "failures": 0, "reset_checks": 1984, "unknown_outputs": 0}


@pytest.mark.parametrize("text, value", [
    ("failures = 0", 0),
    ("FAIL at 5 ns: sdo 1\nfailures = 7\n", 7),
    ("  failures = 268  \n", 268),
])
def test_known_answers(text, value):
    assert logic.count(text, "failures") == value


def test_a_non_zero_count_is_read_as_such():
    found = logic.figures({**GOOD, "ctrl_tb": "checks = 10\nfailures = 3\n",
                           "ctrl_reset_tb": "reset_checks = 8\nunknown_outputs = 5\n"})
    assert found["failures"] == 3 and found["unknown_outputs"] == 5


@pytest.mark.parametrize("text", ["", "checks = 10\n", "failure = 0\n", "failures: 0\n"])
def test_a_missing_line_fails(text):
    with pytest.raises(testbench.BenchError, match="no line 'failures = N'"):
        logic.count(text, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures =", "failures = 3 of 9",
                                  "failures=0", "failures = 0x10"])
def test_a_garbled_line_fails(line):
    with pytest.raises(testbench.BenchError, match="garbled"):
        logic.count(line + "\n", "failures")


def test_a_count_printed_twice_fails():
    with pytest.raises(testbench.BenchError, match="not one"):
        logic.count("failures = 0\nfailures = 2\n", "failures")


def test_a_bench_that_judged_nothing_fails():
    with pytest.raises(testbench.BenchError, match="judged nothing"):
        logic.figures({**GOOD, "ctrl_tb": "checks = 0\nfailures = 0\n"})


def test_missing_reset_line_fails():
    with pytest.raises(testbench.BenchError, match="unknown_outputs"):
        logic.figures({**GOOD, "ctrl_reset_tb": "reset_checks = 12\n"})


def test_without_signoff_dir_the_command_exits_1(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        testbench.run(logic.main, "logic")
    assert stop.value.code == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(testbench.BenchError, match="vvp not found"):
        logic.bench(ROOT, tmp_path)


def fake_root(tmp_path, bench_text, register=None):
    """A project root with the register (or the given text) and a stand-in main testbench."""
    root = tmp_path / "root"
    (root / "rtl" / "tb").mkdir(parents=True)
    (root / "rtl" / "ganmatch_ctrl.sv").write_text(register or (ROOT / "rtl" / "ganmatch_ctrl.sv").read_text())
    (root / "rtl" / "tb" / "ganmatch_ctrl_tb.sv").write_text(bench_text)
    return root


@needs_icarus
@pytest.mark.parametrize("body, error", [
    ('$display("failures = none"); $finish;', "garbled"),
    ('$display("checks = 4"); $finish;', "no line 'failures = N'"),
    ('$display("checks = 4"); $display("failures = 0"); $fatal(1, "broken");', "vvp crashed"),
    ('$display("checks = 4"); $display("failures = 0");', "without \\$finish"),
])
def test_a_testbench_gone_wrong_fails(tmp_path, body, error):
    root = fake_root(tmp_path, f"module ganmatch_ctrl_tb; initial begin {body} end endmodule\n")
    with pytest.raises(testbench.BenchError, match=error):
        logic.count(logic.simulate(root, tmp_path / "run", "ctrl_tb"), "failures")


@needs_icarus
def test_a_register_that_does_not_compile_fails(tmp_path):
    root = fake_root(tmp_path, (ROOT / "rtl" / "tb" / "ganmatch_ctrl_tb.sv").read_text(), register="module ganmatch_ctrl(;\n")
    with pytest.raises(testbench.BenchError, match="iverilog failed"):
        logic.simulate(root, tmp_path / "run", "ctrl_tb")


def command(root, folder):
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "ganmatch.logic"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)


def printed(stdout):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


@needs_icarus
def test_the_register_passes(tmp_path):
    done = command(ROOT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, done.stdout
    assert figures["checks"] > 10000 and figures["reset_checks"] > 500


@needs_icarus
def test_the_dead_time_fault_fails_the_bench(tmp_path):
    copy = tmp_path / "copy"
    for part in ("ganmatch", "rtl"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = command(copy, tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)
    assert figures["failures"] > 0, done.stdout
    assert figures["unknown_outputs"] == 0
