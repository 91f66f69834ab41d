import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold.corners import CornerError, read_directions, read_values, worst_corners  # noqa: E402

CASES = ROOT / "tests" / "cases" / "corners"
CONFIG = CASES / "config.toml"


def by_row(values_name, config=CONFIG):
    return {entry.row: entry for entry in worst_corners(CASES / values_name, config)}


@pytest.mark.parametrize("values_name", ["rising.csv", "falling.csv"])
def test_max_row_takes_its_largest_value(values_name):
    worst = by_row(values_name)["settling"]
    assert (worst.where, worst.value, worst.unit) == ("ss_hot", 32.4, "ns")


@pytest.mark.parametrize("values_name", ["rising.csv", "falling.csv"])
def test_min_row_takes_its_smallest_value(values_name):
    worst = by_row(values_name)["phase_margin_cm"]
    assert (worst.where, worst.value) == ("ss_cold", 80.5)


@pytest.mark.parametrize("values_name", ["rising.csv", "falling.csv"])
def test_row_with_both_limits_takes_the_least_margin(values_name):
    # 2.6 pF is 0.1 pF inside its min, and 3.55 pF is 0.15 pF inside its max
    worst = by_row(values_name)["miller_cap"]
    assert (worst.where, worst.value) == ("ff_hot", 2.6)


def test_rows_keep_the_order_of_the_table():
    rows = [entry.row for entry in worst_corners(CASES / "falling.csv", CONFIG)]
    assert rows == ["miller_cap", "phase_margin_cm", "settling"]


def test_sample_statistic_keeps_its_where():
    worst = by_row("offset.csv", CASES / "offset.toml")["offset_sigma"]
    assert worst.where == "tt, sigma of 30 samples"
    assert read_values(CASES / "offset.csv")[0].corner == "tt"


def test_included_limits_are_read():
    directions = read_directions(CONFIG)
    assert (directions["settling"].min, directions["settling"].max) == (None, 40)
    assert (directions["miller_cap"].min, directions["miller_cap"].max) == (2.5, 3.7)


def test_project_configuration_reads_the_locked_rows():
    directions = read_directions(ROOT / "signoff" / "portage_hold.toml")
    assert directions["phase_margin_dm"].min == 60
    assert directions["bootstrap_device_voltage"].max == 1.95


@pytest.mark.parametrize("values_name, config, message", [
    ("none.csv", CONFIG, "none.csv is missing"),
    ("rising.csv", CASES / "none.toml", "none.toml is missing"),
    ("no_unit.csv", CONFIG, "has no column unit"),
    ("bad_value.csv", CONFIG, r"value '31.4 ns' of row settling is not a number"),
    ("unknown_row.csv", CONFIG, "no limits file gives a min or max for row gain"),
])
def test_bad_inputs_fail(values_name, config, message):
    with pytest.raises(CornerError, match=message):
        worst_corners(CASES / values_name, config)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "portage_hold.corners", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_row_corner_figure_and_unit():
    result = run_cli(CASES / "rising.csv", CONFIG)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    assert ["settling", "ss_hot", "32.4", "ns"] in lines
    assert ["phase_margin_cm", "ss_cold", "80.5", "deg"] in lines


def test_cli_fails_on_a_row_without_limits():
    result = run_cli(CASES / "unknown_row.csv", CONFIG)
    assert result.returncode != 0
    assert "row gain" in result.stderr
