"""model bench: block runs on the transistors, the Verilog-A model fitted to them, and the two compared."""

import math
import re
from pathlib import Path

from ganmatch import design, noise, rf, spice, testbench, trim

BAND = (2.4e9, 2.5e9)
BAND_SWEEP = "ac lin 11 2.4e9 2.5e9"
CODES = 2 ** design.CODE_BITS
# At the slow corners an operating point in normal mode can take seconds, so the
# transistors' current against code is taken at five codes there, not swept.
CORNER_CODES = (0, 8, 16, 24, 31)
MIRROR_RATIO = 25  # Q1's 100 units against the reference transistor's 4
Q2_UNITS = 6

# Q1's and Q2's small-signal figures that the op prints for one unit
UNIT_FIGURES = ("ic", "ib", "gm", "vbe", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "gx")
# The overlap capacitances cbeo and cbco are fixed in the card, and the op's cbe and
# cbc leave them out, so they are read with showmod.
CARD_FIGURES = ("rbx", "re", "rbp", "xrb", "xre", "cbeo", "cbco")

# core nets as the model's nodes; every other net counts as ground
MODEL_NODES = {"b1": "b", "e1": "e", "casc": "c", "c2": "c2", "ed": "ed"}
WIRE_PARAMETERS = {("b",): "cw_b", ("b", "e"): "cw_be", ("b", "c"): "cw_bc", ("e",): "cw_e",
                   ("ed",): "cw_ed", ("c",): "cw_c", ("c2",): "cw_c2"}

# the kit's passives of the circuit, by instance, with their count
CAPACITORS = {"cin": ("xcin", 1), "cex": ("xcex", 1), "cbyp": ("xcbyp_01", 21), "ct": ("xct", 1), "cout": ("xcout", 1)}
RESISTORS = {"rbyp": "xrbyp", "rq": "xrq"}
# the ESD diodes at each RF pad, by the pad's net; the model holds their capacitance
ESD = {"c_esd_in": ("rfin", ("xesd_in_p", "xesd_in_n")), "c_esd_out": ("rfout", ("xesd_out_p", "xesd_out_n"))}
COILS = {"lsh": "xlsh", "lg": "xlg", "ls": "xls", "ld": "xld"}
WIRES = {"cw_in": "cwrfin", "cw_out": "cwrfout", "cw_ed": "cwed", "lbank": "lbank", "rwed": "rwed"}


class ModelError(testbench.BenchError):
    pass


# NETLIST READING

def instances(text):
    """Instance lines of a SPICE text by lowercase name, as word lists."""
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0].lower() in "xcrl":
            found[words[0].lower()] = words
    return found


def parameter(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name and value:
            return spice_number(value)
    raise ModelError(f"{words[0]} has no {name}=")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def circuit_passives(text):
    """The kit passives, coils and estimated wires of the circuit that the model
    holds, as the instance lines that simulate them and the plain values."""
    found = instances(text)
    diodes = [name for _, names in ESD.values() for name in names]
    missing = [name for name in [*(n for n, _ in CAPACITORS.values()), *RESISTORS.values(), *diodes,
                                 *COILS.values(), *WIRES.values()]
               if name not in found]
    if missing:
        raise ModelError(f"the circuit has no {', '.join(missing)}")
    kit = {}
    for key, (name, count) in CAPACITORS.items():
        words = found[name]
        if words[3].lower() != "cap_cmim":
            raise ModelError(f"{name} is a {words[3]}, not cap_cmim")
        kit[key] = ([f"x{key} a_{key} 0 cap_cmim {' '.join(words[4:])}"], count)
    for key, name in RESISTORS.items():
        words = found[name]
        if words[4].lower() != "rppd":
            raise ModelError(f"{name} is a {words[4]}, not rppd")
        kit[key] = ([f"x{key} a_{key} 0 0 rppd {' '.join(words[5:])}"], 1)
    for key, (pad, names) in ESD.items():
        lines = []
        for index, name in enumerate(names):
            words = found[name]
            if len(words) < 5 or words[2].lower() != pad or not words[4].lower().startswith("diode"):
                raise ModelError(f"{name} is no ESD diode on {pad}: {' '.join(words)}")
            lines.append(f"x{key}_{index} esd_supply a_{key} 0 {' '.join(words[4:])}")
        kit[key] = (lines, 1)
    values = {key: parameter(found[name], "l") for key, name in COILS.items()}
    for key, name in WIRES.items():
        values[key] = spice_number(found[name][3])
    return kit, values


def extracted_wires(netlist):
    """Wire capacitance of an extracted core, summed onto the model's nodes:
    between two of them, or from one of them to any other net."""
    core = testbench.core_subcircuit(netlist)
    if core is None:
        raise ModelError(f"{netlist} has no core subcircuit")
    wires = {name: 0.0 for name in WIRE_PARAMETERS.values()}
    for line in core.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        nodes = sorted({MODEL_NODES[net.lower()] for net in words[1:3] if net.lower() in MODEL_NODES},
                       key=list(MODEL_NODES.values()).index)
        key = tuple(nodes)
        if key in WIRE_PARAMETERS:
            wires[WIRE_PARAMETERS[key]] += spice_number(words[3])
    return wires


# TRANSISTOR RUNS

def unit_lines(device, prefix):
    return [f"let {prefix}_{figure} = @{device}[{figure}]" for figure in UNIT_FIGURES] + \
           ["print " + " ".join(f"{prefix}_{figure}" for figure in UNIT_FIGURES)]


def q2_device(netlist):
    devices = testbench.core_devices(netlist, ("c2", "vcas", "casc"))
    if devices:
        return devices[0]
    return f"q.{testbench.Q1_PATH}.xq2_1.qnpn13g2"


def transistor_control(corner):
    """After the shared search: Q1's current at every code in test mode, then the
    figures of the transistors at the corner with the code found. Each code's
    operating point starts from the last one, as in the search; a DC sweep of
    the code took three times as long at the fast corners (doc/failures.rst)."""
    netlist = corner["netlist"]
    q1 = testbench.q1_devices(netlist)
    lines = ["save all " + " ".join(f"@{device}[ic]" for device in q1)]
    lines += trim.test_mode_lines(corner["vddd"])
    lines += [f"foreach code {' '.join(str(step) for step in range(CODES))}", "  alter @vcode[dc] = $code", "  op",
              "  let ic_code = 0"] + [f"  let ic_code = ic_code + @{device}[ic]" for device in q1]
    lines += ['  echo "ic_reference_$code = $&ic_code"', "end"]
    lines += trim.corner_lines("$best_code", corner)
    lines += ["op"] + testbench.q1_current_lines(netlist)
    lines += unit_lines(q1[0], "q1") + unit_lines(q2_device(netlist), "q2")
    lines += ["let v_vb = v(xdut.xcore.vb)", "let v_b1 = v(xdut.b1)", "let v_ed = v(xdut.ed)",
              "let v_vcas = v(xdut.vcas)", "let v_casc = v(xdut.xcore.casc)", "let v_c2 = v(xdut.c2)",
              "print ic_q1 v_vb v_b1 v_ed v_vcas v_casc v_c2",
              "echo card_begin", f"showmod {q1[0]} : {' '.join(CARD_FIGURES)}", "echo card_end"]
    lines += rf.two_port_lines(BAND_SWEEP) + rf.spot_noise_lines()
    # code 0 is a second bias point, which separates Cbe's depletion part from tf gm
    for code in CORNER_CODES:
        lines += [f"alter @vcode[dc] = {code}", "op"] + testbench.q1_current_lines(netlist, f"ic_corner_{code}")
        lines += [f"print ic_corner_{code}"]
        if code == 0:
            lines += [f"let q1_cbe_low = @{q1[0]}[cbe] + @{q1[0]}[cbex]", f"let q1_gm_low = @{q1[0]}[gm]",
                      "print q1_cbe_low q1_gm_low"]
    return lines


def card(text):
    """The model card's figures that showmod prints between the two markers."""
    begin, end = text.find("card_begin"), text.find("card_end")
    if begin < 0 or end < begin:
        raise ModelError("showmod printed no model card")
    found = {}
    for line in text[begin:end].splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in CARD_FIGURES:
            found[words[0]] = float(words[1])
    missing = [name for name in CARD_FIGURES if name not in found]
    if missing:
        raise ModelError(f"showmod printed no {', '.join(missing)}")
    return found


def passive_deck(corner, kit):
    # The ESD diodes sit between the supply and the pads, which rest at 0 V.
    body = [f"vesd_supply esd_supply 0 dc {corner['vdd']:g}"]
    for key, (lines, _) in kit.items():
        level = "dc 1" if key.startswith("r") else "dc 0 ac 1"
        body += [f"v{key} a_{key} 0 {level}", *lines]
    control = ["op"] + [f"let {key} = 1/abs(i(v{key}))" for key in kit if key.startswith("r")]
    control += [f"print {' '.join(key for key in kit if key.startswith('r'))}",
                f"ac lin 1 {design.FREQUENCY:g} {design.FREQUENCY:g}"]
    control += [f"let {key} = abs(imag(i(v{key})))/(2*pi*{design.FREQUENCY:g})" for key in kit if not key.startswith("r")]
    control += [f"print {' '.join(key for key in kit if not key.startswith('r'))}"]
    return testbench.bare_deck(corner, "model passives", body, control)


# FITS

def fit_code(codes, currents):
    """Ic = k (fixed + code) by least squares: k per code and the fixed part in units."""
    if len(codes) != len(currents) or len(codes) < 2:
        raise ModelError(f"{len(codes)} codes against {len(currents)} currents")
    count = len(codes)
    mean_code = sum(codes) / count
    mean_current = sum(currents) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        raise ModelError("every code is the same")
    slope = sum((code - mean_code) * (current - mean_current) for code, current in zip(codes, currents)) / spread
    if not slope > 0:
        raise ModelError(f"the current falls or stays flat against code (slope {slope:.3g} A)")
    return slope, (mean_current - slope * mean_code) / slope


def worst_relative_pct(model, transistors):
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model values against {len(transistors)} transistor values")
    worst = 0.0
    for value, reference in zip(model, transistors):
        if not reference > 0:
            raise ModelError(f"transistor value {reference!r} is not positive")
        worst = max(worst, abs(value - reference) / reference * 100)
    return worst


def worst_difference_db(model_rows, transistor_rows):
    if [row[0] for row in model_rows] != [row[0] for row in transistor_rows] or not model_rows:
        raise ModelError("the model's and the transistors' sweeps differ in frequency")
    return max(abs(rf.db20(a[3]) - rf.db20(b[3])) for a, b in zip(model_rows, transistor_rows))


def parameters(values, card_values, passives, plain, wires, temp_c, vdd, slope, fixed):
    """The model's parameters from the transistor and passive runs at this corner."""
    kelvin = temp_c + 273.15
    vt = 1.380649e-23 * kelvin / 1.602176634e-19
    units = design.Q1_UNITS
    q1 = {figure: values[f"q1_{figure}"] for figure in UNIT_FIGURES}
    q2 = {figure: values[f"q2_{figure}"] for figure in UNIT_FIGURES}
    for name, figures in (("Q1", q1), ("Q2", q2)):
        if not figures["ic"] > 0 or not figures["gm"] > 0 or not figures["gx"] > 0:
            raise ModelError(f"{name} is off at the corner: ic {figures['ic']!r} A, gm {figures['gm']!r} S")
    missing = [key for key in (*CAPACITORS, *RESISTORS, *ESD) if key not in passives]
    if missing:
        raise ModelError(f"the passive run gave no {', '.join(missing)}")
    for key, value in passives.items():
        if not 0 < value < math.inf:
            raise ModelError(f"the kit's {key} reads {value!r}")
    q1_cbe = q1["cbe"] + q1["cbex"]
    tf = (q1_cbe - values["q1_cbe_low"]) / (q1["gm"] - values["q1_gm_low"])
    nf = q1["ic"] / (q1["gm"] * vt)
    nf2 = q2["ic"] / (q2["gm"] * vt)
    ratio = kelvin / (27 + 273.15)
    ib_total = q1["ib"] * units
    result = {
        "iu": slope / MIRROR_RATIO,
        "fixed": fixed,
        "ratio": MIRROR_RATIO,
        "nf": nf,
        "beta": q1["ic"] / q1["ib"],
        "tf": tf,
        "cje": (q1_cbe - tf * q1["gm"]) * units,
        "cbc": (q1["cbc"] + q1["cbcx"]) * units,
        "cbeo": card_values["cbeo"] * units,
        "cbco": card_values["cbco"] * units,
        "cbep": q1["cbep"] * units,
        "ccs": q1["cbcp"] * units,
        "rbp": card_values["rbp"] * ratio ** card_values["xrb"] / units,
        "rb": (card_values["rbx"] * ratio ** card_values["xrb"] + 1 / q1["gx"]) / units,
        "re": card_values["re"] * ratio ** card_values["xre"] / units,
        "is": q1["ic"] * units / math.exp(q1["vbe"] / (nf * vt)),
        "is2": q2["ic"] * Q2_UNITS / math.exp(q2["vbe"] / (nf2 * vt)),
        "nf2": nf2,
        "beta2": q2["ic"] / q2["ib"],
        "rb2": (card_values["rbx"] * ratio ** card_values["xrb"] + 1 / q2["gx"]) / Q2_UNITS,
        "re2": card_values["re"] * ratio ** card_values["xre"] / Q2_UNITS,
        "cbe2": (q2["cbe"] + q2["cbex"] + card_values["cbeo"]) * Q2_UNITS,
        "cbc2": (q2["cbc"] + q2["cbcx"] + q2["cbep"] + card_values["cbco"]) * Q2_UNITS,
        "ccs2": q2["cbcp"] * Q2_UNITS,
        "vcas_dc": values["v_vcas"],
        "vdda": vdd,
        "rdeg": values["v_ed"] / (values["ic_q1"] + ib_total),
        "rfeed": (values["v_vb"] - values["v_b1"]) / ib_total,
        "cin": passives["cin"] * CAPACITORS["cin"][1],
        "cex": passives["cex"],
        "cbyp": passives["cbyp"] * CAPACITORS["cbyp"][1],
        "ct": passives["ct"],
        "cout": passives["cout"],
        "rbyp": passives["rbyp"],
        "rq": passives["rq"],
        "c_esd_in": passives["c_esd_in"],
        "c_esd_out": passives["c_esd_out"],
    }
    result.update(plain)
    result["cw_ed"] = plain["cw_ed"] + wires.pop("cw_ed")
    result.update(wires)
    if not result["tf"] > 0 or not result["cje"] > 0:
        raise ModelError(f"Cbe does not split into tf {result['tf']:.3g} s and cje {result['cje']:.3g} F")
    return result


# MODEL RUN

def code_lines():
    """Control lines that step the model's code and echo Q1's current at each."""
    lines = []
    for step in range(CODES):
        lines += [f"altermod lna_model code = {step}", "op", "let ic_step = @nlna[ic]", f"echo ic_code_{step} = $&ic_step"]
    return lines


def code_currents(text):
    return [spice.value(text, f"ic_code_{step}") for step in range(CODES)]


def model_deck(corner, values, code):
    card_text = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    body = [
        f".model lna_model ganmatch_lna ({card_text} code={code})",
        "vsrc src_in 0 dc 0 ac 1",
        f"rsrc src_in rfin {design.SOURCE_OHM:g}",
        "vload src_out 0 dc 0 ac 0",
        f"rload src_out rfout {design.SOURCE_OHM:g} noisy=0",
        "nlna rfin rfout 0 lna_model",
    ]
    control = ["op", "let ic_model = @nlna[ic]", "print ic_model"]
    control += rf.two_port_lines(BAND_SWEEP) + rf.spot_noise_lines() + code_lines()
    return testbench.bare_deck(corner, "ganmatch model", body, control)


def reference_currents(text):
    """Q1's current at every code in test mode, as the transistors' run echoes it."""
    return [spice.value(text, f"ic_reference_{step}") for step in range(CODES)]


def main():
    corner = testbench.environment()
    folder = Path(corner["dir"])
    netlist_text = "\n".join((testbench.ROOT / name).read_text() for name in ("circuits/ganmatch.sp", "circuits/lna.sp"))
    kit, plain = circuit_passives(netlist_text)
    wires = extracted_wires(corner["netlist"])

    passive_text = spice.run(passive_deck(corner, kit), folder / "passives", "passives")
    passives = {key: spice.value(passive_text, key) for key in kit}

    transistor_text = spice.run(testbench.deck(corner, "model transistors", transistor_control(corner), search=True),
                                folder / "transistors", "transistors")
    values = spice.values(transistor_text)
    code = int(spice.value(transistor_text, "code"))
    slope, fixed = fit_code(list(range(CODES)), reference_currents(transistor_text))
    card_values = card(transistor_text)
    model_values = parameters(values, card_values, passives, plain, wires, corner["temp"], corner["vdd"], slope, fixed)

    model_text = spice.run(model_deck(corner, model_values, code), folder / "model", "model")
    steps = code_currents(model_text)
    corner_currents = [spice.value(transistor_text, f"ic_corner_{code}") for code in CORNER_CODES]

    nf_transistors = noise.noise_figure_db(spice.value(transistor_text, "density") ** 2, design.SOURCE_OHM, corner["temp"])
    nf_model = noise.noise_figure_db(spice.value(model_text, "density") ** 2, design.SOURCE_OHM, corner["temp"])
    rows_transistors = rf.s_parameters(folder / "transistors")
    rows_model = rf.s_parameters(folder / "model")

    print(f"code = {code}")
    print(f"nf_transistors_db = {nf_transistors:.4f}")
    print(f"nf_model_db = {nf_model:.4f}")
    print(f"nf_error_db = {abs(nf_model - nf_transistors):.4f}")
    print(f"s21_transistors_db = {rf.s21_min_db(rows_transistors, *BAND):.4f}")
    print(f"s21_model_db = {rf.s21_min_db(rows_model, *BAND):.4f}")
    print(f"s21_error_db = {worst_difference_db(rows_model, rows_transistors):.4f}")
    print(f"ic_transistors_ma = {spice.value(transistor_text, 'ic_q1') * 1e3:.4f}")
    print(f"ic_model_ma = {spice.value(model_text, 'ic_model') * 1e3:.4f}")
    print(f"ic_code_error_pct = {worst_relative_pct([steps[code] for code in CORNER_CODES], corner_currents):.4f}")
    for code, current in zip(CORNER_CODES, corner_currents):
        print(f"ic_transistors_code{code}_ma = {current * 1e3:.5f}")
    print(f"dac_fixed_units = {fixed:.3f}")
    print(f"iu_ua = {model_values['iu'] * 1e6:.4f}")
    print(f"rb_ohm = {model_values['rb']:.4f}")
    print(f"tf_ps = {model_values['tf'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    testbench.run(main, "model")
