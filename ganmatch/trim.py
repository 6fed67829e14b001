"""The trim code search, as a tester makes it: at 27 C and 1.80 V, in test mode."""

import re

from ganmatch import design


def test_mode_lines(vddd):
    return [
        f"alter @vpath[dc] = {vddd:g}",
        f"alter @vdump[dc] = {vddd:g}",
        f"alter @vforce[dc] = {design.ATEST_TRIM_V}",
        "alter @vvdda[dc] = 1.8",
        f"option temp = {design.REFERENCE_C}",
    ]


def pin_lines(vector):
    return [f"let {vector} = -{design.REPLICA_RATIO}*i(vforce)"]


def search_lines(target_27c, vddd):
    """Control lines of a successive-approximation trim: five halvings find the
    highest code whose 50 times the pin current stays at or below the 27 C target,
    and the nearer of it and the next code is left in the vector best and the
    variable best_code.

    The tester sees only the pin, so the replica's own error stays in the trim.
    Every operating point starts from the last one. Values pass between plots
    as variables, because each op makes a plot of its own.
    """
    last = 2 ** design.CODE_BITS - 1
    lines = test_mode_lines(vddd) + ["set code_low = 0", f"set code_high = {last}", f"repeat {design.CODE_BITS}"]
    lines += ["let code_mid = floor(($code_low + $code_high + 1) / 2)", "set code_mid = $&code_mid",
              "alter @vcode[dc] = $code_mid", "op"] + pin_lines("pin_current")
    lines += [f"if pin_current <= {target_27c:.6e}", "set code_low = $code_mid", "else",
              "let code_next = $code_mid - 1", "set code_high = $&code_next", "end", "end"]
    lines += ["alter @vcode[dc] = $code_low", "op"] + pin_lines("pin_low")
    lines += [f"let miss = abs(pin_low - {target_27c:.6e})", "set miss_low = $&miss", "print pin_low"]
    lines += [f"let code_up = $code_low + 1 - ($code_low >= {last})", "set code_up = $&code_up",
              "alter @vcode[dc] = $code_up", "op"] + pin_lines("pin_up")
    lines += [f"let miss = abs(pin_up - {target_27c:.6e})", "print pin_up",
              "let best = $code_low", "if miss < $miss_low", "let best = $code_up", "end",
              "print best",
              # kept as a variable, because the vector belongs to the last op's plot
              "set best_code = $&best"]
    return lines


def sweep_lines(target_27c, vddd):
    """Control lines that step every code in one sweep, for a bench that needs the
    current at every code; the nearest code is left as search_lines leaves it."""
    last = 2 ** design.CODE_BITS - 1
    return test_mode_lines(vddd) + [
        f"dc vcode 0 {last} 1",
        *pin_lines("pin_current"),
        f"let miss = abs(pin_current - {target_27c:.6e})",
        "let nearest = vecmin(miss)",
        "let best = -1",
        "let k = 0",
        "while k < length(miss)",
        "  if miss[k] = nearest",
        "    let best = k",
        "  end",
        "  let k = k + 1",
        "end",
        "print best",
        "set best_code = $&best",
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


def search_conditions(vddd):
    """VDDA, ATEST and temperature of the search, read back from its own control
    lines, and the first code that it tries."""
    patterns = {
        "vdda": r"alter @vvdda\[dc\] = (\S+)",
        "atest": r"alter @vforce\[dc\] = (\S+)",
        "temp": r"option temp = (\S+)",
    }
    found = {}
    for line in test_mode_lines(vddd):
        for name, pattern in patterns.items():
            match = re.fullmatch(pattern, line)
            if match:
                found[name] = float(match.group(1))
    missing = sorted(set(patterns) - set(found))
    if missing:
        raise ValueError(f"the search sets no {', '.join(missing)}")
    found["first_code"] = 2 ** design.CODE_BITS // 2
    return found


def describe(vddd, supplies, corner_vdd):
    """Lines that say where the code is found and what the two error figures are."""
    search = search_conditions(vddd)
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
