import subprocess

import pytest

from ganmatch import spice, trim

UNIT = 2e-6  # pin current times 50 for each DAC unit in the stand-in


def search(tmp_path, target, lines=trim.search_lines):
    """The search on a stand-in whose pin current is (48 + code) units."""
    deck = "\n".join([
        "* trim search stand-in",
        "vcode code 0 dc 16",
        "rcode code 0 1k",
        "vpath path 0 0",
        "vdump dump 0 0",
        "vvdda vdda 0 1.8",
        "vforce force 0 dc 1.5",
        f"bpin force 0 i = (48 + v(code)) * {UNIT / 50:g}",
        ".control",
        *lines(target, 1.2),
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return int(spice.value(result.stdout + result.stderr, "best"))


@pytest.mark.parametrize("units, code", [(64.4, 16), (64.6, 17), (70.0, 22), (48.2, 0), (78.9, 31)])
def test_search_finds_the_nearest_code(tmp_path, units, code):
    assert search(tmp_path, units * UNIT) == code


@pytest.mark.parametrize("units, code", [(10.0, 0), (200.0, 31)])
def test_search_stops_at_the_ends(tmp_path, units, code):
    assert search(tmp_path, units * UNIT) == code


@pytest.mark.parametrize("units", [55.3, 63.7, 72.3])
def test_search_agrees_with_the_sweep(tmp_path, units):
    assert search(tmp_path, units * UNIT) == search(tmp_path, units * UNIT, trim.sweep_lines)


def test_search_conditions_come_from_its_lines():
    found = trim.search_conditions(1.2)
    assert found == {"vdda": 1.8, "atest": 1.5, "temp": 27.0, "first_code": 16}


def test_description_names_both_figures():
    lines = trim.describe(1.2, [1.71, 1.8, 1.89], 1.8)
    assert lines[0] == "code search in test mode at 27 C, VDDA 1.80 V and ATEST 1.5 V, from the reset code 16"
    assert lines[1].startswith("ic_error_pct is the largest") and lines[1].endswith("VDDA 1.71, 1.80, 1.89 V")
    assert lines[2].startswith("ic_deviation_pct is the signed") and lines[2].endswith("VDDA 1.80 V")
    # no line reads as a figure
    assert all(" = " not in line for line in lines)


def test_search_conditions_need_every_setting(monkeypatch):
    monkeypatch.setattr(trim, "test_mode_lines", lambda vddd: ["alter @vvdda[dc] = 1.8"])
    with pytest.raises(ValueError, match="atest, temp"):
        trim.search_conditions(1.2)
