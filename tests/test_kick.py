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

from portage_hold.kick import KickRefused, measure_kick, read_crossover, read_kick  # noqa: E402
from portage_hold.settling import MeasurementError, RawFileError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kick"
STEP = 0.5e-9
STOP = 1.1e-6
KICK = 100e-9
REST = 0.9
CROSSOVER = 2e6
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# SYNTHETIC KICKS

def run(excursion):
    """time, rest and kicked vectors of a run whose kicked common mode departs at KICK."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    rest = REST + 1e-3 * time / STOP
    elapsed = np.clip(time - KICK, 0, None)
    kicked = rest + np.where(time >= KICK, excursion(elapsed), 0.0)
    return time, rest, kicked


def decay(tau, amplitude=1.5e-3):
    return lambda elapsed: amplitude * np.exp(-elapsed / tau)


def ringing(tau, frequency, amplitude=1.5e-3):
    return lambda elapsed: amplitude * np.exp(-elapsed / tau) * np.cos(2 * np.pi * frequency * elapsed)


def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: kick test", "Date: none", "Plotname: Transient Analysis (linearized)", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'notype'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def write_kick(folder, node, excursion, crossover=CROSSOVER):
    time, rest, kicked = run(excursion)
    write_raw(folder / f"kick_{node}.raw", {"time": time, "rest": rest, "kicked": kicked})
    (folder / f"kick_{node}.txt").write_text(f"crossover_hz = {crossover}\n")


def run_cli(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop_cm_post.py")], cwd=ROOT,
                          env=environment | {"OPENBLAS_NUM_THREADS": "1"}, capture_output=True, text=True, timeout=30)


def figures(text):
    return [(match[1], match[2]) for match in map(FIGURE.match, text.splitlines()) if match]


# DECAY AND RINGING

@pytest.mark.parametrize("tau", [40e-9, 100e-9])
def test_exponential_gives_its_time_constant(tau):
    kick = measure_kick(*run(decay(tau)), CROSSOVER)
    assert kick.tau == pytest.approx(tau, rel=0.01)
    assert kick.tail_tau == pytest.approx(tau, rel=0.01)
    assert kick.tau_ratio == pytest.approx(2 * math.pi * CROSSOVER * tau, rel=0.01)
    assert kick.ring_pct == 0 and math.copysign(1, kick.ring_pct) == 1
    assert kick.peak == pytest.approx(1.5e-3, rel=1e-3)


def test_falling_kick_reads_as_a_rising_one():
    rising = measure_kick(*run(decay(60e-9)), CROSSOVER)
    falling = measure_kick(*run(decay(60e-9, amplitude=-1.5e-3)), CROSSOVER)
    assert falling.peak == pytest.approx(-rising.peak)
    assert falling.tau == pytest.approx(rising.tau, rel=1e-6)
    assert falling.ring_pct == 0


def test_ringing_gives_the_first_undershoot():
    tau, frequency = 60e-9, 10e6
    omega = 2 * np.pi * frequency
    trough = (np.pi - math.atan(1 / (omega * tau))) / omega
    expected = -100 * math.exp(-trough / tau) * math.cos(omega * trough)
    kick = measure_kick(*run(ringing(tau, frequency)), CROSSOVER)
    assert expected == pytest.approx(45.0, abs=0.1)
    assert kick.ring_pct == pytest.approx(expected, rel=0.01)


def test_fast_drop_then_slow_tail():
    kick = measure_kick(*run(lambda elapsed: 1.5e-3 * (0.95 * np.exp(-elapsed / 1e-9) + 0.05 * np.exp(-elapsed / 100e-9))),
                        CROSSOVER)
    assert kick.tail_tau == pytest.approx(100e-9, rel=0.02)
    assert kick.tau < 0.6 * kick.tail_tau


# REFUSED KICKS

@pytest.mark.parametrize("excursion, reason", [
    (lambda elapsed: 1e-5 * np.exp(elapsed / 150e-9), "grows"),
    (lambda elapsed: 1e-5 * np.exp(elapsed / 200e-9) * np.cos(2 * np.pi * 5e6 * elapsed), "grows"),
    (decay(1e-6), "has not decayed"),
    (ringing(2e-6, 3e6), "has not decayed"),
    (lambda elapsed: 0 * elapsed, "equals the run without"),
])
def test_excursion_that_does_not_decay_gives_no_figure(excursion, reason):
    with pytest.raises(KickRefused, match=reason):
        measure_kick(*run(excursion), CROSSOVER)


def test_peak_on_the_last_sample_gives_no_figure():
    time, rest, kicked = run(decay(50e-9))
    kicked[-1] = rest[-1] + 5e-3
    with pytest.raises(KickRefused, match="grows"):
        measure_kick(time, rest, kicked, CROSSOVER)


def test_loop_without_crossover_gives_no_figure():
    with pytest.raises(KickRefused, match="no crossover"):
        measure_kick(*run(decay(50e-9)), None)


@pytest.mark.parametrize("damage, message", [
    (lambda t, r, k: (t, r[:-1], k), "points"),
    (lambda t, r, k: (t[::-1], r, k), "increasing"),
    (lambda t, r, k: (t, r, np.where(t > 500e-9, np.nan, k)), "not finite"),
])
def test_bad_vectors_fail(damage, message):
    with pytest.raises(MeasurementError, match=message) as caught:
        measure_kick(*damage(*run(decay(50e-9))), CROSSOVER)
    assert not isinstance(caught.value, KickRefused)


@pytest.mark.parametrize("crossover", [0.0, -2e6, math.inf, math.nan])
def test_bad_crossover_fails(crossover):
    with pytest.raises(MeasurementError, match="crossover") as caught:
        measure_kick(*run(decay(50e-9)), crossover)
    assert not isinstance(caught.value, KickRefused)


# FILES

def test_crossover_file(tmp_path):
    path = tmp_path / "kick.txt"
    path.write_text("crossover_hz = 2.057454e+06\n")
    assert read_crossover(path) == pytest.approx(2.057454e6)
    path.write_text("crossover_hz = none\n")
    assert read_crossover(path) is None


@pytest.mark.parametrize("name, message", [("crossover_garbled.txt", "not a number"), ("crossover_twice.txt", "2 lines"),
                                           ("crossover_empty.txt", "0 lines")])
def test_garbled_crossover_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_crossover(CASES / name)


def test_garbled_raw_fails():
    with pytest.raises(RawFileError):
        read_kick(CASES / "garbled_raw.txt", CASES / "crossover.txt")


def test_raw_without_the_rest_run_fails(tmp_path):
    time, rest, kicked = run(decay(50e-9))
    write_raw(tmp_path / "kick.raw", {"time": time, "kicked": kicked})
    with pytest.raises(RawFileError, match="rest"):
        read_kick(tmp_path / "kick.raw", CASES / "crossover.txt")


# POST SCRIPT

@pytest.mark.parametrize("slow", ["o1", "y"])
def test_cli_prints_each_loop_in_order(tmp_path, slow):
    taus = {"o1": 50e-9, "y": 50e-9} | {slow: 120e-9}
    for node, tau in taus.items():
        write_kick(tmp_path, node, decay(tau))
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert [name for name, _ in printed] == ["kick_tau_ratio", "kick_ring_pct"] * 2
    ratios = [float(value) for name, value in printed if name == "kick_tau_ratio"]
    assert ratios == pytest.approx([2 * math.pi * CROSSOVER * taus[node] for node in ("o1", "y")], rel=0.01)
    assert [value for name, value in printed if name == "kick_ring_pct"] == ["0", "0"]


@pytest.mark.parametrize("bad", ["o1", "y"])
def test_cli_prints_no_kick_figure_when_one_kick_runs_away(tmp_path, bad):
    for node in ("o1", "y"):
        write_kick(tmp_path, node, (lambda elapsed: 1e-5 * np.exp(elapsed / 150e-9)) if node == bad else decay(50e-9))
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == []
    assert f"# kick into {bad}:" in done.stdout and "grows" in done.stdout


def test_cli_prints_no_kick_figure_without_a_crossover(tmp_path):
    write_kick(tmp_path, "o1", decay(50e-9), crossover="none")
    write_kick(tmp_path, "y", decay(50e-9))
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == []
    assert "no crossover" in done.stdout


def test_cli_accepts_a_refused_operating_point(tmp_path):
    (tmp_path / "run.log").write_text("# the operating point is not the clocked one, so no figure is printed\n")
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == []


@pytest.mark.parametrize("case", ["no folder", "no raw", "no crossover file", "garbled raw", "garbled crossover"])
def test_cli_fails_without_whole_files(tmp_path, case):
    for node in ("o1", "y"):
        write_kick(tmp_path, node, decay(50e-9))
    if case == "no raw":
        (tmp_path / "kick_y.raw").unlink()
    elif case == "no crossover file":
        (tmp_path / "kick_o1.txt").unlink()
    elif case == "garbled raw":
        (tmp_path / "kick_o1.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    elif case == "garbled crossover":
        (tmp_path / "kick_y.txt").write_bytes((CASES / "crossover_garbled.txt").read_bytes())
    done = run_cli(None if case == "no folder" else tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert done.stderr.startswith("loop_cm_post:")
