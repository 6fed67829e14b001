"""The trim code search, as a tester makes it: at 27 C and 1.80 V, in test mode."""

from ganmatch import design


def search_lines(target_27c, vddd):
    """Control lines that step every code, read 50 times the test-pin current, and
    leave the code nearest the 27 C target in the vector best.

    The tester sees only the pin, so the replica's own error stays in the trim.
    """
    last = 2 ** design.CODE_BITS - 1
    return [
        f"alter @vpath[dc] = {vddd:g}",
        f"alter @vdump[dc] = {vddd:g}",
        f"alter @vforce[dc] = {design.ATEST_TRIM_V}",
        "alter @vvdda[dc] = 1.8",
        f"option temp = {design.REFERENCE_C}",
        f"dc vcode 0 {last} 1",
        f"let pin_current = -{design.REPLICA_RATIO}*i(vforce)",
        "print pin_current",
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
        # kept as a variable, because the vector belongs to the sweep's plot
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
