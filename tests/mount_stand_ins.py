"""Stand-ins for the parts of the mount that a deck's control lines alter or read,
beside the bonds that each test wires in its own way."""

import re
from pathlib import Path

WIRES = ("rf1", "rf2", "in", "rf3", "rf4", "dd", "da1", "da2", "ss1", "out", "ss2", "ss3")

# the couplings that a short-of-pads case sets, kbond, and the bank's path in a
# subcircuit of its own
COUPLINGS_AND_BANK = [
    "k_in_dd lb_in lb_dd 0",
    "k_dd_da2 lb_dd lb_da2 0",
    ".param kbond = 0.3",
    ".csparam kbond = {kbond}",
    ".subckt bank a",
    "lbank a b 68p",
    "rbank b 0 1",
    ".ends bank",
    "xdut bank_top bank",
]


def wire_lists():
    """The control lines of benches/mount.inc that name the bonds and the links
    that a mount short of pads opens."""
    text = (Path(__file__).resolve().parent.parent / "benches/mount.inc").read_text()
    lines = re.findall(r"^set (?:bond_wires|short_open) = \(.*\)$", text, re.MULTILINE)
    if len(lines) != 2:
        raise AssertionError("benches/mount.inc does not set bond_wires and short_open")
    return "\n".join(lines) + "\n"
