import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold.record import RecordError, check_run, read_record, verdict_line, write_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "record"
CONFIG = CASES / "demo.toml"
RUN = CASES / "finished" / "demo"


def test_finished_run_is_recorded_and_read_back(tmp_path):
    folder, report = check_run(CONFIG, RUN)
    write_record("signoff/demo.toml", folder, report, "0123456789abcdef", True, tmp_path)
    record = read_record("demo", tmp_path)
    assert (record.commit, record.dirty, record.verdict) == ("0123456789abcdef", True, "OPEN")
    assert record.run == "0123456 (dirty)"
    assert record.figures["demo.area_um2"] == pytest.approx(17695.38245)
    assert record.values.read_text() == (RUN / "spec" / "values.csv").read_text()
    assert record.table.is_file()


def test_verdict_line_counts_the_checks():
    report = json.loads((RUN / "report.json").read_text())
    assert verdict_line(report) == "SIGNOFF OPEN demo (not signed off): 1 passed; open: spec; not applicable: lef"


def test_missing_run_fails(tmp_path):
    with pytest.raises(RecordError, match="report.json is missing"):
        check_run(CONFIG, tmp_path / "demo")


def test_partial_run_fails():
    with pytest.raises(RecordError, match="'PARTIAL', which is no whole run"):
        check_run(CONFIG, CASES / "finished" / "partial")


def test_run_without_its_table_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "demo")
    (tmp_path / "demo" / "spec" / "table.md").unlink()
    with pytest.raises(RecordError, match="table.md is missing"):
        check_run(CONFIG, tmp_path / "demo")


def test_run_of_other_inputs_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "demo")
    report = json.loads((RUN / "report.json").read_text())
    report["inputs"] = {path: "0" * 64 for path in report["inputs"]}
    (tmp_path / "demo" / "report.json").write_text(json.dumps(report))
    with pytest.raises(RecordError, match="other versions of tests/cases/record/demo.toml"):
        check_run(CONFIG, tmp_path / "demo")


def test_generated_inputs_are_listed_and_not_compared(tmp_path):
    shutil.copytree(RUN, tmp_path / "demo")
    report = json.loads((RUN / "report.json").read_text())
    report["inputs"]["build/gds/demo.gds"] = "0" * 64
    (tmp_path / "demo" / "report.json").write_text(json.dumps(report))
    folder, report = check_run(CONFIG, tmp_path / "demo")
    write_record("signoff/demo.toml", folder, report, "0123456789abcdef", False, tmp_path / "records")
    text = (tmp_path / "records" / "demo" / "record.toml").read_text()
    assert 'unchecked = ["build/gds/demo.gds"]' in text


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="record.toml is missing"):
        read_record("demo", tmp_path)


def test_record_without_a_commit_fails(tmp_path):
    (tmp_path / "demo").mkdir()
    (tmp_path / "demo" / "record.toml").write_text('date = "2026-01-01"\n')
    with pytest.raises(RecordError, match="has no config, commit"):
        read_record("demo", tmp_path)


def test_cli_fails_when_a_run_is_missing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "portage_hold.record", "--records", str(tmp_path),
                             str(CONFIG)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "build/signoff/demo/report.json is missing" in result.stderr
    assert not list(tmp_path.iterdir())
