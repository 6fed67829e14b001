import math
import re
from pathlib import Path

import pytest

from ganmatch import design, model, spice

ROOT = Path(__file__).resolve().parent.parent


# DAC FIT

def test_fit_code_finds_slope_and_fixed_part():
    codes = list(range(32))
    slope, fixed = model.fit_code(codes, [2e-6 * (48 + code) for code in codes])
    assert slope == pytest.approx(2e-6)
    assert fixed == pytest.approx(48)


def test_fit_code_sees_a_halved_fixed_part():
    codes = list(range(32))
    _, fixed = model.fit_code(codes, [2e-6 * (24 + code) for code in codes])
    assert fixed == pytest.approx(24)


def test_fit_code_refuses_a_falling_current():
    with pytest.raises(model.ModelError):
        model.fit_code([0, 1, 2], [3e-3, 2e-3, 1e-3])


def test_fit_code_refuses_unequal_lists():
    with pytest.raises(model.ModelError):
        model.fit_code([0, 1, 2], [1e-3, 2e-3])


# ERRORS

def test_worst_relative_pct_in_both_orders():
    assert model.worst_relative_pct([1.0, 2.2], [1.0, 2.0]) == pytest.approx(10)
    assert model.worst_relative_pct([2.2, 1.0], [2.0, 1.0]) == pytest.approx(10)
    assert model.worst_relative_pct([0.9], [1.0]) == pytest.approx(10)


def test_worst_relative_pct_refuses_a_zero_reference():
    with pytest.raises(model.ModelError):
        model.worst_relative_pct([1.0], [0.0])


def test_worst_difference_db_reads_s21_in_both_orders():
    flat = [[2.4e9, 0, 0, 10 + 0j, 0], [2.5e9, 0, 0, 10 + 0j, 0]]
    tilted = [[2.4e9, 0, 0, 10 + 0j, 0], [2.5e9, 0, 0, 5 + 0j, 0]]
    assert model.worst_difference_db(tilted, flat) == pytest.approx(6.0206, abs=1e-3)
    assert model.worst_difference_db(flat, tilted) == pytest.approx(6.0206, abs=1e-3)


def test_worst_difference_db_refuses_other_frequencies():
    with pytest.raises(model.ModelError):
        model.worst_difference_db([[2.4e9, 0, 0, 1, 0]], [[2.5e9, 0, 0, 1, 0]])


# NETLIST READING

def test_spice_number_suffixes():
    assert model.spice_number("3.6n") == pytest.approx(3.6e-9)
    assert model.spice_number("15f") == pytest.approx(15e-15)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("0.05") == pytest.approx(0.05)
    with pytest.raises(model.ModelError):
        model.spice_number("ohm")


def circuit_text():
    return "\n".join((ROOT / name).read_text() for name in ("circuits/ganmatch.sp", "circuits/lna.sp"))


def test_circuit_passives_from_the_circuit():
    kit, plain = model.circuit_passives(circuit_text())
    assert kit["cbyp"] == (["xcbyp a_cbyp 0 cap_cmim w=75u l=75u"], 21)
    assert kit["rbyp"] == (["xrbyp a_rbyp 0 0 rppd w=40u l=0.2u"], 1)
    assert "rppd" in kit["rq"][0][0]
    assert "rsh" not in kit
    assert kit["c_esd_in"] == (["xc_esd_in_0 esd_supply a_c_esd_in 0 diodevdd_2kv",
                                "xc_esd_in_1 esd_supply a_c_esd_in 0 diodevss_2kv"], 1)
    assert [line.split()[-1] for line in kit["c_esd_out"][0]] == ["diodevdd_2kv", "diodevss_2kv"]
    assert plain["lg"] == pytest.approx(5.4e-9)
    assert plain["lsh"] == pytest.approx(15e-9)
    assert plain["rwed"] == pytest.approx(0.05)
    assert plain["lbank"] == pytest.approx(68e-12)


@pytest.mark.parametrize("old, new", [
    ("xlg ", "xlgx "),
    ("xrbyp ", "xrbypx "),
    ("xcbyp_01 ", "xcbyp_1 "),
    ("xesd_out_n ", "xesd_outx_n "),
])
def test_circuit_passives_refuses_a_missing_part(old, new):
    with pytest.raises(model.ModelError, match="has no"):
        model.circuit_passives(circuit_text().replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("xrbyp ed_rt ed_byp vss rppd", "xrbyp ed_rt ed_byp vss rhigh"),
    ("xcbyp_01 ed_byp vssrf cap_cmim", "xcbyp_01 ed_byp vssrf cap_rfcmim"),
    ("xesd_in_p vdda rfin", "xesd_in_p vdda rfout"),
    ("xesd_out_n vdda rfout vss diodevss_2kv", "xesd_out_n vdda rfout vss cap_cmim"),
])
def test_circuit_passives_refuses_another_device(old, new):
    with pytest.raises(model.ModelError):
        model.circuit_passives(circuit_text().replace(old, new))


def test_extracted_wires_sums_onto_model_nodes(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core b1 e1 c2 vss\n"
                       "Cw0 b1 e1 10f\nCw1 e1 b1 5f\nCw2 b1 vss 20f\nCw3 b1 net_7 1f\n"
                       "Cw4 casc vss 3f\nCw5 c2 vss 4f\nXq c b e vss npn13G2\n.ends core\n")
    wires = model.extracted_wires(netlist)
    assert wires["cw_be"] == pytest.approx(15e-15)
    assert wires["cw_b"] == pytest.approx(21e-15)
    assert wires["cw_c"] == pytest.approx(3e-15)
    assert wires["cw_c2"] == pytest.approx(4e-15)
    assert wires["cw_e"] == 0


def test_extracted_wires_refuses_a_netlist_without_core(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(model.ModelError):
        model.extracted_wires(netlist)


def test_card_reads_showmod():
    text = "card_begin\n model x\n\n        rbx    25.86\n         re    28.52\n        rbp    22\n        xrb    0.9\n" \
           "        xre    -0.42\n       cbeo    2.07053e-16\n       cbco    5.9e-16\ncard_end\n"
    card = model.card(text)
    assert card["rbx"] == pytest.approx(25.86)
    assert card["xre"] == pytest.approx(-0.42)
    assert card["cbeo"] == pytest.approx(2.07053e-16)
    assert card["cbco"] == pytest.approx(5.9e-16)


def test_card_refuses_a_missing_figure():
    with pytest.raises(model.ModelError):
        model.card("card_begin\n        rbx    25.86\ncard_end\n")
    with pytest.raises(model.ModelError, match="cbco"):
        model.card("card_begin\n rbx 25.86\n re 28.52\n rbp 22\n xrb 0.9\n xre -0.42\n cbeo 2e-16\ncard_end\n")
    with pytest.raises(model.ModelError):
        model.card("no markers here")


# PASSIVE RUN

# Stand-ins for the kit's devices with values that are easy to check: 2 fF/um2
# for the MIM, 100 ohm a square for rppd, and plain junctions for the ESD pair.
KIT = """* stand-in kit
.temp 27
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {2e-3*w*l}
.ends cap_cmim
.subckt rppd a b bn w=1u l=1u
r1 a b {100*l/w}
.ends rppd
.model esd_up d is=1e-19 cj0=30f vj=0.7 m=0.5
.model esd_down d is=1e-19 cj0=20f vj=0.7 m=0.5
.subckt diodevdd_2kv vdd pad vss
d1 pad vdd esd_up
.ends diodevdd_2kv
.subckt diodevss_2kv vdd pad vss
d1 vss pad esd_down
.ends diodevss_2kv
"""


def test_passive_deck_measures_the_kit(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(KIT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = {"corner": "tt", "header": str(header), "netlist": str(netlist), "vdd": 1.8}
    kit, _ = model.circuit_passives(circuit_text())
    text = spice.run(model.passive_deck(corner, kit), tmp_path, "passives")
    assert spice.value(text, "cbyp") == pytest.approx(2e-3 * 75e-6 * 75e-6, rel=1e-4)
    assert spice.value(text, "rbyp") == pytest.approx(100 * 0.2 / 40, rel=1e-4)
    assert spice.value(text, "rq") == pytest.approx(100 * 1.68 / 2, rel=1e-4)
    # the pad at 0 V reverses the upper diode by the supply and leaves the lower one at zero bias
    esd = 30e-15 / math.sqrt(1 + 1.8 / 0.7) + 20e-15
    assert spice.value(text, "c_esd_in") == pytest.approx(esd, rel=1e-3)
    assert spice.value(text, "c_esd_out") == pytest.approx(esd, rel=1e-3)


# PARAMETERS FROM THE RUNS

def synthetic_runs():
    unit = {"ic": 50e-6, "ib": 0.1e-6, "gm": 50e-6 / (1.02 * 0.025865), "vbe": 0.77, "cbe": 3e-15, "cbex": 0.0,
            "cbc": 0.4e-15, "cbcx": 0.0, "cbep": 0.9e-15, "cbcp": 1.2e-15, "gx": 1 / 80}
    values = {f"q1_{name}": value for name, value in unit.items()}
    values.update({f"q2_{name}": value * (16 if name in ("ic", "ib", "gm") else 1) for name, value in unit.items()})
    values.update({"q1_cbe_low": 2.5e-15, "q1_gm_low": unit["gm"] / 2, "ic_q1": 5e-3, "v_ed": 0.3015,
                   "v_vb": 1.2, "v_b1": 1.175, "v_vcas": 1.6})
    card = {"rbx": 20.0, "re": 28.0, "rbp": 22.0, "xrb": 0.0, "xre": 0.0, "cbeo": 0.2e-15, "cbco": 0.6e-15}
    passives = {"cin": 8e-12, "cex": 0.1e-12, "cbyp": 8e-12, "ct": 3.4e-12, "cout": 1.3e-12, "rbyp": 3.0, "rq": 250.0,
                "c_esd_in": 50e-15, "c_esd_out": 45e-15}
    plain = {"lsh": 15e-9, "lg": 5.4e-9, "ls": 0.35e-9, "ld": 1e-9, "cw_in": 15e-15, "cw_out": 15e-15, "cw_ed": 10e-15, "rwed": 0.05}
    wires = {name: 0.0 for name in model.WIRE_PARAMETERS.values()}
    return values, card, passives, plain, wires


def test_parameters_split_cbe_and_scale_to_the_array():
    values, card, passives, plain, wires = synthetic_runs()
    result = model.parameters(values, card, passives, plain, wires, 27.0, 1.8, 2e-6 * 25, 48.0)
    gm = values["q1_gm"]
    assert result["tf"] == pytest.approx(0.5e-15 / (gm / 2))
    assert result["cje"] == pytest.approx((3e-15 - result["tf"] * gm) * 100)
    assert result["nf"] == pytest.approx(1.02, rel=1e-3)
    assert result["beta"] == pytest.approx(500)
    assert result["rb"] == pytest.approx(1.0)
    assert result["iu"] == pytest.approx(2e-6)
    assert result["cbeo"] == pytest.approx(20e-15)
    assert result["cbco"] == pytest.approx(60e-15)
    assert result["cbe2"] == pytest.approx((3e-15 + 0.2e-15) * 6)
    assert result["cbc2"] == pytest.approx((0.4e-15 + 0.9e-15 + 0.6e-15) * 6)
    assert result["cbyp"] == pytest.approx(168e-12)
    assert result["rbyp"] == pytest.approx(3.0)
    assert result["c_esd_in"] == pytest.approx(50e-15)
    assert result["c_esd_out"] == pytest.approx(45e-15)
    assert "rsh" not in result
    assert result["rfeed"] == pytest.approx(0.025 / 10e-6)
    assert result["rdeg"] == pytest.approx(0.3015 / 5.01e-3)


def test_parameters_refuse_a_transistor_that_is_off():
    values, card, passives, plain, wires = synthetic_runs()
    values["q2_ic"] = 0.0
    with pytest.raises(model.ModelError):
        model.parameters(values, card, passives, plain, wires, 27.0, 1.8, 5e-5, 48.0)


@pytest.mark.parametrize("key, value", [("rbyp", 0.0), ("c_esd_in", float("nan")), ("cbyp", -8e-12), ("c_esd_out", math.inf)])
def test_parameters_refuse_a_garbled_passive(key, value):
    values, card, passives, plain, wires = synthetic_runs()
    passives[key] = value
    with pytest.raises(model.ModelError, match=key):
        model.parameters(values, card, passives, plain, wires, 27.0, 1.8, 5e-5, 48.0)


def test_parameters_need_every_passive():
    values, card, passives, plain, wires = synthetic_runs()
    del passives["c_esd_out"]
    with pytest.raises(model.ModelError, match="c_esd_out"):
        model.parameters(values, card, passives, plain, wires, 27.0, 1.8, 5e-5, 48.0)


def test_unit_counts_follow_the_circuit():
    lna = (ROOT / "circuits/lna.sp").read_text()
    mirror = (ROOT / "circuits/bias_mirror.sp").read_text()
    top = (ROOT / "circuits/ganmatch.sp").read_text()
    assert len(re.findall(r"^xq2_\d+\s", lna, re.MULTILINE)) == model.Q2_UNITS
    assert design.Q1_UNITS / len(re.findall(r"^xqref\d+\s", mirror, re.MULTILINE | re.IGNORECASE)) == model.MIRROR_RATIO
    assert len(re.findall(r"^xcbyp_\d+\s", top, re.MULTILINE)) == model.CAPACITORS["cbyp"][1]


def test_reference_currents_are_read_by_code():
    text = "\n".join(f"ic_reference_{code} = {1e-3 * (code + 1)}" for code in reversed(range(model.CODES)))
    currents = model.reference_currents(text)
    assert currents[0] == 1e-3 and currents[31] == pytest.approx(32e-3)


def test_a_missing_reference_current_is_refused():
    text = "\n".join(f"ic_reference_{code} = 1e-3" for code in range(model.CODES) if code != 17)
    with pytest.raises(spice.SpiceError, match="ic_reference_17"):
        model.reference_currents(text)

