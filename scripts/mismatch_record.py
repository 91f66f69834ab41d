import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from scipy.stats import chi2

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold import tomlfile  # noqa: E402
from portage_hold.record import keep_or_write, kept_or_written  # noqa: E402

CONFIGS = (ROOT / "signoff" / "portage_hold.limits.toml", ROOT / "signoff" / "portage_hold.toml")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
HOLD = re.compile(r"^# (positive|negative) hold from ")
STEP_FIGURES = ("ts_ns", "hold_error_pct", "out_cm_error_mv")
POLARITIES = ("positive", "negative")



class RecordError(ValueError):
    pass


def row_max(name, configs=CONFIGS):
    """The max of the [[spec]] row called name, from the limits file or the project's own rows."""
    found = [row for path in configs for row in tomlfile.load(path, RecordError).get("spec", [])
             if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise RecordError(f"{len(found)} rows called {name} with a max, and one is expected")
    return found[0]["max"]


# SAMPLE FOLDERS

def sample_folders(out, bench, corner, count):
    """The run folders of samples 1 to count, every one of which must be there."""
    root = Path(out) / "spec" / bench
    folders = []
    for seed in range(1, count + 1):
        folder = root / f"{corner}_sample_{seed}"
        if not folder.is_dir():
            raise RecordError(f"{folder} is missing, so sample {seed} of {count} did not run")
        folders.append(folder)
    extra = sorted(path.name for path in root.glob(f"{corner}_sample_*") if path not in folders)
    if extra:
        raise RecordError(f"{root} holds samples beyond {count}: {', '.join(extra)}")
    return folders


def netlists(folder):
    """The cell lines of a run's cells.spice, such as 'th_fc_stage, extracted by Magic'."""
    path = Path(folder) / "cells.spice"
    cells = [line[2:] for line in path.read_text().splitlines() if line.startswith("* th_")]
    if not cells:
        raise RecordError(f"{path} names no cell")
    return cells


def number(text, path, name):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}: {name} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} is {text}")
    return value


# OFFSET

def read_offset(path):
    """The one vos_mv that an offset run printed."""
    path = Path(path)
    values = []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "vos_mv":
            values.append(number(match.group(2), path, "vos_mv"))
    if len(values) != 1:
        raise RecordError(f"{path} prints vos_mv {len(values)} times, and once is expected")
    return values[0]


def sigma_interval(sigma, count, level=0.95):
    """Two-sided confidence interval of a normal population's sigma from a sample sigma (ddof 1)."""
    if count < 2:
        raise RecordError("a sigma needs at least two samples")
    dof = count - 1
    tail = (1 - level) / 2
    return (sigma * math.sqrt(dof / chi2.ppf(1 - tail, dof)),
            sigma * math.sqrt(dof / chi2.ppf(tail, dof)))


def statistics(values):
    count = len(values)
    if count < 2:
        raise RecordError("a sigma needs at least two samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    low, high = sigma_interval(sigma, count)
    return mean, sigma, low, high


def offset_record(out, corner, count):
    folders = sample_folders(out, "offset", corner, count)
    values = [read_offset(folder / "run.log") for folder in folders]
    mean, sigma, low, high = statistics(values)
    lines = [f"seed {seed:3d}: vos_mv {value:.4f}" for seed, value in enumerate(values, 1)]
    lines += [f"vos_mv_mean = {mean:.4g}",
              f"vos_mv_sigma = {sigma:.4g}",
              f"vos_mv_sigma_low95 = {low:.4g}",
              f"vos_mv_sigma_high95 = {high:.4g}"]
    return lines, netlists(folders[0])


# STEP

def read_step(path):
    """Figures of each polarity in a step_post.py log, positive then negative."""
    path = Path(path)
    holds, current = {}, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line:
            continue
        start = HOLD.match(line)
        if start:
            current = start.group(1)
            if current in holds:
                raise RecordError(f"{path} has two {current} holds")
            holds[current] = {}
            continue
        match = FIGURE.match(line)
        if not match or current is None or match.group(1) not in STEP_FIGURES:
            raise RecordError(f"{path}: unexpected line {line[:60]!r}")
        if match.group(1) in holds[current]:
            raise RecordError(f"{path}: {match.group(1)} twice in the {current} hold")
        holds[current][match.group(1)] = number(match.group(2), path, match.group(1))
    if list(holds) != list(POLARITIES):
        raise RecordError(f"{path} holds {', '.join(holds) or 'no'} holds, and positive then negative are expected")
    for polarity, figures in holds.items():
        missing = [name for name in STEP_FIGURES if name not in figures]
        if missing:
            raise RecordError(f"{path}: the {polarity} hold lacks {', '.join(missing)}")
    return holds


def step_line(holds):
    return ", ".join(f"{polarity} ts {holds[polarity]['ts_ns']:.2f} ns error {holds[polarity]['hold_error_pct']:.4f} % "
                     f"cm {holds[polarity]['out_cm_error_mv']:.2f} mV" for polarity in POLARITIES)


def step_record(out, corner, count):
    folders = sample_folders(out, "step", corner, count)
    runs = [read_step(folder / "post.log") for folder in folders]
    lines = []
    nominal = Path(out) / "spec" / "step" / corner / "post.log"
    if nominal.is_file():
        lines.append("no mismatch: " + step_line(read_step(nominal)))
    for seed, holds in enumerate(runs, 1):
        lines.append(f"seed {seed:2d}: " + step_line(holds))

    worst = {}
    for name in STEP_FIGURES:
        for polarity in POLARITIES:
            values = [holds[polarity][name] for holds in runs]
            seed = max(range(count), key=lambda index: values[index]) + 1
            worst[name, polarity] = values[seed - 1]
            lines.append(f"{name}_{polarity}_max = {values[seed - 1]:.4g}  # seed {seed}")

    settling_max, cm_max = row_max("settling"), row_max("output_common_mode")
    ts = max(worst["ts_ns", polarity] for polarity in POLARITIES)
    cm = max(worst["out_cm_error_mv", polarity] for polarity in POLARITIES)
    over_ts = sum(1 for holds in runs if max(holds[p]["ts_ns"] for p in POLARITIES) > settling_max)
    over_cm = sum(1 for holds in runs if max(holds[p]["out_cm_error_mv"] for p in POLARITIES) > cm_max)
    lines.append(f"# settling: worst {ts:.4g} ns, {over_ts} of {count} seeds above {settling_max:g} ns")
    lines.append(f"# output common mode: worst {cm:.4g} mV, {over_cm} of {count} seeds above {cm_max:g} mV")
    return lines, netlists(folders[0])


# RECORD

def write(path, command, revision, corner, count, lines, cells):
    today = datetime.date.today().isoformat()
    header = [f"# Generated by scripts/mismatch_record.py for `{command}` at commit {revision}, {today}",
              f"# corner {corner}, {count} fixed-seed mismatch samples (seeds 1 to {count}); "
              f"netlists: {'; '.join(cells)}"]
    return keep_or_write(path, header + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/mismatch_record.py",
                                     description="Record the samples of a signoff sim mismatch run")
    parser.add_argument("bench", choices=["offset", "step"])
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("record", help="the record to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command to name in the record")
    parser.add_argument("--revision", required=True, help="the commit the run was made at")
    arguments = parser.parse_args(argv)

    build = offset_record if arguments.bench == "offset" else step_record
    lines, cells = build(arguments.out, arguments.corner, arguments.samples)
    written = write(arguments.record, arguments.command, arguments.revision, arguments.corner, arguments.samples,
                    lines, cells)
    for line in lines:
        if not line.startswith(("seed ", "no mismatch")):
            print(line)
    print(kept_or_written(arguments.record, written))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RecordError) as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        sys.exit(1)
