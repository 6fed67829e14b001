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
