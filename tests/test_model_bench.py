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
