import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import record_sfdr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sfdr" / "out"


def test_record_puts_both_figures_side_by_side(tmp_path):
    path = record_sfdr.record(CASES, tmp_path, "make sfdr")
    text = path.read_text()
    assert path.name == "tt.txt"
    assert "reltol 1e-05" in text and "bin 31" in text
    assert "transistor_sfdr_db = 106.3" in text
    assert "model_sfdr_db = 106.8" in text
    assert "difference_db = -0.5" in text


def broken(tmp_path, name, text):
    out = tmp_path / "out"
    shutil.copytree(CASES, out)
    (out / name).write_text(text)
    return out


@pytest.mark.parametrize("name, text, message", [
    ("spec/sfdr_record/tt/post.log", "sfdr_record_post: the run holds 40 samples\n", "no figure"),
    ("spec/model/tt/command.log", "sfdr_short_db = 106.8\ntone_short_mhz = 4.84375\ntone_amplitude_v = 0.999x\n", "cannot read"),
    ("spec/model/tt/command.log", "sfdr_short_db = 106.8\ntone_short_mhz = 4.99\ntone_amplitude_v = 0.999\n", "not the model's"),
])
def test_missing_or_garbled_run_fails(tmp_path, name, text, message):
    with pytest.raises(ValueError, match=message):
        record_sfdr.record(broken(tmp_path, name, text), tmp_path / "runs", "make sfdr")


def test_missing_bench_fails(tmp_path):
    out = tmp_path / "out"
    shutil.copytree(CASES, out)
    shutil.rmtree(out / "spec" / "model")
    with pytest.raises(ValueError, match="did not run"):
        record_sfdr.record(out, tmp_path / "runs", "make sfdr")
