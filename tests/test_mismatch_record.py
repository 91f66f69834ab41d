import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
CELLS = "* The cells of bench step\n* th_fc_stage, extracted by Magic\n* th_bias\n"


def samples(root, bench, corner, logs, name):
    """An out folder of signoff sim whose sample N holds logs[N - 1] as name."""
    for seed, log in enumerate(logs, 1):
        folder = root / "spec" / bench / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        if isinstance(log, Path):
            shutil.copy(log, folder / name)
        else:
            (folder / name).write_text(log)
        (folder / "cells.spice").write_text(CELLS)
    return root


def step_log(positive, negative):
    text = []
    for polarity, (ts, error, cm) in (("positive", positive), ("negative", negative)):
        text += [f"# {polarity} hold from 1100.1 ns: sampled 1 V", f"ts_ns = {ts}",
                 f"hold_error_pct = {error}", f"out_cm_error_mv = {cm}"]
    return "\n".join(text) + "\n"


# OFFSET

def test_offset_is_read_among_ngspice_lines():
    assert mismatch_record.read_offset(CASES / "offset_run.log") == -1.25


@pytest.mark.parametrize("case, message", [
    ("offset_twice.log", "2 times"),
    ("offset_missing.log", "0 times"),
    ("offset_nan.log", "nan"),
])
def test_bad_offset_logs_fail(case, message):
    with pytest.raises(mismatch_record.RecordError, match=message):
        mismatch_record.read_offset(CASES / case)


def test_sigma_takes_one_degree_less():
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3, sigma 1.2910 (1.118 over 4)
    mean, sigma, low, high = mismatch_record.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.29099, rel=1e-5)
    assert low < sigma < high


def test_sigma_interval_of_100_samples():
    # 99 degrees: chi2 at 2.5 % and 97.5 % are 73.36 and 128.42, so sqrt(99 / 128.42) = 0.878
    # and sqrt(99 / 73.36) = 1.162
    low, high = mismatch_record.sigma_interval(1.0, 100)
    assert low == pytest.approx(0.878, abs=1e-3)
    assert high == pytest.approx(1.162, abs=1e-3)


def test_offset_record(tmp_path):
    logs = ["vos_mv = 1.0\n", "vos_mv = -1.0\n", "vos_mv = 2.0\n"]
    out = samples(tmp_path, "offset", "tt", logs, "run.log")
    lines, cells = mismatch_record.offset_record(out, "tt", 3)
    assert lines[:3] == ["seed   1: vos_mv 1.0000", "seed   2: vos_mv -1.0000", "seed   3: vos_mv 2.0000"]
    assert "vos_mv_mean = 0.6667" in lines
    assert "vos_mv_sigma = 1.528" in lines
    assert cells == ["th_fc_stage, extracted by Magic", "th_bias"]


def test_missing_sample_fails(tmp_path):
    out = samples(tmp_path, "offset", "tt", ["vos_mv = 1\n", "vos_mv = 2\n"], "run.log")
    with pytest.raises(mismatch_record.RecordError, match="sample 3 of 3"):
        mismatch_record.offset_record(out, "tt", 3)


def test_extra_sample_fails(tmp_path):
    out = samples(tmp_path, "offset", "tt", ["vos_mv = 1\n"] * 3, "run.log")
    with pytest.raises(mismatch_record.RecordError, match="beyond 2"):
        mismatch_record.offset_record(out, "tt", 2)


def test_sample_without_its_log_fails(tmp_path):
    out = samples(tmp_path, "offset", "tt", ["vos_mv = 1\n", "vos_mv = 2\n"], "run.log")
    (out / "spec" / "offset" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(OSError):
        mismatch_record.offset_record(out, "tt", 2)


# STEP

def test_step_log_by_polarity():
    holds = mismatch_record.read_step(CASES / "step_post.log")
    assert holds["positive"] == {"ts_ns": 36.15, "hold_error_pct": 0.2138, "out_cm_error_mv": 7.341}
    assert holds["negative"] == {"ts_ns": 35.1, "hold_error_pct": 0.1773, "out_cm_error_mv": 12.26}


@pytest.mark.parametrize("case, message", [
    ("step_swapped.log", "positive then negative"),
    ("step_missing.log", "lacks out_cm_error_mv"),
    ("step_garbled.log", "unexpected line"),
])
def test_bad_step_logs_fail(case, message):
    with pytest.raises(mismatch_record.RecordError, match=message):
        mismatch_record.read_step(CASES / case)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_step_worst_in_both_orders(tmp_path, order):
    logs = [step_log((30.0, 0.1, 5.0), (41.0, 0.2, 3.0)),
            step_log((35.0, 0.3, 31.0), (28.0, 0.1, 2.0))]
    logs = [logs[index] for index in order]
    out = samples(tmp_path, "step", "ss_cold", logs, "post.log")
    lines, _ = mismatch_record.step_record(out, "ss_cold", 2)
    first, second = order.index(0) + 1, order.index(1) + 1
    assert f"ts_ns_negative_max = 41  # seed {first}" in lines
    assert f"ts_ns_positive_max = 35  # seed {second}" in lines
    assert f"out_cm_error_mv_positive_max = 31  # seed {second}" in lines
    assert f"out_cm_error_mv_negative_max = 3  # seed {first}" in lines
    assert "# settling: worst 41 ns, 1 of 2 seeds above 40 ns" in lines
    assert "# output common mode: worst 31 mV, 1 of 2 seeds above 30 mV" in lines


def test_step_record_keeps_the_run_without_mismatch(tmp_path):
    out = samples(tmp_path, "step", "tt", [step_log((30, 0.1, 5), (31, 0.2, 3))], "post.log")
    nominal = out / "spec" / "step" / "tt"
    nominal.mkdir()
    (nominal / "post.log").write_text(step_log((20, 0.01, 1), (21, 0.02, 2)))
    lines, _ = mismatch_record.step_record(out, "tt", 1)
    assert lines[0].startswith("no mismatch: positive ts 20.00 ns")
    assert lines[1].startswith("seed  1: positive ts 30.00 ns")


def test_main_writes_the_record(tmp_path, capsys):
    out = samples(tmp_path / "out", "offset", "tt", ["vos_mv = 1\n", "vos_mv = 3\n"], "run.log")
    record = tmp_path / "runs" / "offset.log"
    assert mismatch_record.main(["offset", str(out), str(record), "--corner", "tt", "--samples", "2",
                                 "--command", "make offset-mismatch", "--revision", "abc1234"]) == 0
    text = record.read_text().splitlines()
    assert text[0].startswith("# Generated by scripts/mismatch_record.py for `make offset-mismatch` "
                              "at commit abc1234")
    assert "vos_mv_sigma = 1.414" in text
    assert "vos_mv_sigma = 1.414" in capsys.readouterr().out


def test_limits_come_from_the_rows():
    assert mismatch_record.row_max("settling") == 40
    assert mismatch_record.row_max("output_common_mode") == 30


def test_unknown_row_fails():
    with pytest.raises(mismatch_record.RecordError, match="0 rows called no_such_row"):
        mismatch_record.row_max("no_such_row")


def test_rerun_with_the_same_figures_keeps_the_record(tmp_path):
    out = samples(tmp_path / "out", "offset", "tt", ["vos_mv = 1\n", "vos_mv = 3\n"], "run.log")
    record = tmp_path / "runs" / "offset.log"
    arguments = ["offset", str(out), str(record), "--corner", "tt", "--samples", "2", "--command", "make offset-mismatch"]
    mismatch_record.main([*arguments, "--revision", "abc1234"])
    mismatch_record.main([*arguments, "--revision", "def5678"])
    assert "at commit abc1234" in record.read_text()

    changed = samples(tmp_path / "changed", "offset", "tt", ["vos_mv = 1\n", "vos_mv = 4\n"], "run.log")
    mismatch_record.main(["offset", str(changed), *arguments[2:], "--revision", "def5678"])
    assert "at commit def5678" in record.read_text()
