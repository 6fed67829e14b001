"""logic bench: the control register's self-checking testbench and reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ganmatch import testbench

# compiled afresh from the tree, never build/ctrl.vvp, so that a fault patched into a copy is judged
RTL = "rtl/ganmatch_ctrl.sv"
TIMEOUT = 120
# bench name, its testbench and the counts it prints: (name, required to be above 0)
BENCHES = {
    "ctrl_tb": ("rtl/tb/ganmatch_ctrl_tb.sv", [("checks", True), ("failures", False)]),
    "ctrl_reset_tb": ("rtl/tb/ganmatch_ctrl_reset_tb.sv", [("reset_checks", True), ("unknown_outputs", False)]),
}


def count(text, name, positive=False):
    """The count of the one line 'name = N' in a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise testbench.BenchError(f"no line '{name} = N' in the testbench's output")
    if len(lines) > 1:
        raise testbench.BenchError(f"{len(lines)} lines '{name} = ...' in the testbench's output, not one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise testbench.BenchError(f"garbled line {lines[0]!r}: not '{name} = N' with N a count")
    value = int(match[1])
    if positive and value == 0:
        raise testbench.BenchError(f"{name} = 0: the testbench judged nothing")
    return value


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise testbench.BenchError(f"{' and '.join(missing)} not found")


def simulate(root, folder, name):
    """Compile one testbench with the register from root into folder, run it there,
    and return its output."""
    source, _ = BENCHES[name]
    root, folder = Path(root).resolve(), Path(folder).resolve()
    sources = [root / RTL, root / source]
    for path in sources:
        if not path.is_file():
            raise testbench.BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    build = _call(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], folder, f"{name}.build.log")
    if build.returncode != 0 or not image.is_file():
        raise testbench.BenchError(f"iverilog failed on {name} (exit {build.returncode}): {_last(build)}; see {folder / (name + '.build.log')}")
    run = _call(["vvp", "-n", image.name], folder, f"{name}.log")
    if run.returncode != 0:
        raise testbench.BenchError(f"vvp crashed on {name} (exit {run.returncode}): {_last(run)}; see {folder / (name + '.log')}")
    if "$finish called" not in run.stdout + run.stderr:
        raise testbench.BenchError(f"{name} ended without $finish; see {folder / (name + '.log')}")
    return run.stdout


def _call(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise testbench.BenchError(f"{command[0]} timed out after {TIMEOUT} s in {folder}") from None
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    if done.stderr.strip():
        print(done.stderr.rstrip(), file=sys.stderr)
    return done


def _last(done):
    lines = (done.stderr + done.stdout).strip().splitlines()
    return lines[-1] if lines else "no output"


def figures(outputs):
    """The bench's figures from the two testbenches' outputs, by name."""
    found = {}
    for name, (_, counts) in BENCHES.items():
        for figure, positive in counts:
            found[figure] = count(outputs[name], figure, positive)
    return found


def bench(root, folder):
    tools()
    return figures({name: simulate(root, folder, name) for name in BENCHES})


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise testbench.BenchError("not run by signoff: SIGNOFF_DIR unset")
    found = bench(testbench.ROOT, folder)
    for name in ("checks", "reset_checks", "failures", "unknown_outputs"):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "logic")
