"""The trim code search of benches/search.inc, as the command benches include it."""

import re
from pathlib import Path

from ganmatch import design

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "search.inc"

PATTERNS = {
    "vdda": r"alter @vvdda\[dc\] = ([\d.eE+-]+)",
    "atest": r"alter @vforce\[dc\] = ([\d.eE+-]+)",
    "temp": r"option temp = ([\d.eE+-]+)",
    "target": r"set target = ([\d.eE+-]+)",
    "first_code": r"set code_high = (\d+)",
}


def include_line(path=SEARCH):
    return f".include {path}"


def search_conditions(path=SEARCH):
    """VDDA, ATEST, temperature and target of the search, read from its file, and
    the first code that it tries."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the search {path}: {error.strerror}") from None
    found = {}
    for name, pattern in PATTERNS.items():
        match = re.search(rf"^\s*{pattern}\s*$", text, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    missing = sorted(set(PATTERNS) - set(found))
    if missing:
        raise ValueError(f"the search sets no {', '.join(missing)}")
    found["first_code"] = int(found["first_code"] + 1) // 2
    return found


def test_mode_lines(vddd, path=SEARCH):
    """The search's test-mode conditions, for a bench that sweeps every code under them."""
    search = search_conditions(path)
    return [
        f"alter @vpath[dc] = {vddd:g}",
        f"alter @vdump[dc] = {vddd:g}",
        f"alter @vforce[dc] = {search['atest']:g}",
        f"alter @vvdda[dc] = {search['vdda']:g}",
        f"option temp = {search['temp']:g}",
    ]


def corner_lines(code, corner, vdd=None):
    """Back to the corner at a code (a number or $best_code), test mode off."""
    return [
        f"alter @vcode[dc] = {code}",
        "alter @vpath[dc] = 0",
        "alter @vdump[dc] = 0",
        f"alter @vvdda[dc] = {corner['vdd'] if vdd is None else vdd}",
        f"option temp = {corner['temp']:g}",
    ]


def describe(supplies, corner_vdd, path=SEARCH):
    """Lines that say where the code is found and what the two error figures are."""
    search = search_conditions(path)
    start = "the reset code" if search["first_code"] == design.CODE_RESET else "code"
    levels = ", ".join(f"{vdd:.2f}" for vdd in supplies)
    return [
        f"code search in test mode at {search['temp']:g} C, VDDA {search['vdda']:.2f} V and ATEST "
        f"{search['atest']:g} V, from {start} {search['first_code']}",
        f"ic_error_pct is the largest |Ic - ic_target| / ic_target with the code found, at the corner's "
        f"temperature and VDDA {levels} V",
        f"ic_deviation_pct is the signed (Ic - ic_target) / ic_target with the code found, at the corner's "
        f"temperature and VDDA {corner_vdd:.2f} V",
    ]
