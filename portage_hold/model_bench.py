import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

from portage_hold import model
from portage_hold.settling import crossing, measure_holds, read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
GAIN_POINT = re.compile(r"^# gain_curve set=(\S+) v=(\S+) a=(\S+) cm1_mv=(\S+) cm2_mv=(\S+) guide_na=(\S+)\s*$")
GAIN_LEVELS = 21  # -1.0 to +1.0 V in 0.1 V steps
GAIN_LIMITS = {"level_mv": 5.0, "cm_mv": 5.0, "guide_na": 1000.0}  # a point beyond any is not the static hold
SWITCH_POINT = re.compile(r"^# v=(\S+) r_input=(\S+) r_flip=\S+\s*$")
OFFSET_SEEDS = range(1, 9)  # a short fixed-seed loop; the offset row itself has 30 samples
SLEW_SPAN = (0.2, 0.6)  # share of the step over which the output slope is read
SHORT_RECORD = 64  # samples of the transistor record of `make sfdr`
SETTLED = 0.01  # share of the slewing current left at the end of the recovery deck


class BenchError(RuntimeError):
    pass


# DECKS

def netlist_cells(netlist):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))


def deck_text(bench, header, netlist, params=None, mismatch_seed=None):
    """A bench deck on the corner's models and the configured netlists, as signoff builds it."""
    cells = netlist_cells(netlist)
    header_lines = Path(header).read_text().splitlines()
    if mismatch_seed is not None:
        header_lines = [re.sub(r"(?i)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", line) for line in header_lines]
        header_lines = [f".option seed={mismatch_seed}" if line.lower().startswith(".option seed") else line
                        for line in header_lines]
        if not any(line.startswith(".param MC_MM_SWITCH=1") for line in header_lines):
            raise BenchError(f"{header} has no MC_MM_SWITCH line to turn mismatch on")
    late_params = [line for line in header_lines if re.match(r"(?i)^\.param (vdd|MC_)", line)]

    lines = (BENCHES / bench).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".lib "):
            continue
        included = re.match(r"(?i)^\.include\s+\S*/spice/(\w+)\.spice\s*$", line)
        if included and included.group(1) in cells:
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], *header_lines, f".include {netlist}", *body, *late_params, *extra, ".end", ""])


def run_deck(folder, name, text, minutes=20):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "run.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    if re.search(r"(?im)^\s*error", log) or "simulation(s) aborted" in log:
        raise BenchError(f"{name}: ngspice reported an error, see {folder / 'run.log'}")
    return folder, log


def figures(log, name, wanted):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [key for key in wanted if key not in values]
    if missing:
        raise BenchError(f"{name}: no line '{missing[0]} = number' was printed")
    bad = [key for key in wanted if not math.isfinite(values[key])]
    if bad:
        raise BenchError(f"{name}: {bad[0]} is not a finite number")
    return values


def points(log, pattern, name):
    rows = []
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            try:
                rows.append(tuple(float(group) for group in match.groups()))
            except ValueError:
                raise BenchError(f"{name}: cannot read the line '{line}'")
    if len(rows) < 2:
        raise BenchError(f"{name}: {len(rows)} points were printed, and the model needs at least two")
    return rows


# PARAMETER EXTRACTION

def loop_parameters(log):
    values = figures(log, "loop_dm", ["pm_deg", "ugf_mhz"])
    match = re.search(r"(?m)^# loop gain (\S+) dB at \S+ deg at 1 kHz", log)
    if not match:
        raise BenchError("loop_dm: the loop gain at 1 kHz was not printed")
    return values["pm_deg"], values["ugf_mhz"] * 1e6, float(match.group(1))


def gain_curve(log):
    """Incremental OTA gain against differential output level, from the static hold."""
    rows = points(log, GAIN_POINT, "model_hold")
    if len(rows) != GAIN_LEVELS:
        raise BenchError(f"model_hold: {len(rows)} points of the gain curve were printed, not {GAIN_LEVELS}")
    rest = next(row for row in rows if row[0] == 0)[1]
    for target, level, gain, cm1_mv, cm2_mv, guide_na in rows:
        if abs(level - rest - target) * 1e3 > GAIN_LIMITS["level_mv"]:
            raise BenchError(f"model_hold: the output reached {level:.4g} V at the {target:.4g} V step")
        if max(abs(cm1_mv), abs(cm2_mv)) > GAIN_LIMITS["cm_mv"] or guide_na > GAIN_LIMITS["guide_na"]:
            raise BenchError(f"model_hold: at {target:.4g} V the common mode moved by {cm1_mv:.3g} and {cm2_mv:.3g} mV "
                             f"and the guides carried {guide_na:.3g} nA, so the point is not the static hold")
    rows.sort(key=lambda row: row[1])
    return tuple(row[1] for row in rows), tuple(row[2] for row in rows)


def loop_curve(folder):
    """Frequency, magnitude (dB) and phase (deg) of the loop gain that loop_dm writes."""
    path = Path(folder) / "loop_dm.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if table.ndim != 2 or table.shape[1] < 3 or len(table) < 50:
        raise BenchError(f"{path} does not hold a loop gain against frequency")
    return tuple(table[:, 0]), tuple(table[:, 1]), tuple(np.degrees(np.unwrap(np.radians(table[:, 2]))))


def slew_recovery(t, drive, current):
    """Charge that the first stage still delivers after its input returns from a slew, over its
    slewing current: the seconds it goes on slewing with no input."""
    t, drive, current = (np.asarray(values, float) for values in (t, drive, current))
    swing = np.max(np.abs(drive))
    if swing < 0.1:
        raise BenchError(f"model_slew: the input swings by only {swing:.3g} V")
    high = np.flatnonzero(np.abs(drive) >= 0.99 * swing)
    before = t < t[np.flatnonzero(np.abs(drive) > 0.01 * swing)[0]]
    after = np.flatnonzero((t > t[high[-1]]) & (np.abs(drive) <= 0.01 * swing))
    if before.sum() < 10 or not after.size:
        raise BenchError("model_slew: the input does not rest, swing and return to rest within the run")
    rest = float(np.mean(current[before]))

    # slewing current over the last quarter of the swing
    start, stop = t[high[0]], t[high[-1]]
    plateau = (t >= stop - 0.25 * (stop - start)) & (t <= stop)
    slewing = float(np.mean(current[plateau])) - rest
    if abs(slewing) < 1e-6:
        raise BenchError(f"model_slew: the stage delivers {slewing * 1e6:.3g} uA while it slews")

    tail = t >= t[after[0]]
    if abs(current[-1] - rest) > SETTLED * abs(slewing):
        raise BenchError(f"model_slew: {abs(current[-1] - rest) * 1e6:.3g} uA is still flowing at the end of the run")
    charge = float(np.trapezoid(current[tail] - rest, t[tail]))
    recovery = charge / slewing
    if recovery < 0:
        raise BenchError(f"model_slew: the stage returns {-charge * 1e15:.3g} fC after the slew instead of delivering it")
    return recovery, slewing


def noise_density(folder):
    path = Path(folder) / "hold_noise.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise BenchError(f"{path} does not hold a density against frequency")
    return tuple(table[:, 0]), tuple(table[:, 1])


def slew_rate(t, v, start, final):
    """Magnitude of the output's slope between 20% and 60% of its way to the final value."""
    low, high = (share * final for share in SLEW_SPAN)
    window = t >= start
    rising = final > 0
    times = []
    for level in (low, high):
        found = crossing(t[window], v[window] if rising else -v[window], abs(level), rising=True)
        if not found.size:
            raise BenchError(f"the transistor step never crosses {level:.3g} V")
        times.append(found[0])
    return abs(high - low) / (times[1] - times[0])


def transistor_step(folder):
    vectors = read_raw(Path(folder) / "step.raw")
    holds = measure_holds(vectors)
    t = vectors["time"]
    v = vectors["v(voutp)"] - vectors["v(voutn)"]
    slews = [slew_rate(t, v, hold.start, hold.final) for hold in holds]
    return holds, slews, t, v


# RUN

def run(folder, header, netlist, temp_c, vdd, jobs):
    shift = vdd / 2 - 0.81
    decks = {
        "step": deck_text("step.spice", header, netlist),
        "loop_dm": deck_text("loop_dm.spice", header, netlist),
        "model_hold": deck_text("model_hold.spice", header, netlist),
        "model_slew": deck_text("model_slew.spice", header, netlist),
        "switch": deck_text("switch.spice", header, netlist, params={"stair_shift": f"{shift:.6g}"}),
    }
    for seed in OFFSET_SEEDS:
        decks[f"offset_{seed}"] = deck_text("offset.spice", header, netlist, mismatch_seed=seed)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        results = {name: future.result() for name, future in futures.items()}

    pm_deg, ugf_hz, loop_1k_db = loop_parameters(results["loop_dm"][1])
    hold_log = results["model_hold"][1]
    ota_1k_db = figures(hold_log, "model_hold", ["gain_1k_db"])["gain_1k_db"]
    levels, gains = gain_curve(hold_log)
    noise_f, density = noise_density(results["model_hold"][0])
    switch_rows = points(results["switch"][1], SWITCH_POINT, "switch")
    offsets = [figures(results[f"offset_{seed}"][1], f"offset_{seed}", ["vos_mv"])["vos_mv"] for seed in OFFSET_SEEDS]
    holds, slews, t, v = transistor_step(results["step"][0])
    loop_f, loop_db, loop_deg = loop_curve(results["loop_dm"][0])
    slew_vectors = {name.lower(): values for name, values in read_raw(results["model_slew"][0] / "model_slew.raw").items()}
    try:
        recovery, _ = slew_recovery(slew_vectors["time"], slew_vectors["v(id)"],
                                    0.5 * (slew_vectors["i(vo1p)"] - slew_vectors["i(vo1n)"]))
    except KeyError as error:
        raise BenchError(f"model_slew: the raw file has no vector {error}")

    parameters = model.Parameters(
        ugf_hz=ugf_hz, pm_deg=pm_deg, loop_f_hz=loop_f, loop_db=loop_db, loop_deg=loop_deg,
        slew_v_per_s=statistics.fmean(slews), recovery_s=recovery,
        beta=10 ** ((loop_1k_db - ota_1k_db) / 20),
        gain_levels_v=levels, gain_values=gains,
        offset_sigma_v=statistics.stdev(offsets) * 1e-3,
        noise_f_hz=noise_f, noise_density=density,
        switch_levels_v=tuple(row[0] for row in switch_rows), switch_ohm=tuple(row[1] for row in switch_rows),
        temp_c=temp_c, vdd=vdd)
    checks = figures(hold_log, "model_hold", ["vn_hold_uv", "gain_db"])
    return parameters, holds, t, v, checks["vn_hold_uv"], checks["gain_db"]


def write_step(folder, parameters, prediction, holds, t, v, span=60e-9):
    """Model and transistor step of the positive hold on one time grid, from the start of hold."""
    positive = holds[0]
    model_t, model_v = model.step_response(positive.final, prediction.loop, parameters.slew_v_per_s, span,
                                           parameters.recovery_s)
    grid = np.arange(0.0, span, 50e-12)
    transistor = np.interp(positive.start + grid, t, v)
    modelled = np.interp(grid, model_t, model_v)
    with open(Path(folder) / "step.csv", "w") as handle:
        handle.write("t_ns,model_v,transistor_v\n")
        for row in zip(grid * 1e9, modelled, transistor):
            handle.write(f"{row[0]:.4f},{row[1]:.7f},{row[2]:.7f}\n")


def write_spectrum(folder, spectrum_db, fs=10e6):
    record = 2 * (len(spectrum_db) - 1)
    with open(Path(folder) / "spectrum.csv", "w") as handle:
        handle.write("f_mhz,model_dbfs\n")
        for index, level in enumerate(spectrum_db):
            handle.write(f"{index * fs / record / 1e6:.6f},{level:.3f}\n")


def report(parameters, prediction, short, holds, vn_hold_bench_uv, gain_10hz_db):
    transistor_ts = max(hold.ts_ns for hold in holds)
    ts_ns = prediction.ts_s * 1e9
    error_pct = 100 * abs(ts_ns - transistor_ts) / transistor_ts
    loop = prediction.loop
    gains_db = 20 * np.log10(parameters.gain_values)
    lines = [
        "# MODEL PARAMETERS (from same-corner decks: loop_dm, model_hold, model_slew, switch, offset, step)",
        f"ugf_mhz = {parameters.ugf_hz / 1e6:.5g}",
        f"pm_deg = {parameters.pm_deg:.4g}",
        f"wt_mhz = {loop.w_t / 2 / math.pi / 1e6:.5g}",
        f"loop_fit_error_pct = {100 * loop.fit_error:.3g}",
        f"slew_v_per_us = {parameters.slew_v_per_s / 1e6:.4g}",
        f"recovery_ns = {parameters.recovery_s * 1e9:.4g}",
        f"beta = {parameters.beta:.4g}",
        f"gain_rest_db = {float(np.interp(0.0, parameters.gain_levels_v, gains_db)):.4g}",
        f"gain_10hz_db = {gain_10hz_db:.4g}",
        f"gain_min_db = {gains_db.min():.4g}",
        f"r_switch_mean_ohm = {np.mean(parameters.switch_ohm):.4g}",
        f"r_switch_spread_ohm = {np.ptp(parameters.switch_ohm):.4g}",
        "# MODEL FIGURES (the model's own predictions)",
        f"ts_ns = {ts_ns:.4g}",
        f"hold_error_pct = {prediction.hold_error_pct:.4g}",
        f"offset_sigma_mv = {prediction.offset_sigma_v * 1e3:.4g}",
        f"vn_hold_uv = {prediction.hold_noise_v * 1e6:.4g}",
        f"vn_sampled_uv = {prediction.sampled_noise_v * 1e6:.4g}",
        f"vn_uv = {prediction.noise_v * 1e6:.4g}",
        f"tone_mhz = {prediction.tone_hz / 1e6:.5g}",
        f"tone_amplitude_v = {prediction.amplitude_v:.4g}",
        f"sfdr_db = {prediction.sfdr_db:.4g}",
        f"tone_short_mhz = {short.tone_hz / 1e6:.6g}",
        f"sfdr_short_db = {short.sfdr_db:.4g}",
        "# TRANSISTORS (the step deck at this corner, for the comparison)",
        f"transistor_ts_ns = {transistor_ts:.4g}",
        f"ts_error_pct = {error_pct:.4g}",
    ]
    notes = {
        "ugf_mhz": "crossover of the differential loop gain, loop_dm, which the model fits whole",
        "pm_deg": "its phase margin, loop_dm",
        "wt_mhz": f"model parameter: w_t, |L| f of loop_dm from 1/{1 / model.INTEGRATOR_SPAN[0]:.0f} to 1/{1 / model.INTEGRATOR_SPAN[1]:.0f} of the crossover",
        "loop_fit_error_pct": f"model check: largest error of the fitted loop against loop_dm from 1/{1 / model.FIT_SPAN[0]:.0f} to {model.FIT_SPAN[1]:.0f} times the crossover",
        "slew_v_per_us": f"model parameter: output slope from {SLEW_SPAN[0]:.0%} to {SLEW_SPAN[1]:.0%} of the transistor step, both polarities",
        "recovery_ns": "model parameter: first-stage charge after a slew over its slewing current, model_slew",
        "beta": "model parameter: loop gain over OTA gain at 1 kHz, loop_dm and model_hold",
        "gain_rest_db": "model parameter: OTA gain of the curve at the rest level, model_hold",
        "gain_10hz_db": "OTA gain at 10 Hz at the clocked operating point, model_hold, as a check of the curve",
        "gain_min_db": "model parameter: lowest gain of the curve over +/-1.0 V, model_hold",
        "r_switch_mean_ohm": "model parameter: input switch R(v), switch bench about VDD/2 +/- 0.5 V",
        "r_switch_spread_ohm": "model parameter: its spread",
        "ts_ns": "model figure: 0.1% settling of the 1.0 V step",
        "hold_error_pct": "model figure: static error of the 1.0 V hold from the gain curve",
        "offset_sigma_mv": f"model figure: output-referred offset sigma of seeds {OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}",
        "vn_hold_uv": f"model figure: hold density integrated from 1 kHz to 10 GHz ({vn_hold_bench_uv:.4g} uV from ngspice's own total)",
        "vn_sampled_uv": "model figure: 2kT / (beta Cs)",
        "vn_uv": "model figure: root sum of squares",
        "tone_mhz": "model figure: near-Nyquist tone, coherent in 1024 samples at 10 MS/s",
        "tone_amplitude_v": "model figure: its differential amplitude, kept inside the switch's measured range",
        "sfdr_db": "model figure: SFDR of the held samples",
        "tone_short_mhz": f"model figure: the near-Nyquist tone of a {SHORT_RECORD}-sample record, as in the transistor record of make sfdr",
        "sfdr_short_db": f"model figure: SFDR of its {SHORT_RECORD} held samples, same amplitude",
        "transistor_ts_ns": "transistors: worse polarity of the step deck",
        "ts_error_pct": "model against transistors, 0.1% settling",
    }
    return lines, notes


def main():
    parser = argparse.ArgumentParser(description="Fit and run the track-and-hold model at one corner")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "4")))
    arguments = parser.parse_args()

    environment = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set, so the model has no corner to run at")
        environment[key] = os.environ[key]
    folder = Path(environment["SIGNOFF_DIR"])
    temp_c, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])

    parameters, holds, t, v, vn_hold_bench_uv, gain_10hz_db = run(
        folder / "decks", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], temp_c, vdd,
        arguments.jobs)
    prediction = model.predict(parameters)
    short = model.predict(parameters, record=SHORT_RECORD)
    write_step(folder, parameters, prediction, holds, t, v)
    write_spectrum(folder, prediction.spectrum_dbfs)

    lines, notes = report(parameters, prediction, short, holds, vn_hold_bench_uv, gain_10hz_db)
    for line in lines:
        name = line.split(" =")[0]
        if name in notes:
            print(f"# {name}: {notes[name]}")
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
