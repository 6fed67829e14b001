import math
import re
from pathlib import Path

import pytest

from ganmatch import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ratings.sp"

# ngspice's own constants, for the thermal voltage at 27 C
VT_27 = 1.38064852e-23 * 300.15 / 1.6021766208e-19


def section(first, last, what, command, deck=DECK):
    """The lines of a deck from a first line up to a last one, refused unless a line
    between them starts with the regular expression command."""
    text = Path(deck).read_text()
    start = re.search(first, text, re.MULTILINE)
    stop = re.search(last, text, re.MULTILINE)
    if not start or not stop or stop.start() < start.start():
        raise AssertionError(f"{deck} has no {what}")
    lines = text[start.start():stop.start()]
    if not re.search(rf"^\s*{command}", lines, re.MULTILINE):
        raise AssertionError(f"{deck} has no {what}")
    return lines


def sweep_lines(deck=DECK):
    return section(r"^\* VCE SWEEPS$", r"^\* PAD DIODES$", "VDDA and ATEST sweeps", r"dc\b", deck)


def diode_lines(deck=DECK):
    netlist = section(r"^\* PAD DIODES ON THEIR OWN$", r"^\.include benches/search\.inc", "pad diodes", r"xdio_\w+ ", deck)
    control = section(r"^\* PAD DIODES$", r"^\* OPERATING POINTS$", "diode sweep", r"dc\b", deck)
    return netlist, control


def operating_lines(deck=DECK):
    return section(r"^\* OPERATING POINTS$", r"^\* LOGIC SUPPLY OFF$", "operating points", r"op\b", deck)


def supply_off_lines(deck=DECK):
    return section(r"^\* LOGIC SUPPLY OFF$", r"^\.endc", "VDDD-off runs", r"tran\b", deck)


# TOY PART
# Every collector and emitter that the sweeps read is a fixed fraction of VDDA,
# of ATEST or of PATH_EN, so each VCE is a straight line with a known crossing.
# QB's VCE is 0.6 VDDA + 0.1 PATH_EN and Q4's 0.8 ATEST - 0.1 VDDA. In mode 01
# ATEST is loaded by 1 kohm behind the tester's 100 ohm, so the pad and the force
# differ.
TOY = """
.subckt toy_ref vdda path vbp
bnb nb 0 v = NB_GAIN * v(vdda)
bne ne 0 v = 0.1 * v(vdda)
bvbp vbp 0 v = 0.7 * v(vdda) + 0.1 * v(path)
.ends
.subckt toy_core vdda atest e1 c2 c4
bcasc casc 0 v = 0.2 * v(vdda)
be1 e1 0 v = 0.05 * v(vdda)
bc2 c2 0 v = 0.5 * v(vdda)
brep rep 0 v = 0.1 * v(vdda)
bre3 re3 0 v = 0.05 * v(vdda)
bc4 c4 0 v = 0.8 * v(atest)
bvb vb 0 v = 0.3 * v(vdda)
bqe qref_emitter 0 v = 0.1 * v(vdda)
.ends
.subckt toy vdda atest path
xref vdda path vbp toy_ref
xcore vdda atest e1 c2 c4 toy_core
* shifters: path open, dump closed, code 5
bpon pon 0 v = 0
bpon_b pon_b 0 v = v(vdda)
bdon don 0 v = v(vdda)
bdon_b don_b 0 v = 0
bt0 t0 0 v = v(vdda)
bt1 t1 0 v = 0
bt2 t2 0 v = v(vdda)
bt3 t3 0 v = 0
bt4 t4 0 v = 0
.ends
vvdda vdda 0 dc 1.8
vvddd vddd 0 dc 1.2
vcode code 0 dc 16
rcode code 0 1k
vpath path_en 0 dc 0
vdump dump_n 0 dc 0
vforce force 0 dc 1.5
rforce force atest 100
xdut vdda atest path_en toy
rsupply vdda 0 1k
rlogic vddd 0 1g
* the pin takes current only in mode 01
batest atest 0 i = v(atest) / 1k * v(path_en) / 1.2
"""

# KNOWN DIODES
# The kit's pin order, VDD PAD VSS, with a plain junction from PAD to VDD and
# from VSS to PAD. The two differ, so that a swap shows.
DIODES = {"vdd": (1e-15, 1.0), "vss": (1e-14, 1.5)}
TOY_DIODES = """
.model dvdd d is=1e-15 n=1.0
.model dvss d is=1e-14 n=1.5
.subckt diodevdd_2kv vdd pad vss
d1 pad vdd dvdd
.ends
.subckt diodevss_2kv vdd pad vss
d1 vss pad dvss
.ends
"""


def run(tmp_path, lines, netlist=TOY, nb_gain=0.3):
    deck = "\n".join([
        "* toy part for the ratings deck",
        ".temp 27",
        netlist.replace("NB_GAIN", str(nb_gain)),
        ".control",
        "set corner_vdd = 1.8",
        "set corner_vddd = 1.2",
        "set best_code = 16",
        lines,
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, tmp_path, "toy", minutes=1)


def test_the_sweeps_find_the_first_device_at_bvceo(tmp_path):
    text = run(tmp_path, sweep_lines())
    found = spice.values(text)
    assert found["vdda_at_bvceo_mode00"] == pytest.approx(1.4 / 0.6, abs=1e-4)
    assert found["vdda_at_bvceo_mode01"] == pytest.approx((1.4 - 0.12) / 0.6, abs=1e-4)
    # the pad's voltage, not the force's 1.1 times it
    assert found["atest_at_bvceo"] == pytest.approx((1.4 + 0.18) / 0.8, abs=1e-4)
    first = dict(re.findall(r"^first at BVCEO in sweep (\d): (\w+)$", text, re.MULTILINE))
    assert first == {"1": "qb", "2": "qb", "3": "q4"}


def test_an_off_reference_voids_the_sweeps(tmp_path):
    with pytest.raises(spice.SpiceError, match="reference is off"):
        run(tmp_path, sweep_lines(), nb_gain=0.2)


def test_the_diodes_conduct_where_their_law_says(tmp_path):
    netlist, control = diode_lines()
    found = spice.values(run(tmp_path, control, TOY + TOY_DIODES + netlist))
    for name, (saturation, ideality) in DIODES.items():
        for unit, current in (("na", 1e-9), ("ua", 1e-6)):
            expected = ideality * VT_27 * math.log(1 + current / saturation)
            assert found[f"dio_{name}_v_1{unit}"] == pytest.approx(expected, abs=5e-4)


def test_the_operating_points_read_what_each_supply_delivers(tmp_path):
    found = spice.values(run(tmp_path, operating_lines()))
    assert found["idda_mode00_ma"] == pytest.approx(1.8, rel=1e-4)
    assert found["idda_mode01_ma"] == pytest.approx(1.8, rel=1e-4)
    assert found["iatest_mode00_ua"] == pytest.approx(0, abs=1e-3)
    assert found["iatest_mode01_ua"] == pytest.approx(1e6 * 1.5 / 1100, rel=1e-4)
    assert found["iddd_mode00_na"] == pytest.approx(1.2, rel=1e-4)


def test_vddd_off_reads_the_shifters_and_the_supplies(tmp_path):
    found = spice.values(run(tmp_path, supply_off_lines()))
    for prefix in ("vddd_off_op_", "vddd_off_"):
        assert found[prefix + "path_on"] == 0
        assert found[prefix + "dump_on"] == 1
        assert found[prefix + "code"] == 5
    assert found["idda_vddd_off_op_ma"] == pytest.approx(1.8, rel=1e-4)
    assert found["idda_vddd_off_ma"] == pytest.approx(1.8, rel=1e-3)
    assert found["iatest_vddd_off_ua"] == pytest.approx(0, abs=1e-3)


def test_a_deck_without_its_sweep_is_refused(tmp_path):
    garbled = tmp_path / "garbled.sp"
    text = DECK.read_text()
    garbled.write_text(re.sub(r"^\s*dc \$sources.*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(AssertionError, match="no VDDA and ATEST sweeps"):
        sweep_lines(garbled)
