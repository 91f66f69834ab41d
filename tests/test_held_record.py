import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold import held_record  # noqa: E402
from portage_hold.held_record import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sfdr"
TONE_BIN = 31


def clocked(values, period=100e-9, garbage=0.3):
    """phi2 and outputs of a run that starts in an empty hold and whose hold k ends at (k + 1.49)
    periods holding values[k]. During track the output sits at `garbage`, so a sample read on the
    wrong edge is wrong."""
    count = len(values)
    t = np.arange(0, (count + 0.52) * period, period / 2000)
    phase_in_period = (t % period) / period
    phi2 = 1.8 * np.interp(phase_in_period, [0, 0.002, 0.49, 0.492, 1], [0, 1, 1, 0, 0])
    index = np.floor(t / period).astype(int) - 1
    holding = (index >= 0) & (index < count) & (phase_in_period < 0.492)
    differential = np.where(holding, np.asarray(values)[np.clip(index, 0, count - 1)], garbage)
    return t, phi2, 0.9 + differential / 2, 0.9 - differential / 2


def tone(count, amplitude=0.5, spurs=()):
    k = np.arange(count)
    signal = amplitude * np.sin(2 * np.pi * TONE_BIN * k / 64 + 0.3)
    for spur_bin, spur in spurs:
        signal += spur * np.cos(2 * np.pi * spur_bin * k / 64)
    return signal


# SAMPLES

def test_samples_are_read_at_the_end_of_each_hold():
    values = tone(72)
    t, phi2, outp, outn = clocked(values)
    samples, ends = held_record.held_samples(t, phi2, outp, outn)
    assert len(samples) == 64
    assert np.max(np.abs(samples - values[8:])) < 1e-12
    assert ends[1] - ends[0] == pytest.approx(100e-9, rel=1e-9)
    assert (ends[0] % 100e-9) / 100e-9 == pytest.approx(0.49, abs=0.006)


def test_short_record_fails():
    t, phi2, outp, outn = clocked(tone(70))
    with pytest.raises(RecordError, match="holds 71 samples"):
        held_record.held_samples(t, phi2, outp, outn)


def test_record_still_settling_fails():
    values = tone(72)
    t, phi2, outp, outn = clocked(values)
    assert held_record.held_samples(t, phi2, outp, outn)[0].size == 64
    t, phi2, outp, outn = clocked(values + 1e-3 * np.exp(-np.arange(72) / 5))
    with pytest.raises(RecordError, match="not in steady state"):
        held_record.held_samples(t, phi2, outp, outn)


def test_garbled_output_fails():
    t, phi2, outp, outn = clocked(tone(72))
    outp[len(outp) // 2:] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        held_record.held_samples(t, phi2, outp, outn)
    with pytest.raises(RecordError, match="never toggles"):
        held_record.held_samples(t, np.zeros_like(phi2), outp, outn)


# SFDR

def test_known_harmonic_gives_its_sfdr():
    # the third harmonic of bin 31 folds to bin 29 in a 64-sample record
    samples = tone(64, spurs=[(29, 0.5e-4)])
    value, amplitude = held_record.record_sfdr(samples, TONE_BIN)
    assert value == pytest.approx(80.0, abs=0.01)
    assert amplitude == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("spurs", [[(5, 1e-4), (9, 3e-5)], [(5, 3e-5), (9, 1e-4)]])
def test_largest_spur_sets_the_sfdr_in_either_order(spurs):
    value, _ = held_record.record_sfdr(tone(64, spurs=spurs), TONE_BIN)
    assert value == pytest.approx(20 * math.log10(0.5 / 1e-4), abs=0.01)


def test_tone_in_the_wrong_bin_fails():
    with pytest.raises(RecordError, match="largest bin is 29"):
        held_record.record_sfdr(tone(64, amplitude=1e-3, spurs=[(29, 0.1)]), TONE_BIN)
    with pytest.raises(RecordError, match="not inside"):
        held_record.record_sfdr(tone(64), 40)


# RELTOL

def test_reltol_of_the_record_deck():
    assert held_record.deck_reltol(ROOT / "benches" / "sfdr_record.spice") == pytest.approx(1e-5)


@pytest.mark.parametrize("case, message", [
    ("no_reltol.spice", "0 times"),
    ("two_reltol.spice", "2 times"),
    ("garbled_reltol.spice", "1e-5x"),
])
def test_missing_or_garbled_reltol_fails(case, message):
    with pytest.raises(RecordError, match=message):
        held_record.deck_reltol(CASES / case)
