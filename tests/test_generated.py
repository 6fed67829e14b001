import shutil
from pathlib import Path

from circuits import generate

ROOT = Path(__file__).resolve().parent.parent


def test_committed_files_match_generator():
    assert generate.check(ROOT) == []
    for path, text in generate.texts().items():
        assert (ROOT / path).read_bytes() == text.encode(), path


def test_check_reports_damaged_file(tmp_path):
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    damaged = tmp_path / "circuits" / "trim_dac.sp"
    damaged.write_text(damaged.read_text().replace("w=8u", "w=9u", 1))

    assert generate.check(tmp_path) == ["circuits/trim_dac.sp"]
