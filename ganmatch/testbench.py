"""The bench around the whole analog circuit, shared by the command benches."""

import os
import re
import sys
from pathlib import Path

from ganmatch import design, noise, rf, spice, trim

ROOT = Path(__file__).resolve().parent.parent
# The drawn core comes from the netlist that signoff hands over, extracted or as its schematic.
LEVELS = ["circuits/ganmatch.sp"]
CORE_PATH = "xdut.xcore"
Q1_PATH = "xdut.xcore.xlna"
Q1_NETS = ("casc", "b1", "e1")  # collector, base and emitter in the extracted core


class BenchError(RuntimeError):
    pass


FAILURES = (BenchError, spice.SpiceError, rf.RfError, noise.NoiseError, ValueError)


def run(main, name):
    """Run a bench's main as a command: a failed simulation or measurement
    prints one line and exits 1, so signoff counts the run as failed."""
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def environment():
    """The corner that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    corner = {name[8:].lower(): os.environ[name] for name in names}
    try:
        for name in ("vdd", "temp", "vddd"):
            corner[name] = float(corner[name])
    except ValueError:
        raise BenchError(f"garbled corner: vdd {corner['vdd']!r}, temp {corner['temp']!r}, vddd {corner['vddd']!r}") from None
    for name in ("header", "netlist"):
        if not Path(corner[name]).is_file():
            raise BenchError(f"{corner[name]} is missing")
    return corner


def core_subcircuit(netlist):
    """The text of the core subcircuit in a netlist, or None where it has none."""
    match = re.search(r"^\.subckt\s+core\b.*?^\.ends", Path(netlist).read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match.group(0) if match else None


def core_devices(netlist, nets):
    """The npn13G2 units on these collector, base and emitter nets of a flat extracted core,
    as ngspice names their inner device; empty where the core is no flat extraction."""
    core = core_subcircuit(netlist)
    if core is None:
        return []
    wanted = tuple(net.lower() for net in nets)
    devices = []
    for line in core.splitlines():
        words = line.lower().split()
        if len(words) >= 6 and words[0].startswith("x") and words[5] == "npn13g2" and tuple(words[1:4]) == wanted:
            devices.append(f"q.{CORE_PATH}.{words[0]}.qnpn13g2")
    return devices


def q1_devices(netlist):
    """The npn13G2 units of Q1, as ngspice names their inner device, in the extracted core
    or else in the lna subcircuit."""
    devices = core_devices(netlist, Q1_NETS)
    if not devices:
        text = Path(netlist).read_text()
        match = re.search(r"^\.subckt\s+lna\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{netlist} has no extracted core with Q1 in it and no lna subcircuit")
        names = re.findall(r"^(xq1_\w+)\s", match.group(0), re.MULTILINE | re.IGNORECASE)
        devices = [f"q.{Q1_PATH}.{name.lower()}.qnpn13g2" for name in names]
    if len(devices) != design.Q1_UNITS:
        raise BenchError(f"{netlist} has {len(devices)} Q1 units, not {design.Q1_UNITS}")
    return devices


def q1_current_lines(netlist, vector="ic_q1"):
    """Control lines that sum Q1's collector current into a vector."""
    lines = [f"let {vector} = 0"]
    lines += [f"let {vector} = {vector} + @{device}[ic]" for device in q1_devices(netlist)]
    return lines


def bare_deck(corner, title, body, control, options=""):
    """The kit and the circuit's levels around a bench's own sources and control lines."""
    return "\n".join([
        f"* {title} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *[f".include {ROOT / level}" for level in LEVELS],
        f".option rshunt=1e12 {options}",
        "",
        *body,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def deck(corner, title, control, tone="dc 0", search=False):
    """The whole analog circuit at the reset code, test mode off. The control
    lines move the sources with alter, so every operating point starts from the
    last one and no reset redraws anything. With search, the shared code search
    runs first and leaves the code in $best_code."""
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    vddd = corner["vddd"]
    code = "floor(v(code)+0.5)"
    searching = trim.include_line() if search else ""
    trims = "\n".join(f"btrim{bit} trim{bit} 0 v = {vddd:g}*(floor({code}/{2 ** bit}) - 2*floor({code}/{2 ** (bit + 1)}))"
                       for bit in range(design.CODE_BITS))
    return f"""* {title} at {corner['corner']}
.include {corner['header']}
.include {corner['netlist']}
{levels}
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
.option rshunt=1e12

* SUPPLIES
vvdda vdda 0 dc {{vdd}}
vvddd vddd 0 dc {vddd:g}

* REGISTER OUTPUTS, HELD STATIC
* The code is a voltage, so alter steps it, each operating point starting from the last.
vcode code 0 dc {design.CODE_RESET}
rcode code 0 1k
{trims}
vpath path_en 0 dc 0
vdump dump_n 0 dc 0

* TESTER ON ATEST
vforce force 0 dc {design.ATEST_TRIM_V}
rforce force atest {design.ATEST_SERIES_OHM:g}

* RF SOURCE AND LOAD
* The load is noiseless, so the noise figure is the amplifier's alone.
vsrc src_in tone_in dc 0 ac 1
vtone tone_in 0 {tone}
rsrc src_in rfin {design.SOURCE_OHM:g}
vload src_out 0 dc 0 ac 0
rload src_out rfout {design.SOURCE_OHM:g} noisy=0

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch
{searching}

.control
{chr(10).join(control)}
.endc
.end
"""
