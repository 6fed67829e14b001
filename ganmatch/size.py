"""Emitter count and noise-optimal collector current of the input transistor."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

ROOT = Path(__file__).resolve().parent.parent
MODEL_CARD = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib")
CIRCUIT = ROOT / "circuits" / "ganmatch.sp"

# test pin replica: two units, 1:50 against the input transistor
REPLICA_RATIO = 50
REPLICA_UNITS = 2
RB_OVER_RS_MAX = 0.1


class SizeError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def noise_factor(rb, rs, beta):
    """F = 1 + rb/Rs + (1 + rb/Rs)/sqrt(beta), at re = re(opt)."""
    ratio = rb / rs
    return 1 + ratio + (1 + ratio) / math.sqrt(beta)


def noise_figure_db(rb, rs, beta):
    return 10 * math.log10(noise_factor(rb, rs, beta))


def re_opt(rb, rs, beta, frequency, ls):
    """re(opt) = sqrt(((rb + Rs)^2 + (2 pi f Ls)^2) / beta)."""
    return math.sqrt(((rb + rs) ** 2 + (2 * math.pi * frequency * ls) ** 2) / beta)


def optimum_current(rb, rs, beta, frequency, ls, temp_c=27.0):
    return thermal_voltage(temp_c) / re_opt(rb, rs, beta, frequency, ls)


def emitter_count(rb_unit, rs):
    """Smallest count with rb/Rs at most 0.1, rounded up so that the replica's
    units each copy exactly REPLICA_RATIO input units."""
    step = REPLICA_RATIO * REPLICA_UNITS
    least = math.ceil(rb_unit / (RB_OVER_RS_MAX * rs) - 1e-9)
    return step * math.ceil(least / step)


def _card_value(text, name, nx=1.0):
    match = re.search(rf"^\+\s*{name}\s*=\s*'([^']+)'", text, re.MULTILINE)
    if not match:
        raise SizeError(f"model card has no {name} for npn13G2")
    expression = match.group(1)
    if not re.fullmatch(r"[0-9eE+\-*/().\sA-Za-z_]+", expression):
        raise SizeError(f"cannot read {name} = {expression}")
    names = {"Nx": nx, "vbic_rbx": 1.0}
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise SizeError(f"cannot evaluate {name} = {expression}: {error}") from None


def unit_base_resistance(card_path):
    """rbx + rbi of one npn13G2 unit (Nx = 1) at the typical corner."""
    try:
        text = Path(card_path).read_text(errors="replace")
    except OSError as error:
        raise SizeError(f"cannot read model card {card_path}: {error.strerror}") from None
    start = text.find(".subckt npn13G2 ")
    end = text.find(".ends npn13G2", start)
    if start < 0 or end < 0:
        raise SizeError(f"{card_path} has no npn13G2 subcircuit")
    card = text[start:end]
    return _card_value(card, "rbx") + _card_value(card, "rbi")


def design_ls(circuit_path):
    """The emitter coil's inductance, from the xls instance of the circuit."""
    try:
        text = Path(circuit_path).read_text()
    except OSError as error:
        raise SizeError(f"cannot read {circuit_path}: {error.strerror}") from None
    match = re.search(r"^xls\s+\S+\s+\S+\s+coil\s+l=([0-9.eE+\-]+)(n|p)?\b", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SizeError(f"{circuit_path} has no 'xls a b coil l=...' line")
    scale = {"n": 1e-9, "p": 1e-12, None: 1.0}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale


# ranges that make size accepts, with the unit and scale of its messages
RANGES = {
    "BETA": (10, 1000, "", 1.0),
    "RS": (10, 200, "ohm", 1.0),
    "F": (0.1e9, 20e9, "GHz", 1e9),
    "LS": (0.01e-9, 5e-9, "nH", 1e-9),
}
SUFFIXES = {"n": 1e-9, "p": 1e-12}


def in_range(name, value, shown):
    low, high, unit, scale = RANGES[name]
    if not low <= value <= high:
        raise SizeError(f"{name} = {shown} is outside {low / scale:g} to {high / scale:g} {unit}".rstrip())
    return value


def checked(name, text, suffixes=False):
    """A value of make size in its range, or a SizeError that says why not."""
    body, multiplier = text.strip(), 1.0
    if suffixes and body[-1:].lower() in SUFFIXES:
        body, multiplier = body[:-1], SUFFIXES[body[-1].lower()]
    try:
        value = float(body) * multiplier
    except ValueError:
        form = "a number in henry (0.3e-9) or with n or p (0.3n)" if suffixes else "a number"
        raise SizeError(f"{name} must be {form}, not '{text}'") from None
    if not math.isfinite(value):
        raise SizeError(f"{name} must be finite, not '{text}'")
    return in_range(name, value, text)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"make size: {message}\n")


def main(argv=None):
    parser = Parser(prog="make size", description=__doc__)
    parser.add_argument("--beta", required=True)
    parser.add_argument("--rs", required=True)
    parser.add_argument("--f", required=True)
    parser.add_argument("--ls", help="emitter coil in henry, or with n or p (default: the circuit's)")
    parser.add_argument("--card", help="npn13G2 model card (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        beta = checked("BETA", args.beta)
        rs = checked("RS", args.rs)
        frequency = checked("F", args.f)
        if args.ls is not None:
            ls = checked("LS", args.ls, suffixes=True)
        else:
            ls = design_ls(CIRCUIT)
            in_range("LS", ls, f"{ls:g} in {CIRCUIT.name}")
        if args.card:
            card = Path(args.card)
        else:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise SizeError("PDK_ROOT is not set")
            card = Path(pdk_root) / MODEL_CARD
        rb_unit = unit_base_resistance(card)
    except SizeError as error:
        print(f"make size: {error}", file=sys.stderr)
        return 2

    count = emitter_count(rb_unit, rs)
    rb = rb_unit / count
    current = optimum_current(rb, rs, beta, frequency, ls)
    print(f"rb_unit_ohm = {rb_unit:.2f}")
    print(f"ls_nh = {ls * 1e9:.3f}")
    print(f"emitters = {count}")
    print(f"replica_units = {REPLICA_UNITS}")
    print(f"rb_ohm = {rb:.3f}")
    print(f"re_opt_ohm = {re_opt(rb, rs, beta, frequency, ls):.3f}")
    print(f"ic_ma = {current * 1e3:.3f}")
    print(f"nf_min_db = {noise_figure_db(rb, rs, beta):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
