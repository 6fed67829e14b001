import math
import subprocess
import sys
from pathlib import Path

import pytest

from ganmatch import size

ROOT = Path(__file__).resolve().parent.parent

# Noise Matching, section on the CE stage with series source impedance:
# NF at rb << Rs against beta, and at beta = 100 against rb/Rs (truncated to 0.01 dB).
TABLE_BETA = [(10, 1.19), (50, 0.57), (100, 0.41)]
TABLE_RB = [(2, 5.18), (1, 3.42), (0.5, 2.17), (0.1, 0.82)]


def truncated(value):
    return math.floor(value * 100 + 1e-9) / 100


@pytest.mark.parametrize("beta, table", TABLE_BETA)
def test_table_against_beta(beta, table):
    value = size.noise_figure_db(1e-6, 50.0, beta)
    assert truncated(value) == pytest.approx(table, abs=1e-9)
    assert abs(value - table) < 0.01


@pytest.mark.parametrize("ratio, table", TABLE_RB)
def test_table_against_rb(ratio, table):
    value = size.noise_figure_db(ratio * 50.0, 50.0, 100)
    assert truncated(value) == pytest.approx(table, abs=1e-9)
    assert abs(value - table) < 0.01


def test_re_opt_known_answer():
    # rb + Rs = 100 ohm, no coil, beta 100: re(opt) = 10 ohm
    assert size.re_opt(50.0, 50.0, 100, 2.45e9, 0.0) == pytest.approx(10.0)
    # the coil term adds in quadrature: 2 pi f Ls = 100 ohm gives sqrt(2) times
    ls = 100.0 / (2 * math.pi * 2.45e9)
    assert size.re_opt(50.0, 50.0, 100, 2.45e9, ls) == pytest.approx(10.0 * math.sqrt(2))


def test_current_is_vt_over_re_opt():
    current = size.optimum_current(50.0, 50.0, 100, 2.45e9, 0.0, temp_c=27.0)
    assert current == pytest.approx(size.thermal_voltage(27.0) / 10.0)
    assert size.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_emitter_count_rounds_to_replica_ratio():
    assert size.emitter_count(108.0, 50.0) == 100
    assert size.emitter_count(300.0, 50.0) == 100
    assert size.emitter_count(600.0, 50.0) == 200
    assert size.emitter_count(4.0, 50.0) == 100


def test_card_reads_unit_base_resistance(tmp_path):
    card = tmp_path / "card.lib"
    card.write_text(".subckt npn13G2 c b e bn\n+ rbx = '10*(4/Nx)**1*vbic_rbx'\n+ rbi = '20*(4/Nx)**1*vbic_rbx'\n.ends npn13G2\n")
    assert size.unit_base_resistance(card) == pytest.approx(120.0)


def test_card_without_rbi_fails(tmp_path):
    card = tmp_path / "card.lib"
    card.write_text(".subckt npn13G2 c b e bn\n+ rbx = '10*(4/Nx)'\n.ends npn13G2\n")
    with pytest.raises(size.SizeError):
        size.unit_base_resistance(card)


def test_missing_card_fails(tmp_path):
    with pytest.raises(size.SizeError):
        size.unit_base_resistance(tmp_path / "nokit.lib")


def run(*args):
    return subprocess.run([sys.executable, "-m", "ganmatch.size", *args], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_count_and_current():
    result = run("--beta", "100", "--rs", "50", "--f", "2.45e9", "--ls", "0.2e-9")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(lines["emitters"]) == 100
    assert int(lines["replica_units"]) == 2
    assert float(lines["ic_ma"]) == pytest.approx(5.05, abs=0.02)


@pytest.mark.parametrize("args", [
    ["--beta", "100", "--rs", "50"],
    ["--beta", "abc", "--rs", "50", "--f", "2.45e9"],
    ["--beta", "-100", "--rs", "50", "--f", "2.45e9"],
    ["--beta", "100", "--rs", "0", "--f", "2.45e9"],
    ["--beta", "100", "--rs", "50", "--f", "nan"],
    ["--beta", "100", "--rs", "50", "--f", "2.45e9", "--card", "/nonexistent/nokit.lib"],
])
def test_bad_arguments_fail(args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stderr.strip()


@pytest.mark.parametrize("name, text, value", [
    ("BETA", "100", 100.0),
    ("BETA", " 10 ", 10.0),
    ("RS", "200", 200.0),
    ("F", "2.45e9", 2.45e9),
    ("LS", "0.3e-9", 0.3e-9),
])
def test_checked_reads_plain_numbers(name, text, value):
    assert size.checked(name, text) == pytest.approx(value)


@pytest.mark.parametrize("text, value", [("0.3n", 0.3e-9), ("300p", 0.3e-9), ("1N", 1e-9), ("3e-10", 0.3e-9)])
def test_checked_reads_coil_suffixes(text, value):
    assert size.checked("LS", text, suffixes=True) == pytest.approx(value)


@pytest.mark.parametrize("name, text, suffixes", [
    ("BETA", "9.99", False),
    ("BETA", "1e300", False),
    ("RS", "1e-300", False),
    ("RS", "-50", False),
    ("F", "2.45", False),
    ("F", "inf", False),
    ("F", "", False),
    ("LS", "0.3n", False),
    ("LS", "1", True),
    ("LS", "1u", True),
    ("LS", "n", True),
])
def test_checked_refuses(name, text, suffixes):
    with pytest.raises(size.SizeError, match=name):
        size.checked(name, text, suffixes)


def test_circuit_coil_outside_the_range_fails(tmp_path, monkeypatch, capsys):
    circuit = tmp_path / "ganmatch.sp"
    circuit.write_text("xls e1 re coil l=0.3\n")
    monkeypatch.setattr(size, "CIRCUIT", circuit)
    assert size.main(["--beta", "100", "--rs", "50", "--f", "2.45e9"]) == 2
    assert capsys.readouterr().err.startswith("make size: LS = 0.3 in ganmatch.sp is outside")
