"""Deck pieces for the benches that run the control register in d_cosim."""

import math
import shutil
from pathlib import Path

from ganmatch import testbench
from ganmatch.frames import Tester

VVP = testbench.ROOT / "build" / "ctrl.vvp"
# ngspice lowercases the deck outside .include lines, so d_cosim is given a
# name with no folder, and each run folder gets its own copy of the register
STAGED = "ctrl.vvp"
# edge of a kit flip-flop output into a buffer's input
LOGIC_EDGE = 80e-12
TONE_STEP = 10e-12


def stage(folder):
    """Copy the compiled register into the run folder, where ngspice runs."""
    if not VVP.is_file():
        raise testbench.BenchError(f"{VVP} is missing: run make build first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(VVP, folder / STAGED)


def logic_lines(tester, vddd):
    # one threshold: a bridge with a dead band passes X, and 0 to X to 1 is two
    # rising edges to the simulator
    threshold = vddd / 2
    lines = [
        f'.model ctrl d_cosim(simulation="ivlng" sim_args=["{STAGED}"])',
        f".model logic_in adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g})",
        f".model logic_out dac_bridge(out_low=0 out_high={vddd:g} t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g})",
        "",
        "* TESTER PINS, 50 ohm drivers",
    ]
    for pin in ("sclk", "sdi", "load", "rstn"):
        lines += [f"vdrive_{pin} {pin}_drive 0 {tester.pwl(pin)}", f"rdrive_{pin} {pin}_drive {pin} 50", f"cpin_{pin} {pin} 0 50f"]
    lines += [
        "",
        "* CONTROL REGISTER",
        "abridge [sclk sdi load rstn] [d_sclk d_sdi d_load d_rstn] logic_in",
        "actrl [d_rstn d_load d_sdi d_sclk] [d_sdo d_dump d_path d_t4 d_t3 d_t2 d_t1 d_t0] ctrl",
        "aout [d_sdo d_dump d_path d_t4 d_t3 d_t2 d_t1 d_t0] [sdo dump_n path_en trim4 trim3 trim2 trim1 trim0] logic_out",
        "csdo sdo 0 50f",
    ]
    return lines


def tone_pwl(start, stop, frequencies, amplitude):
    """Tones sampled every 10 ps from start, so the simulator steps finely only in the window."""
    count = int(math.ceil((stop - start) / TONE_STEP))
    points = ["0 0"] if start > 0 else []
    for index in range(count + 1):
        at = start + index * TONE_STEP
        value = amplitude * sum(math.sin(2 * math.pi * frequency * (at - start)) for frequency in frequencies)
        points.append(f"{at:.12g} {value:.6g}")
    return "pwl(" + " ".join(points) + ")"


def tester(vddd):
    return Tester(vddd=vddd)


def relay_lines(pin, force_node, connect, edge):
    """The tester's relay from its force resistor to the pin, as a conductance
    swept in decades from 1 pS to 10 S over edge, starting at connect."""
    if not (connect > 0 and edge > 0):
        raise ValueError(f"relay at {connect!r} s over {edge!r} s")
    return [f"vconnect connect 0 pwl(0 0 {connect:.9g} 0 {connect + edge:.9g} 1)", relay_line(pin, force_node)]


def relay_line(pin, force_node):
    """The relay itself, driven by v(connect) from 0 (1 pS) to 1 (10 S)."""
    return f"bconnect {force_node} {pin} i = v({force_node}, {pin}) * pow(10, 13 * v(connect) - 12)"
