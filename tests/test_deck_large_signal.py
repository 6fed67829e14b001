import math
import re
from pathlib import Path

import pytest

from ganmatch import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/large_signal.sp"

# THERMAL VOLTAGE AT 27 C
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19

# CUBIC STAGE
# v = A x - B x^3 of the pad's voltage x, halved by the 50 ohm source and load.
# With 0.75 B / A = 100 per volt squared the gain falls as 1 - 10 P in milliwatts,
# and IIP3 is -10 dBm.
SLOPE = 20.0
CUBE = 8000 / 3


def control_lines(deck=DECK, first=r"^\* ESD CONDUCTION", last=r"^\.endc"):
    """The control lines of a deck from its ESD table (or another first line) up to
    the end of its control section (or another last line)."""
    text = Path(deck).read_text()
    start = re.search(first, text, re.MULTILINE)
    stop = re.search(last, text, re.MULTILINE)
    if not start or not stop or stop.start() < start.start():
        raise AssertionError(f"{deck} has no lines from {first} to {last}")
    return text[start.start():stop.start()]


def cubic(tmp_path, lines, base_gain=2.0, name="cubic"):
    """The lines run on the cubic stage. Q1's base is the pad times -base_gain and
    its emitter is grounded, and RFIN's pair are ideal diodes of 1e-16 A."""
    deck = "\n".join([
        "* cubic stage of 20 dB",
        ".temp 27",
        ".model ideal d is=1e-16 rs=10",
        ".subckt diodevdd_2kv vdd pad vss",
        "diodevdd_2kv pad vdd ideal",
        ".ends",
        ".subckt diodevss_2kv vdd pad vss",
        "diodevss_2kv vss pad ideal",
        ".ends",
        ".subckt probe rfin dvss dvdda",
        f"eb1 b1 0 rfin dvss {-base_gain}",
        "ve1 e1 0 dc 0",
        "xesd_in_p dvdda rfin dvss diodevdd_2kv",
        "xesd_in_n dvdda rfin dvss diodevss_2kv",
        ".ends",
        "vcode code 0 dc 0",
        "rcode code 0 1k",
        "vtone_low tone 0 dc 0 sin(0 0 2.44e9)",
        "vtone_high source tone dc 0 sin(0 0 2.45e9)",
        "rsource source rfin 50",
        "rterm rfin 0 50",
        "vdvss dvss 0 dc 0",
        "vdvdda dvdda 0 dc 1.8",
        # the cube as a product, because ngspice's ^ takes the magnitude of a negative base
        f"bstage drive 0 v = {SLOPE}*v(rfin) - {CUBE:.6f}*v(rfin)*v(rfin)*v(rfin)",
        "rdrive drive board_out 50",
        "rload board_out 0 50",
        "xdut rfin dvss dvdda probe",
        "vdio dio_fwd 0 dc 0",
        "edio dio_rev 0 0 dio_fwd 1",
        "xdio_vdd 0 dio_fwd 0 diodevdd_2kv",
        "xdio_vss 0 dio_rev 0 diodevss_2kv",
        ".control",
        "set best_code = 0",
        lines,
        ".endc",
        ".end",
        "",
    ])
    return spice.values(spice.run(deck, tmp_path, name, minutes=1))


def milliwatts(dbm):
    return 10 ** (dbm / 10)


def dbm(milliwatt):
    return 10 * math.log10(milliwatt)


def emf_dbm(emf):
    """Available power of a 50 ohm source of this peak EMF."""
    return dbm(emf ** 2 / 400 * 1e3)


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    return cubic(tmp_path_factory.mktemp("whole"), control_lines())


def test_small_signal_gain(whole):
    # The lowest step, -40 dBm, is 1e-4 mW into the stage. Linearize's interpolation
    # reads up to 0.04 dB low.
    assert whole["gain_power_dbm"] == -40
    assert whole["gain_db"] == pytest.approx(20 * math.log10(SLOPE / 2 * (1 - 1e-3)) - 0.02, abs=0.02)


def test_compression_point(whole):
    # 1 dB under the gain at -40 dBm
    target = 10 ** (-1 / 20) * (1 - 1e-3)
    expected = dbm((1 - target) / 10)
    assert whole["ip1db_dbm"] == pytest.approx(expected, abs=0.05)
    assert whole["op1db_dbm"] == pytest.approx(expected + whole["gain_db"] - 1, abs=0.05)


def test_intercept(whole):
    # each tone 10 mV at the pad: fundamental A x - 2.25 B x^3, product 0.75 B x^3
    tone = 0.01
    fundamental = SLOPE * tone - 2.25 * CUBE * tone ** 3
    product = 0.75 * CUBE * tone ** 3
    assert whole["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(fundamental / product), abs=0.1)
    assert whole["iip3_gain_db"] == pytest.approx(20 * math.log10(fundamental / 2 / tone) - 0.02, abs=0.02)


def test_diode_table(whole):
    one_microamp = THERMAL_V * math.log(1e-6 / 1e-16 + 1)
    assert whole["esd_vss_v_1ua"] == pytest.approx(one_microamp, abs=1e-3)
    assert whole["esd_vdd_v_1ua"] == pytest.approx(one_microamp, abs=1e-3)


def test_peaks_at_the_top(whole):
    # the pad carries half the EMF, and Q1's base twice the pad
    for top in (4, 6):
        pad = math.sqrt(0.4 * milliwatts(top)) / 2
        assert whole[f"pad_peak_{top}dbm_v"] == pytest.approx(pad, rel=2e-3)
        assert whole[f"vbe_forward_{top}dbm_v"] == pytest.approx(2 * pad, rel=2e-3)
        assert whole[f"vbe_reverse_{top}dbm_v"] == pytest.approx(2 * pad, rel=2e-3)
        current = 1e-16 * math.exp(pad / THERMAL_V)
        assert whole[f"esd_current_{top}dbm_a"] == pytest.approx(current, rel=0.1)


def test_rating_by_the_base(whole):
    # Q1's reverse peak is the EMF, so BVEBO is met at 1 V of EMF
    diode = emf_dbm(2 * THERMAL_V * math.log(1e-6 / 1e-16 + 1))
    assert whole["rating_vbe_dbm"] == pytest.approx(emf_dbm(1.0), abs=0.03)
    assert whole["rating_esd_dbm"] == pytest.approx(diode, abs=0.03)
    assert whole["rating_dbm"] == whole["rating_vbe_dbm"]
    assert whole["rating_limit"] == 1


def test_rating_by_the_diode(tmp_path):
    # with the base at 1.5 times the pad BVEBO lies beyond +6 dBm
    found = cubic(tmp_path, control_lines(), base_gain=1.5)
    diode = emf_dbm(2 * THERMAL_V * math.log(1e-6 / 1e-16 + 1))
    assert "rating_vbe_dbm" not in found
    assert found["rating_dbm"] == pytest.approx(diode, abs=0.03)
    assert found["rating_limit"] == 2


def test_a_short_transient_ends_the_sweep(tmp_path):
    # a step that stops at 22 ns, short of its window, must not leave the last step's peaks
    lines = control_lines()
    tran = "tran $sample $t_stop $lead $step_limit"
    assert tran in lines, "the sweep's transient has moved"
    with pytest.raises(spice.SpiceError, match="transient at -40 dBm stopped"):
        cubic(tmp_path, lines.replace(tran, "tran $sample 22n $lead $step_limit"), name="short")


def figures(tmp_path, powers, gains, name):
    """The deck's figure lines on a made-up sweep, far from every rating limit."""
    count = len(powers)
    lists = "\n".join([
        f"set powers = ( {' '.join(str(power) for power in powers)} )",
        f"set gains = ( {' '.join(str(gain) for gain in gains)} )",
        f"set vbe_forward = ( {' '.join(['0.1'] * count)} )",
        f"set vbe_reverse = ( {' '.join(['0.1'] * count)} )",
        f"set pad_peaks = ( {' '.join(['0.1'] * count)} )",
        f"set esd_margins = ( {' '.join(['-0.5'] * count)} )",
        f"set esd_currents = ( {' '.join(['1e-12'] * count)} )",
        "set bvebo = 1.0",
        "set last = $#powers",
    ])
    lines = control_lines(first=r"^\* SMALL-SIGNAL GAIN")
    # batch mode wants one analysis
    deck = "\n".join(["* figures alone", "r1 a 0 1", ".control", "op", lists, lines, ".endc", ".end", ""])
    return spice.values(spice.run(deck, tmp_path, name, minutes=1))


@pytest.mark.parametrize("powers, gains, expected", [
    # 0.2 and 1.6 dB down, 1 dB apart: four sevenths of the way
    ([-40, -30, -22, -21, -19], [20.0, 20.0, 19.8, 18.4, 17.0], -22 + 4 / 7),
    # 0.9 and 1.3 dB down, a fine step then a coarse one: a quarter of the way
    ([-40, -30, -21, -20, -18], [20.0, 19.95, 19.5, 19.1, 18.7], -20 + 2 * 0.25),
    # gain expansion before the drop
    ([-40, -30, -28, -26], [20.0, 20.3, 19.5, 18.0], -28 + 2 / 3),
])
def test_compression_is_interpolated(tmp_path, powers, gains, expected):
    found = figures(tmp_path, powers, gains, "interpolation")
    assert found["ip1db_dbm"] == pytest.approx(expected, abs=1e-3)
    assert found["op1db_dbm"] == pytest.approx(expected + gains[0] - 1, abs=1e-3)
    assert found["rating_dbm"] == powers[-1] and found["rating_limit"] == 0


def test_no_compression_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="within 1 dB"):
        figures(tmp_path, [-40, -30, -20, 6], [20.0, 20.0, 19.5, 19.2], "flat")


def test_a_deck_without_its_sweep_is_refused(tmp_path):
    text = DECK.read_text()
    sweep = re.search(r"^while \$power le 6\n.*?^end\n", text, re.MULTILINE | re.DOTALL)
    assert sweep, "the deck's sweep loop has moved"
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text[:sweep.start()] + text[sweep.end():])
    with pytest.raises(spice.SpiceError, match="power sweep left 0 steps"):
        cubic(tmp_path, control_lines(garbled), name="garbled")
    with pytest.raises(AssertionError, match="no lines from"):
        control_lines(garbled, first=r"^while \$power")
