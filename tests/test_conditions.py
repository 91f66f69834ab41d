import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold.conditions import ConditionError, Corner, load_corners, resolve  # noqa: E402

CORNERS = [Corner("tt", "tt", 1.8, 27), Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
           Corner("ss_hot", "ss", 1.62, 85, "high", "high"), Corner("ff_hot", "ff", 1.98, 85, "low", "low")]


def make_conditions(*assignments):
    return subprocess.run(["make", "-s", "conditions", *assignments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("name, temp, corner", [("ss", "-40", "ss_cold"), ("ss", "70", "ss_hot"),
                                                ("ss", "30", "ss_hot"), ("ss", "20", "ss_cold"),
                                                ("ff", None, "ff_hot"), ("ss_cold", None, "ss_cold")])
def test_process_takes_the_corner_nearest_in_temperature(name, temp, corner):
    assert resolve(name, temp, corners=CORNERS).corner.name == corner


def test_temperature_and_supply_go_through_at():
    assert resolve("ss", "-40", "1.7", corners=CORNERS).signoff_arguments() == [
        "--corner", "ss_cold", "--at", "temp=-40", "--at", "vdd=1.7"]
    assert resolve("ss_cold", corners=CORNERS).signoff_arguments() == ["--corner", "ss_cold"]


@pytest.mark.parametrize("name, temp, message", [
    ("nokit", None, "there is no corner or process 'nokit'"),
    ("ss", None, "process 'ss' has the corners ss_cold, ss_hot; give TEMP"),
    ("ss", "cold", "TEMP 'cold' is not a number"),
])
def test_bad_conditions_fail(name, temp, message):
    with pytest.raises(ConditionError, match=message):
        resolve(name, temp, corners=CORNERS)


def test_locked_corners_are_read():
    assert [corner.name for corner in load_corners()] == ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ConditionError, match="missing"):
        load_corners(tmp_path / "none.toml")


@pytest.mark.parametrize("assignments, printed", [
    (["CORNER=ss", "TEMP=-40"], "--corner ss_cold --at temp=-40"),
    (["CORNER=ss_cold"], "--corner ss_cold"),
])
def test_make_passes_the_conditions(assignments, printed):
    done = make_conditions(*assignments)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == printed


def test_make_refuses_an_unknown_corner():
    done = make_conditions("CORNER=nokit")
    assert done.returncode != 0
    assert "there is no corner or process 'nokit'" in done.stderr
