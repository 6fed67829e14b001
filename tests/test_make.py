import os
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZE_CASES = tomllib.loads((ROOT / "tests" / "cases" / "make_size.toml").read_text())["case"]
# a parent make hands its own variables down through these
MAKE_STATE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def make(*words, environment=None):
    clean = {name: value for name, value in os.environ.items() if name not in MAKE_STATE + ("BETA", "RS", "F", "LS")}
    clean.update(environment or {})
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True, env=clean)


def test_size_cases_are_well_formed():
    names = [case["name"] for case in SIZE_CASES]
    assert len(names) == len(set(names))
    for case in SIZE_CASES:
        assert case["status"] in (0, 2), case["name"]
        assert ("output" in case) == (case["status"] == 0), case["name"]
        assert ("message" in case) == (case["status"] == 2), case["name"]


@pytest.mark.parametrize("case", SIZE_CASES, ids=[case["name"] for case in SIZE_CASES])
def test_size_case(case):
    result = make("size", *case["words"], environment=case.get("environment"))
    assert result.returncode == case["status"], result.stderr
    if case["status"] == 0:
        lines = result.stdout.splitlines()
        for line in case["output"]:
            assert line in lines
    else:
        assert result.stdout == ""
        assert result.stderr.splitlines()[0].startswith(case["message"]), result.stderr


@pytest.mark.parametrize("words, message", [
    (["-n", "sim"], "CORNER is missing"),
    (["-n", "sim", "CORNER=typical"], "CORNER=typical is not one of"),
    (["-n", "mount"], "CORNER is missing"),
    (["-n", "stability"], "CORNER is missing"),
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


@pytest.fixture
def stand_in(tmp_path):
    """A signoff on PATH that only says how it was called, and fails at slow_hot."""
    command = tmp_path / "signoff"
    command.write_text('#!/bin/sh\necho "called $*"\ncase "$*" in *slow_hot*) exit 1;; esac\n')
    command.chmod(0o755)
    return {"PATH": f"{tmp_path}:{os.environ['PATH']}"}


@pytest.mark.parametrize("target, bench, corners", [
    ("sim", "lna_sp", ["CORNER=fast", "fast_hot", "fast_cold"]),
    ("trim", "trim", ["CORNER=tt", "tt"]),
    ("whole", "whole", ["CORNER=fast_cold", "fast_cold"]),
    ("startup", "startup", ["CORNER=tt", "tt"]),
    ("line", "line", ["CORNER=fast", "fast_hot", "fast_cold"]),
    ("mount", "mount", ["CORNER=fast", "fast_hot", "fast_cold"]),
    ("stability", "mount_stability", ["CORNER=slow_cold", "slow_cold"]),
    ("testmode", "testmode", [None, "tt"]),
])
def test_each_corner_is_announced_before_its_run(stand_in, target, bench, corners):
    words = ["-o", "build", target] + ([corners[0]] if corners[0] else [])
    result = make(*words, environment=stand_in)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = corners[1:]
    assert len(lines) == 2 * len(names)
    for index, name in enumerate(names):
        announced, called = lines[2 * index], lines[2 * index + 1]
        assert announced.startswith(f"== corner {index + 1} of {len(names)} at ")
        assert announced.endswith(f": signoff sim signoff/ganmatch.toml {bench} --corner {name}")
        assert called == f"called sim signoff/ganmatch.toml {bench} --corner {name}"


def test_failed_corner_stops_the_rest(stand_in):
    result = make("-o", "build", "trim", "CORNER=all", environment=stand_in)
    assert result.returncode != 0
    called = [line.split()[-1] for line in result.stdout.splitlines() if line.startswith("called")]
    assert called == ["tt", "slow_cold", "slow_hot"]
