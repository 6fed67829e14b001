import re

import pytest

from ganmatch import design, spice, testbench, trim, trim_bench

TARGET = trim.search_conditions()["target"]


def stand_in(tmp_path, units, search=trim.SEARCH):
    """The shared search on a stand-in whose pin current is (48 + code) DAC units, the
    target lying at the given number of units, at a corner of 85 C and 1.71 V."""
    unit = TARGET / units
    deck = "\n".join([
        "* trim search stand-in",
        ".temp 85",
        "vvdda vdda 0 dc 1.71",
        "vvddd vddd 0 dc 1.08",
        "vcode code 0 dc 16",
        "rcode code 0 1k",
        "vpath path 0 dc 0",
        "rpath path 0 1k",
        "vdump dump 0 dc 0",
        "rdump dump 0 1k",
        "vforce force 0 dc 0",
        f"bpin force 0 i = (48 + v(code)) * {unit / 50:.9g} * (v(path) > 1) * (v(dump) > 1)",
        trim.include_line(search),
        ".control",
        "let after_vdda = @vvdda[dc]",
        "let after_code = @vcode[dc]",
        "let after_path = @vpath[dc]",
        "echo \"after_vdda = $&after_vdda\"",
        "echo \"after_code = $&after_code\"",
        "echo \"after_path = $&after_path\"",
        "echo \"after_temp = $temp\"",
        ".endc",
        ".end",
        "",
    ])
    return spice.values(spice.run(deck, tmp_path, "search", minutes=1))


@pytest.mark.parametrize("units, code", [(64.4, 16), (64.6, 17), (70.0, 22), (48.2, 0), (78.9, 31)])
def test_search_finds_the_nearest_code(tmp_path, units, code):
    assert stand_in(tmp_path, units)["code"] == code


@pytest.mark.parametrize("units, code", [(10.0, 0), (200.0, 31)])
def test_search_stops_at_the_ends(tmp_path, units, code):
    assert stand_in(tmp_path, units)["code"] == code


def test_search_leaves_the_corner_as_it_found_it(tmp_path):
    found = stand_in(tmp_path, 70.0)
    assert found["after_vdda"] == pytest.approx(1.71)
    assert found["after_temp"] == pytest.approx(85)
    assert found["after_path"] == 0
    assert found["after_code"] == found["code"] == 22


def test_search_without_its_target_is_an_error(tmp_path):
    garbled = tmp_path / "garbled.inc"
    garbled.write_text(trim.SEARCH.read_text().replace("set target = ", "set tar_get = "))
    with pytest.raises(spice.SpiceError, match="target: no such variable"):
        stand_in(tmp_path, 70.0, garbled)


def test_target_is_make_sizes_current():
    assert TARGET == pytest.approx(design.target_current_27c(), rel=1e-6)
    printed = re.search(r"set target = (\S+)", trim.SEARCH.read_text()).group(1)
    assert float(printed) == TARGET


def test_trim_bench_runs_the_shared_search(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt lna b1 e1 ed c2 vcas b3 vcas_t c4 vss casc rep re3_01\n"
                       + "\n".join(f"xq1_{index:03d} casc b1 e1 vss npn13G2" for index in range(1, 101))
                       + "\n.ends lna\n")
    corner = {"corner": "tt", "header": header, "netlist": netlist, "vdd": 1.8, "temp": 27.0, "vddd": 1.2}
    deck = testbench.deck(corner, "trim", trim_bench.control(corner), search=True)
    assert deck.count(trim.include_line()) == 1
    assert deck.index(trim.include_line()) < deck.index(".control")
    assert "set target" not in deck


def test_search_conditions_come_from_its_file():
    found = trim.search_conditions()
    assert found == {"vdda": 1.8, "atest": 1.5, "temp": 27.0, "target": TARGET, "first_code": 16}


def test_search_conditions_need_every_setting(tmp_path):
    garbled = tmp_path / "search.inc"
    garbled.write_text(trim.SEARCH.read_text().replace("alter @vforce[dc] = 1.5", "").replace("option temp = 27", ""))
    with pytest.raises(ValueError, match="atest, temp"):
        trim.search_conditions(garbled)


def test_search_conditions_need_the_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        trim.search_conditions(tmp_path / "missing.inc")


def test_description_names_both_figures():
    lines = trim.describe([1.71, 1.8, 1.89], 1.8)
    assert lines[0] == "code search in test mode at 27 C, VDDA 1.80 V and ATEST 1.5 V, from the reset code 16"
    assert lines[1].startswith("ic_error_pct is the largest") and lines[1].endswith("VDDA 1.71, 1.80, 1.89 V")
    assert lines[2].startswith("ic_deviation_pct is the signed") and lines[2].endswith("VDDA 1.80 V")
    # no line reads as a figure
    assert all(" = " not in line for line in lines)


def test_startup_judges_its_held_state_by_the_same_target():
    text = (trim.ROOT / "benches" / "startup.sp").read_text()
    found = re.search(r"^let iref_design = (\S+) / 25 \* \(\$temp \+ 273\.15\) / 300\.15$", text, re.MULTILINE)
    assert found and float(found.group(1)) == TARGET
