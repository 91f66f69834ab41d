import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold import startup  # noqa: E402
from portage_hold.settling import MeasurementError  # noqa: E402

POST = ROOT / "benches" / "startup_full_post.py"
VDD = 1.8


def dip(t, depth, start, bottom, stop):
    """0 V, falling linearly to depth at bottom, back to 0 V at stop."""
    return np.interp(t, [0.0, start, bottom, stop, 1.0], [0.0, 0.0, depth, 0.0, 0.0])


def vectors(settle=1.5e-6, plate_p=None, plate_n=None, end=3.2e-6):
    """A start-up whose output common mode sits 50 mV low until settle, then at VDD/2."""
    t = np.linspace(0.0, end, 32001)
    common = np.where(t < settle, VDD / 2 - 0.05, VDD / 2)
    zero = np.zeros_like(t)
    return {"time": t, "v(vdd)": np.full_like(t, VDD), "v(voutp)": common + 0.5, "v(voutn)": common - 0.5,
            "v(xdut.sump)": zero if plate_p is None else plate_p(t),
            "v(xdut.sumn)": zero if plate_n is None else plate_n(t)}


def test_dip_by_hand():
    # -0.5 V at 0.6 us from 0.4 to 0.8 us: below -0.1 V from 0.44 to 0.76 us, 320 ns
    found = startup.measure_excursion(vectors(plate_p=lambda t: dip(t, -0.5, 0.4e-6, 0.6e-6, 0.8e-6)))
    assert found.minimum == pytest.approx(-0.5, abs=1e-3)
    assert found.minimum_time == pytest.approx(0.6e-6, abs=1e-9)
    assert found.below == pytest.approx(320e-9, rel=1e-3)
    assert found.last_below == pytest.approx(0.76e-6, rel=1e-3)
    assert found.minimum_plate == "v(xdut.sump)"


@pytest.mark.parametrize("deeper", ["p", "n"])
def test_lower_plate_is_taken_in_both_orders(deeper):
    shallow = lambda t: dip(t, -0.3, 0.4e-6, 0.6e-6, 0.8e-6)  # noqa: E731
    deep = lambda t: dip(t, -0.7, 1.0e-6, 1.1e-6, 1.2e-6)  # noqa: E731
    plates = (deep, shallow) if deeper == "p" else (shallow, deep)
    found = startup.measure_excursion(vectors(plate_p=plates[0], plate_n=plates[1]))
    assert found.minimum == pytest.approx(-0.7, abs=1e-3)
    assert found.minimum_time == pytest.approx(1.1e-6, abs=1e-9)
    assert found.minimum_plate == f"v(xdut.sum{deeper})"

    # Below -0.1 V: the shallow dip from 0.4667 to 0.7333 us (266.7 ns) and the deep one from
    # 1.0143 to 1.1857 us (171.4 ns)
    assert found.below == pytest.approx(438.1e-9, rel=1e-3)
    assert found.last_below == pytest.approx(1.1857e-6, rel=1e-4)


def test_settled_minimum_ignores_the_start():
    late = lambda t: dip(t, -0.2, 0.5e-6, 0.6e-6, 0.7e-6) + dip(t, -0.05, 2.5e-6, 2.55e-6, 2.6e-6)  # noqa: E731
    found = startup.measure_excursion(vectors(settle=1.5e-6, plate_n=late))
    assert found.settle == pytest.approx(1.599e-6, abs=1e-12)
    assert found.settled_minimum == pytest.approx(-0.05, abs=1e-3)
    assert found.minimum == pytest.approx(-0.2, abs=1e-3)


def test_no_dip_reads_zero_time_below():
    found = startup.measure_excursion(vectors())
    assert found.below == 0.0
    assert found.last_below == 0.0


def test_unsettled_run_gives_no_figure():
    with pytest.raises(MeasurementError, match="never settled"):
        startup.measure_excursion(vectors(settle=5e-6))


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="before 3.2 us"):
        startup.measure_excursion(vectors(end=2e-6))


def test_missing_plate_fails():
    data = vectors()
    del data["v(xdut.sumn)"]
    with pytest.raises(MeasurementError, match="no vector v\\(xdut.sumn\\)"):
        startup.measure_excursion(data)


def test_nan_fails():
    data = vectors()
    data["v(xdut.sump)"][100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        startup.measure_excursion(data)


# POST SCRIPT

def write_ascii_raw(path, data):
    names = list(data)
    points = len(data["time"])
    lines = ["Title: startup_full", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{data[names[0]][point]:.12e}")
        lines += [f"\t{data[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


def test_post_prints_the_figures(tmp_path):
    data = vectors(plate_p=lambda t: dip(t, -0.5, 0.4e-6, 0.6e-6, 0.8e-6))
    data = {name: values[::10] for name, values in data.items()}
    write_ascii_raw(tmp_path / "startup_full.raw", data)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert float(figures["sum_min_v"]) == pytest.approx(-0.5, abs=1e-3)
    assert float(figures["sum_min_us"]) == pytest.approx(0.6, abs=1e-3)
    assert float(figures["sum_below_ns"]) == pytest.approx(320, rel=1e-2)


def test_post_without_raw_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "startup_full.raw is missing" in result.stderr
    assert " = " not in result.stdout
