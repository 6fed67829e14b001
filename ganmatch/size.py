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


def positive(name):
    def convert(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{name} must be a number, not '{text}'") from None
        if not math.isfinite(value) or value <= 0:
            raise argparse.ArgumentTypeError(f"{name} must be a positive finite number, not '{text}'")
        return value
    return convert


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make size", description=__doc__)
    parser.add_argument("--beta", required=True, type=positive("BETA"))
    parser.add_argument("--rs", required=True, type=positive("RS"))
    parser.add_argument("--f", required=True, type=positive("F"))
    parser.add_argument("--ls", type=positive("LS"), help="emitter coil in henry (default: the circuit's)")
    parser.add_argument("--card", help="npn13G2 model card (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        if args.card:
            card = Path(args.card)
        else:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise SizeError("PDK_ROOT is not set")
            card = Path(pdk_root) / MODEL_CARD
        rb_unit = unit_base_resistance(card)
        ls = args.ls if args.ls is not None else design_ls(CIRCUIT)
    except SizeError as error:
        print(f"make size: {error}", file=sys.stderr)
        return 2

    count = emitter_count(rb_unit, args.rs)
    rb = rb_unit / count
    current = optimum_current(rb, args.rs, args.beta, args.f, ls)
    print(f"rb_unit_ohm = {rb_unit:.2f}")
    print(f"ls_nh = {ls * 1e9:.3f}")
    print(f"emitters = {count}")
    print(f"replica_units = {REPLICA_UNITS}")
    print(f"rb_ohm = {rb:.3f}")
    print(f"re_opt_ohm = {re_opt(rb, args.rs, args.beta, args.f, ls):.3f}")
    print(f"ic_ma = {current * 1e3:.3f}")
    print(f"nf_min_db = {noise_figure_db(rb, args.rs, args.beta):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
