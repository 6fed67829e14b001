import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import bank  # noqa: E402


def grover_bar(length_um, width_um, thickness_um):
    """Grover's self inductance of a straight bar (H), lengths in um."""
    length = length_um * 1e-6
    across = (width_um + thickness_um) * 1e-6
    return 2e-7 * length * (math.log(2 * length / across) + 0.5 + 0.2235 * across / length)


def test_a_long_thin_bar_reads_grovers_formula():
    # one filament of a 1 mm by 10 um bar: 1.14 nH
    bar = [bank.Piece("bar", 0, 10, 0, 1000)]
    found = bank.inductance(bar, thickness=1, width=10)
    assert found == pytest.approx(grover_bar(1000, 10, 1), rel=0.01)
    assert found == pytest.approx(1.141e-9, rel=0.01)


def test_filaments_agree_with_the_whole_bar():
    # splitting a bar into filaments leaves its inductance within a few percent
    bar = [bank.Piece("bar", 0, 40, 0, 1000)]
    assert bank.inductance(bar, thickness=1, width=5) == pytest.approx(grover_bar(1000, 40, 1), rel=0.03)


def test_two_bars_in_series_add_their_mutual():
    # collinear halves in series exceed twice one half, and sum to the whole bar
    half = bank.inductance([bank.Piece("one", 0, 10, 0, 500)], thickness=1, width=10)
    whole = bank.inductance([bank.Piece("one", 0, 10, 0, 500), bank.Piece("two", 0, 10, 500, 1000)],
                            thickness=1, width=10)
    assert whole > 2 * half
    assert whole == pytest.approx(grover_bar(1000, 10, 1), rel=0.01)


def test_parallel_straps_share_the_current():
    # two equal straps far apart in parallel carry half the inductance of one
    one = bank.inductance([bank.Piece("a", 0, 10, 0, 200)], thickness=1, width=10)
    two = bank.inductance([bank.Piece("a", 0, 10, 0, 200), bank.Piece("b", 5000, 5010, 0, 200)],
                          thickness=1, width=10)
    assert two == pytest.approx(one / 2, rel=0.05)
    assert two < one


def test_a_wider_path_has_less_inductance():
    narrow = bank.inductance([bank.Piece("a", 0, 20, 0, 300)])
    wide = bank.inductance([bank.Piece("a", 0, 200, 0, 300)])
    assert wide < narrow


def test_an_inverted_rectangle_is_refused():
    with pytest.raises(ValueError, match="inverted"):
        bank.Piece("bad", 10, 0, 0, 100)


def test_a_piece_whose_width_changes_is_refused():
    # a strap covering only part of the bank's height has to be split
    with pytest.raises(ValueError, match="split it"):
        bank.inductance([bank.Piece("tall", 0, 10, 0, 200), bank.Piece("short", 20, 30, 0, 100)])


def test_the_floorplan_holds_the_netlists_bank():
    pieces, pads, plates = bank.floorplan()
    netlist = (ROOT / "circuits/ganmatch.sp").read_text()
    assert len(plates) == len(re.findall(r"^xcbyp_\d+ ed_byp vssrf cap_cmim w=75u l=75u", netlist, re.MULTILINE))
    assert [port for port, _ in pads] == ["VSSRF", "VSSRF", "RFIN", "VSSRF", "VSSRF"]


def test_the_netlist_carries_the_estimate():
    pieces, _, _ = bank.floorplan()
    estimate_ph = bank.inductance(pieces) * 1e12
    netlist = (ROOT / "circuits/ganmatch.sp").read_text()
    match = re.search(r"^lbank ed_bank ed_rt (\d+)p", netlist, re.MULTILINE)
    assert match, "circuits/ganmatch.sp has no lbank"
    assert int(match.group(1)) == round(estimate_ph)
