import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold import model_bench  # noqa: E402
from portage_hold.model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# DECKS

def test_deck_takes_the_corner_and_the_configured_cells():
    text = model_bench.deck_text("loop_dm.spice", CASES / "header.spice", CASES / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("portage-hold loop_dm")
    assert not any(line.startswith(".lib") for line in lines)
    assert f".include {CASES / 'cells.spice'}" in lines
    assert not any(line.endswith("/spice/th_fc_stage.spice") or line.endswith("/spice/th_bias.spice") for line in lines)
    assert any(line.endswith("/spice/th_out_stage.spice") for line in lines)
    assert "$ROOT" not in text

    # the deck's own vdd comes first, the corner's after it
    assert lines.index(".param vdd=1.8") < len(lines) - 1
    assert lines[-2] == ".end" or lines[-1] == ".end"
    assert [line for line in lines if line.startswith(".param vdd")][-1] == ".param vdd=1.8"


def test_mismatch_seed_turns_mismatch_on():
    text = model_bench.deck_text("offset.spice", CASES / "header.spice", CASES / "cells.spice", mismatch_seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text and ".option seed=1" not in text


def test_deck_parameters_come_last():
    text = model_bench.deck_text("switch.spice", CASES / "header.spice", CASES / "cells.spice",
                                 params={"stair_shift": "0.09"})
    lines = text.splitlines()
    assert lines.index(".param stair_shift=0.09") > lines.index(".param stair_shift=0")


# PRINTED FIGURES

def test_missing_or_garbled_figure_fails():
    assert model_bench.figures("pm_deg = 76.3\n", "loop_dm", ["pm_deg"]) == {"pm_deg": 76.3}
    with pytest.raises(BenchError, match="no line 'ugf_mhz = number'"):
        model_bench.figures("pm_deg = 76.3\nugf_mhz = \n", "loop_dm", ["pm_deg", "ugf_mhz"])
    with pytest.raises(BenchError, match="not a finite number"):
        model_bench.figures("pm_deg = nan\n", "loop_dm", ["pm_deg"])


def test_loop_gain_at_1khz_must_be_printed():
    log = "pm_deg = 76.3\nugf_mhz = 44.4\n# loop gain 92.4 dB at -90.1 deg at 1 kHz\n"
    assert model_bench.loop_parameters(log) == (76.3, 44.4e6, 92.4)
    with pytest.raises(BenchError, match="1 kHz"):
        model_bench.loop_parameters("pm_deg = 76.3\nugf_mhz = 44.4\n")


# GAIN CURVE

def test_gain_curve_is_read_in_rising_order():
    levels, gains = model_bench.gain_curve((CASES / "gain_curve_good.log").read_text())
    assert len(levels) == 21 and np.all(np.diff(levels) > 0)
    assert levels[0] == pytest.approx(-1.0, abs=1e-4) and levels[-1] == pytest.approx(1.0, abs=1e-4)
    assert gains[10] == pytest.approx(2.2e5) and gains[0] == pytest.approx(2.2e5 * 0.8)


@pytest.mark.parametrize("case, message", [
    ("gain_curve_short.log", "18 points"),
    ("gain_curve_guided.log", "not the static hold"),
    ("gain_curve_garbled.log", "cannot read"),
])
def test_bad_gain_curve_fails(case, message):
    with pytest.raises(BenchError, match=message):
        model_bench.gain_curve((CASES / case).read_text())


# SLEW RATE

def test_slew_rate_of_a_ramp_and_its_polarity():
    t = np.linspace(0, 100e-9, 10001)
    start = 10e-9
    ramp = np.clip((t - start) * 50e6, 0, 1.0)
    assert model_bench.slew_rate(t, ramp, start, 1.0) == pytest.approx(50e6, rel=1e-3)
    assert model_bench.slew_rate(t, -ramp, start, -1.0) == pytest.approx(50e6, rel=1e-3)
    with pytest.raises(BenchError, match="never crosses"):
        model_bench.slew_rate(t, 0.1 * ramp, start, 1.0)


# SLEW RECOVERY

def recovery_case(delay=1.2e-9, level=-100e-6, after=None, rest=1e-6, run=60e-9):
    t = np.linspace(0, run, 60001)
    drive = np.interp(t, [0, 2e-9, 2.2e-9, 20.2e-9, 20.4e-9, run], [0, 0, 0.62, 0.62, 0, 0])
    current = np.where((t > 2.2e-9) & (t < 20.4e-9), level, 0.0) + rest
    current += np.where((t >= 20.4e-9) & (t < 20.4e-9 + delay), level if after is None else after, 0.0)
    return t, drive, current


def test_recovery_is_the_charge_after_the_return_over_the_slewing_current():
    recovery, slewing = model_bench.slew_recovery(*recovery_case())
    assert slewing == pytest.approx(-100e-6, rel=1e-6)
    assert recovery == pytest.approx(1.2e-9, rel=2e-3)
    assert model_bench.slew_recovery(*recovery_case(delay=2.4e-9, level=50e-6))[0] == pytest.approx(2.4e-9, rel=2e-3)


@pytest.mark.parametrize("case, message", [
    (dict(run=21e-9), "still flowing"),
    (dict(level=0.0), "while it slews"),
    (dict(after=100e-6), "returns"),
])
def test_bad_recovery_fails(case, message):
    with pytest.raises(BenchError, match=message):
        model_bench.slew_recovery(*recovery_case(**case))


def test_recovery_needs_a_swing_and_a_return():
    t, drive, current = recovery_case()
    with pytest.raises(BenchError, match="swings by only"):
        model_bench.slew_recovery(t, 0.01 * drive, current)
    with pytest.raises(BenchError, match="return to rest"):
        model_bench.slew_recovery(t, np.where(t > 2.2e-9, 0.62, drive), current)


# LOOP CURVE

def test_loop_curve_is_read_with_its_phase_unwrapped(tmp_path):
    (tmp_path / "loop_dm.txt").write_text((CASES / "loop_dm.txt").read_text())
    f, gain_db, gain_deg = model_bench.loop_curve(tmp_path)
    assert len(f) == 57 and f[0] == pytest.approx(1e3)
    assert gain_db[0] == pytest.approx(92.2, abs=0.1)
    assert np.all(np.diff(gain_deg) < 1)
    assert gain_deg[-1] < -180


def test_missing_or_garbled_loop_curve_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model_bench.loop_curve(tmp_path)
    lines = (CASES / "loop_dm.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (tmp_path / "loop_dm.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model_bench.loop_curve(tmp_path)
    (tmp_path / "loop_dm.txt").write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(BenchError, match="does not hold"):
        model_bench.loop_curve(tmp_path)
