import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold.settling import (  # noqa: E402
    MeasurementError, RawFileError, crossing, measure_holds, read_raw, settling_time)

TAU = 5e-9
EDGE = 0.2e-9
VDD = 1.8
COMMON = 0.9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# phi2 pulses as (start of the rising edge, time at full level, sampled input)
PULSES = [(50e-9, 48.8e-9, 0.3), (150e-9, 48.8e-9, 0.3), (250e-9, 48.8e-9, 0.3),
          (350e-9, 149.8e-9, 1.0), (550e-9, 149.8e-9, -1.0)]
MEASURED = [(350.1e-9, 500.1e-9), (550.1e-9, 700.1e-9)]


# RAW FILE WRITER

def write_raw(path, vectors, ascii=False):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: settling test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    if ascii:
        rows = [f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n" for index, row in enumerate(table)]
        path.write_text("\n".join(lines) + "\nValues:\n" + "".join(rows))
    else:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


# SYNTHETIC STEP RUN

def exponential(elapsed, amplitude):
    return amplitude * (1 - np.exp(-elapsed / TAU))


def step_run(response=exponential, gain=1.0, stop=720e-9, common=lambda t: np.full_like(t, COMMON)):
    t = np.arange(0, stop, 0.05e-9)
    phase, vin, vout = np.zeros_like(t), np.full_like(t, 0.3), np.zeros_like(t)
    vin[t >= 300e-9] = 1.0
    vin[t >= 520e-9] = -1.0
    for begin, width, sampled in PULSES:
        corners = [begin, begin + EDGE, begin + EDGE + width, begin + 2 * EDGE + width]
        phase += np.interp(t, corners, [0, VDD, VDD, 0], left=0, right=0)
        rise, fall = begin + EDGE / 2, begin + 1.5 * EDGE + width
        during = (t >= rise) & (t < fall + 1e-9)
        vout[during] = response(t[during] - rise, gain * sampled)
    level = common(t)
    return {"time": t, "v(phi2)": phase, "v(voutp)": level + vout / 2, "v(voutn)": level - vout / 2,
            "v(srcp)": COMMON + vin / 2, "v(srcn)": COMMON - vin / 2, "v(vdd)": np.full_like(t, VDD)}


def run_cli(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")], cwd=ROOT,
                          env=environment | {"OPENBLAS_NUM_THREADS": "1"}, capture_output=True, text=True, timeout=30)


def figures(text):
    return [(match[1], float(match[2])) for match in map(FIGURE.match, text.splitlines()) if match]


# WAVEFORM MEASURES

def test_crossing_interpolates_each_edge():
    t = np.array([0.0, 1.0, 1.2, 3.0, 3.2, 4.0]) * 1e-9
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossing(t, v, 0.9, rising=True) == pytest.approx([1.1e-9], abs=1e-15)
    assert crossing(t, v, 0.9, rising=False) == pytest.approx([3.1e-9], abs=1e-15)
    assert crossing(t, v, 0.45, rising=True) == pytest.approx([1.05e-9], abs=1e-15)


def test_exponential_settles_at_tau_ln_1000():
    t = np.arange(0, 200e-9, 0.05e-9)
    t0 = 20e-9
    v = np.where(t < t0, 0.0, exponential(t - t0, 1.0))
    analytic = TAU * math.log(1.0 / 1e-3)
    assert settling_time(t, v, t0, 1.0, 1e-3) == pytest.approx(analytic, rel=0.01)
    assert settling_time(t, v, t0, 1.0, 2e-3) == pytest.approx(TAU * math.log(500), rel=0.01)
    assert settling_time(t, -v, t0, -1.0, 1e-3) == pytest.approx(analytic, rel=0.01)


def test_last_band_entry_counts():
    t = np.arange(0, 200e-9, 0.05e-9)
    bump = np.where(t >= 60e-9, 5e-3 * np.exp(-(t - 60e-9) / 1e-9), 0.0)
    v = exponential(t, 1.0) + bump
    assert settling_time(t, v, 0.0, 1.0, 1e-3) == pytest.approx(60e-9 + 1e-9 * math.log(5), rel=0.01)


def test_output_still_outside_band_fails():
    t = np.arange(0, 100e-9, 0.05e-9)
    v = exponential(t, 1.0) + np.where(t > 80e-9, 5e-3, 0.0)
    with pytest.raises(MeasurementError, match="still outside"):
        settling_time(t, v, 0.0, 1.0, 1e-3, t_end=90e-9)


# STEP BENCH

def test_both_polarities_settle_alike():
    positive, negative = measure_holds(step_run())
    analytic = TAU * math.log(1.0 / 1e-3) * 1e9
    assert (positive.polarity, negative.polarity) == ("positive", "negative")
    assert positive.ts_ns == pytest.approx(analytic, rel=0.01)
    assert negative.ts_ns == pytest.approx(positive.ts_ns, rel=1e-3)
    assert positive.final == pytest.approx(1.0, abs=1e-6)
    assert negative.final == pytest.approx(-1.0, abs=1e-6)
    for hold, (start, stop) in zip((positive, negative), MEASURED):
        assert hold.start == pytest.approx(start, abs=1e-12)
        assert hold.stop == pytest.approx(stop, abs=1e-12)


def test_last_entry_counts_in_a_hold():
    def late_kick(elapsed, amplitude):
        kick = np.where(elapsed >= 60e-9, 5e-3 * np.exp(-(elapsed - 60e-9) / 1e-9), 0.0)
        return exponential(elapsed, amplitude) + math.copysign(1, amplitude) * kick

    positive, negative = measure_holds(step_run(late_kick))
    assert positive.ts_ns == pytest.approx(60 + math.log(5), rel=0.01)
    assert negative.ts_ns == pytest.approx(positive.ts_ns, rel=1e-3)


def test_hold_error_is_a_magnitude_of_both_polarities():
    gain = 0.998
    expected = 100 * abs(gain * (1 - math.exp(-49e-9 / TAU)) - 1)
    positive, negative = measure_holds(step_run(gain=gain))
    assert positive.hold_error_pct == pytest.approx(expected, rel=1e-3)
    assert negative.hold_error_pct == pytest.approx(expected, rel=1e-3)
    assert positive.vin_sampled == pytest.approx(1.0, abs=1e-9)
    assert negative.vin_sampled == pytest.approx(-1.0, abs=1e-9)


def test_dead_output_never_enters_the_band():
    with pytest.raises(MeasurementError, match="never enters"):
        measure_holds(step_run(lambda elapsed, amplitude: 0 * elapsed))


@pytest.mark.parametrize("damage, message", [
    (lambda run: run.pop("v(srcn)"), "no vector v\\(srcn\\)"),
    (lambda run: run["v(voutp)"].__setitem__(4000, np.nan), "NaN"),
    (lambda run: run["v(phi2)"].__setitem__(run["time"] > 540e-9, 0.0), "^1 of the phi2 pulses"),
    (lambda run: run.pop("v(vdd)"), "no vector v\\(vdd\\)"),
    (lambda run: run["v(phi2)"].__setitem__(run["time"] < 140e-9, 0.0), "^2 short holds precede"),
])
def test_bad_runs_fail(damage, message):
    run = step_run()
    damage(run)
    with pytest.raises(MeasurementError, match=message):
        measure_holds(run)


@pytest.mark.parametrize("rate, fails", [(0.5e-3 / 100e-9, True), (0.1e-3 / 100e-9, False)])
def test_drifting_common_mode_fails(rate, fails):
    run = step_run(common=lambda t: COMMON + rate * t)
    if fails:
        with pytest.raises(MeasurementError, match="still drifts by 0.5 mV"):
            measure_holds(run)
    else:
        measure_holds(run)


@pytest.mark.parametrize("offset", [12e-3, -12e-3])
def test_common_mode_error_is_a_magnitude_against_half_supply(offset):
    positive, negative = measure_holds(step_run(common=lambda t: np.full_like(t, COMMON + offset)))
    for hold in (positive, negative):
        assert hold.cm_error_mv == pytest.approx(12.0, rel=1e-6)
        assert hold.cm_end_error_mv == pytest.approx(12.0, rel=1e-6)


def test_common_mode_error_is_read_with_the_sample():
    def dip(t):
        level = np.full_like(t, COMMON)
        for start, _ in MEASURED:
            inside = (t >= start) & (t < start + 60e-9)
            level[inside] -= 8e-3 * np.exp(-(t[inside] - start) / 20e-9)
        return level

    positive, _ = measure_holds(step_run(common=dip))
    assert positive.cm_error_mv == pytest.approx(8.0 * math.exp(-49 / 20), rel=0.01)
    assert positive.cm_end_error_mv == pytest.approx(0.0, abs=1e-9)


# RAW FILE READER

@pytest.mark.parametrize("ascii", [False, True])
def test_raw_file_round_trip(tmp_path, ascii):
    run = step_run(stop=20e-9)
    vectors = read_raw(write_raw(tmp_path / "step.raw", run, ascii))
    assert list(vectors) == list(run)
    for name in run:
        np.testing.assert_allclose(vectors[name], run[name], rtol=1e-14, atol=0)


def test_truncated_binary_raw_fails(tmp_path):
    path = write_raw(tmp_path / "step.raw", step_run(stop=20e-9))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_raw_fails(tmp_path):
    path = write_raw(tmp_path / "step.raw", step_run(stop=20e-9), ascii=True)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-3]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new", [("Flags: real", "Flags: complex"), ("No. Points", "Points"),
                                      ("\t2\tv(voutp)", "\t7\tv(voutp)"), ("Binary:", "Data:")])
def test_bad_header_fails(tmp_path, old, new):
    path = write_raw(tmp_path / "step.raw", step_run(stop=20e-9))
    path.write_bytes(path.read_bytes().replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "step.raw")


# POST SCRIPT

def test_cli_prints_six_figures_in_order(tmp_path):
    write_raw(tmp_path / "step.raw", step_run(gain=0.998, common=lambda t: np.full_like(t, COMMON + 3e-3)))
    done = run_cli(os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert [name for name, _ in printed] == ["ts_ns", "hold_error_pct", "out_cm_error_mv"] * 2
    assert printed[0][1] == pytest.approx(TAU * math.log(998) * 1e9, rel=0.01)
    assert printed[3][1] == pytest.approx(printed[0][1], rel=1e-3)
    assert printed[1][1] == pytest.approx(0.2054, rel=0.01)
    assert printed[4][1] == pytest.approx(0.2054, rel=0.01)
    assert printed[2][1] == pytest.approx(3.0, rel=1e-3)
    assert printed[5][1] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("case", ["no folder", "no file", "truncated"])
def test_cli_fails_without_a_whole_raw_file(tmp_path, case):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if case != "no folder":
        environment["SIGNOFF_DIR"] = str(tmp_path)
    if case == "truncated":
        path = write_raw(tmp_path / "step.raw", step_run())
        path.write_bytes(path.read_bytes()[:-100])
    done = run_cli(environment)
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert len(done.stderr.strip().splitlines()) == 1
    assert {"no folder": "SIGNOFF_DIR", "no file": "missing", "truncated": "truncated"}[case] in done.stderr
