import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CASES = sorted((ROOT / "tests" / "cases").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS + CASES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.name)
def test_fault_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", CASES, ids=lambda path: path.name)
def test_case_says_it_is_no_fault(patch):
    assert patch.read_text().startswith("Schematic case, not a fault")
