import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZE = {"BETA": "100", "RS": "50", "F": "2.45e9"}


def make(*words):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("missing", sorted(SIZE))
def test_size_fails_without_each_argument(missing):
    words = [f"{name}={value}" for name, value in SIZE.items() if name != missing]
    result = make("size", *words)
    assert result.returncode != 0
    assert f"{missing} is missing" in result.stderr
    assert "emitters" not in result.stdout


def test_size_prints_with_every_argument():
    result = make("size", *(f"{name}={value}" for name, value in SIZE.items()))
    assert result.returncode == 0, result.stderr
    assert "emitters = 100" in result.stdout


@pytest.mark.parametrize("words, message", [
    (["-n", "sim"], "CORNER is missing"),
    (["-n", "sim", "CORNER=typical"], "CORNER=typical is not one of"),
])
def test_corner_targets_need_a_corner(words, message):
    result = make(*words)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("words, message", [
    (["-n", "datasheet"], "RUN_NAME is missing"),
    (["-n", "case", "BENCH=trim", "CORNER=tt"], "CASE is missing"),
    (["-n", "case", "CASE=nosuchcase", "BENCH=trim", "CORNER=tt"], "no tests/cases/nosuchcase.patch"),
])
def test_argument_targets_fail_without_their_arguments(words, message):
    result = make(*words)
    assert result.returncode != 0
    assert message in result.stderr
