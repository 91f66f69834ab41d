import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold.conditions import ConditionError, corners_of, load_corners  # noqa: E402
from portage_hold import tomlfile  # noqa: E402
from portage_hold.corners import CornerError, config_tables, directions_of, pick, read_values  # noqa: E402
from portage_hold.record import RecordError, config_name, read_record  # noqa: E402
from portage_hold.settling import MeasurementError, RawFileError, measure_holds, read_raw  # noqa: E402

CONFIG = ROOT / "signoff" / "portage_hold.toml"
RECORDS = ROOT / "runs" / "record"
MODEL_RUNS = ROOT / "runs" / "model"
DOCUMENT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"
FIGURE_SIZE = (6.4, 3.6)
DPI = 100
MODEL_STEP_COLUMNS = ("t_ns", "model_v", "transistor_v")
MODEL_SPECTRUM_COLUMNS = ("f_mhz", "model_dbfs")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class DatasheetError(ValueError):
    pass


# CONFIGURATIONS

def configurations(folder=ROOT / "signoff"):
    found = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not found:
        raise DatasheetError(f"{folder} holds no configuration")
    return found


@dataclass(frozen=True)
class Source:
    config: Path
    name: str
    benches: dict  # bench name to its [[bench]] entry
    extracted: frozenset  # cells simulated from their extracted layout
    library: tuple  # cells of [library]
    directions: dict
    about: dict
    figures: dict
    units: dict
    stretch: frozenset
    corners: tuple  # corners that the configuration's own tables list


@dataclass(frozen=True)
class CornerGroup:
    """A configuration whose rows are judged at corners of its own, with those rows."""
    source: Source
    rows: list


def read_source(config, root=ROOT):
    config = Path(config)
    try:
        pairs = config_tables(config, root)
        directions = directions_of(pairs)
    except CornerError as error:
        raise DatasheetError(str(error)) from None
    tables = [table for _, table in pairs]
    table = tables[0]
    try:
        corners = tuple(corner for path, part in pairs for corner in corners_of(part, path))
    except ConditionError as error:
        raise DatasheetError(str(error)) from None

    library = table.get("library", {})
    cells = tuple(library.get("cells", []))
    extracted = set()
    if library.get("layout") and library.get("parasitics"):
        extracted |= set(cells)
    for cell in table.get("cell", []):
        if cell.get("layout") and cell.get("parasitics") and "name" in cell:
            extracted.add(cell["name"])

    # The included limits come first, as in signoff's own table
    rows = [row for part in tables[1:] + tables[:1] for row in part.get("spec", [])]
    return Source(config, config_name(config), {bench["name"]: bench for bench in table.get("bench", [])},
                  frozenset(extracted), cells, directions,
                  {row["name"]: row.get("about", "") for row in rows},
                  {row["name"]: row["figure"] for row in rows},
                  {row["name"]: row.get("unit", "") for row in rows},
                  frozenset(row["name"] for row in rows if row.get("stretch")), corners)


def netlist_of(source, figure, root=ROOT):
    """Which netlist printed a figure, from the bench's deck and the layout keys of the configuration.

    signoff labels every row of a models configuration 'schematic' even where [[cell]] layout keys
    make its benches simulate extracted cells, so the label is worked out here instead.
    """
    bench, _, name = figure.partition(".")
    if bench == "model":
        return "model"
    if name in ("area_um2", "width_um", "height_um"):
        return "layout"
    entry = source.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"{source.config}: figure {figure} names no [[bench]] of that configuration")
    if "deck" in entry:
        try:
            deck = (root / entry["deck"]).read_text()
        except FileNotFoundError:
            raise DatasheetError(f"{source.config}: the deck {entry['deck']} of bench {bench} is missing") from None
        included = {Path(match).stem for match in re.findall(r"(?im)^\s*\.include\s+\$ROOT/spice/(\S+)\.spice", deck)}
    else:
        # A command bench reaches its blocks through $SIGNOFF_NETLIST, which holds the cells it lists.
        listed = entry.get("cell", [])
        included = {listed} if isinstance(listed, str) else set(listed)
    simulated = [cell for cell in source.library if cell in included]
    extracted = [cell for cell in simulated if cell in source.extracted]
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted)


# RECORDS

def row_limit(direction):
    if direction.min is not None and direction.max is not None:
        return f"{direction.min:g} to {direction.max:g}"
    if direction.min is not None:
        return f"at least {direction.min:g}"
    return f"at most {direction.max:g}"


def number(value):
    # A figure that rounds to zero prints as 0, never as -0
    text = f"{value:.4g}"
    return "0" if float(text) == 0 else text


@dataclass
class TableRow:
    name: str
    about: str
    limit: str
    unit: str
    cells: dict  # corner to text
    worst: str
    netlist: str
    bench: str
    run: str
    stretch: bool


def spec_rows(source, record, corners, root=ROOT):
    """Every row of a configuration, with its recorded values by corner and its worst corner."""
    try:
        values = read_values(record.values)
        worst = {entry.row: entry for entry in pick(values, source.directions)}
    except CornerError as error:
        raise DatasheetError(str(error)) from None
    rows = []
    for name in source.figures:
        direction = source.directions[name]
        entries = [value for value in values if value.row == name]
        cells = {}
        for entry in entries:
            if entry.corner not in corners:
                raise DatasheetError(f"{record.values}: row {name} has a value at {entry.where!r}, which is no corner of the table")
            text = number(entry.value)
            rest = entry.where.partition(",")[2].strip()
            if rest:
                text += f" ({rest})"
            cells[entry.corner] = f"{cells[entry.corner]}, {text}" if entry.corner in cells else text
        chosen = worst.get(name)
        figure = source.figures[name]
        rows.append(TableRow(
            name, source.about.get(name, ""), row_limit(direction),
            source.units.get(name) or next((entry.unit for entry in entries if entry.unit), ""), cells,
            f"{chosen.where}: {number(chosen.value)}" if chosen else "none recorded",
            netlist_of(source, figure, root), figure.partition(".")[0], record.run, name in source.stretch))
    return rows


def load_records(sources, records=RECORDS):
    loaded = {}
    for source in sources:
        try:
            loaded[source.name] = read_record(source.name, records)
        except RecordError as error:
            raise DatasheetError(str(error)) from None
    return loaded


# MODEL PARAMETERS

@dataclass
class ModelFile:
    corner: str
    comments: list
    parameters: dict  # name to (value, comment)


def read_model_file(path, corner):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run `make model` to write the model parameters at {corner}") from None
    comments, parameters = [], {}
    for index, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            comments.append(text.lstrip("#").strip())
            continue
        body, _, note = line.partition("  #")
        name, equals, value = body.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
            raise DatasheetError(f"{path}:{index}: {line!r} is no 'name = value' line")
        if name in parameters:
            raise DatasheetError(f"{path}:{index}: {name} is given twice")
        parameters[name] = (value, note.strip())
    if not parameters:
        raise DatasheetError(f"{path} holds no parameter")
    return ModelFile(corner, comments, parameters)


def read_model_files(corners, folder=MODEL_RUNS):
    return [read_model_file(Path(folder) / f"{corner}.txt", corner) for corner in corners]


# SIMULATIONS

def check_model_bench(config=CONFIG):
    if "model" not in {bench.get("name") for bench in tomlfile.load(config, DatasheetError).get("bench", [])}:
        raise DatasheetError(f"{config} has no model bench yet, so the model's step and spectrum can't be drawn")


def bench_groups(corners):
    """signoff sim arguments of the runs that the plots read, by folder.

    --samples reaches every bench of its run, rows or not, so the offset runs alone.
    """
    return {
        "step": ["step", "--corner", ",".join(corners)],
        "tt": ["loop_dm", "noise", "model", "--corner", "tt"],
        "offset": ["offset", "--corner", "tt", "--samples", "30"],
    }


def simulate(out, jobs, groups, config=CONFIG):
    """Run each group of benches in its own folder under out."""
    folders = {}
    for name, arguments in groups.items():
        folder = Path(out) / name
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *arguments, "-j", str(jobs), "--out", str(folder)]
        print("datasheet:", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (Path(out) / f"{name}.log").write_text(result.stdout + result.stderr)
        # signoff sim exits 1 for a missed row as well as for a failed run, so the runs are told
        # apart by its summary lines, and the files that the plots read are checked again below.
        benches = arguments[:arguments.index("--corner")]
        faults = run_faults(result.stdout, benches)
        if result.returncode not in (0, 1) or faults:
            reason = faults[0] if faults else (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[-1]
            raise DatasheetError(f"{' '.join(command)} failed: {reason}; see {Path(out) / f'{name}.log'}")
        folders[name] = folder / "spec"
    return folders


FIGURE_SUMMARY = r"\w+=[^\s,]+(\(sigma [^)]*\))?"
SUMMARY = re.compile(rf"^{FIGURE_SUMMARY}(, {FIGURE_SUMMARY})*( and \d+ more)?$")


def run_faults(stdout, benches):
    """The summary lines of signoff sim that report a failed run or a missing figure."""
    faults, seen = [], set()
    for line in stdout.splitlines():
        if not line.strip() or line.startswith(("row ", "Not a sign-off")):
            continue
        label, _, summary = line.partition(": ")
        seen.add(label.split()[0])
        if not SUMMARY.match(summary) or "=none" in summary:
            faults.append(line)
    faults += [f"no run of {bench} was reported" for bench in benches if bench not in seen]
    return faults


def run_folder(spec, bench, point):
    folder = Path(spec) / bench / point
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so signoff sim did not run {bench} at {point}")
    return folder


def read_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                continue
    return figures


def offset_samples(spec, samples=30):
    values = []
    for index in range(1, samples + 1):
        log = run_folder(spec, "offset", f"tt_sample_{index}") / "run.log"
        found = read_figures(log).get("vos_mv") if log.is_file() else None
        if not found:
            raise DatasheetError(f"{log} prints no vos_mv")
        values.append(found[-1])
    return np.array(values)


def read_columns(path, columns):
    """Columns of a CSV file with exactly this header, as arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(name.strip() for name in header) != columns:
        raise DatasheetError(f"{path}: the header is {header}, and {','.join(columns)} is needed")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{line}: {','.join(fields)!r} is not a row of numbers") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise DatasheetError(f"{path}:{line}: {len(values)} fields or a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} rows of numbers, and at least 2 are needed")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; the bench writes it with wrdata") from None
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds {len(lines)} lines, too few for a curve")
    header, body = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: the header {' '.join(header)} has no {', '.join(missing)}")
    if any(len(line) != len(header) for line in body):
        raise DatasheetError(f"{path}: the lines do not all have the {len(header)} columns of the header")
    try:
        table = np.array([[float(word) for word in line] for line in body])
    except ValueError:
        raise DatasheetError(f"{path}: a line below the header is not all numbers") from None
    if not np.isfinite(table).all():
        raise DatasheetError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in [header[0], *names]}


# PLOTS

def new_figure(title, netlist, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] * (1 + 0.45 * (rows - 1))),
                                squeeze=False, sharex=True)
    figure.suptitle(title, fontsize=10)
    figure.text(0.99, 0.01, netlist, ha="right", va="bottom", fontsize=8, color="0.35")
    return figure, axes[:, 0]


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    for axis in figure.axes:
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_step(raws, path, netlist, band_mv=1.0):
    figure, (top, bottom) = new_figure("Held +1.0 V step at every corner, 0.1 % band", netlist, rows=2)
    for corner, raw in raws.items():
        try:
            vectors = read_raw(raw)
            hold = measure_holds(vectors)[0]
        except FileNotFoundError:
            raise DatasheetError(f"{raw} is missing; the step bench writes it") from None
        except (RawFileError, MeasurementError) as error:
            raise DatasheetError(f"{raw}: {error}") from None
        t = vectors["time"]
        vout = vectors["v(voutp)"] - vectors["v(voutn)"]
        inside = (t >= hold.start - 2e-9) & (t <= hold.start + 80e-9)
        shown = (t[inside] - hold.start) * 1e9
        line, = top.plot(shown, vout[inside], linewidth=1, label=f"{corner}, {hold.ts_ns:.1f} ns")
        bottom.plot(shown, 1e3 * (vout[inside] - hold.final), linewidth=1, color=line.get_color())
    for level in (-band_mv, band_mv):
        bottom.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
    top.set_ylabel("voutp - voutn (V)", fontsize=8)
    top.legend(fontsize=7, title="0.1 % settling", title_fontsize=7)
    bottom.set_ylim(-5 * band_mv, 5 * band_mv)
    bottom.set_ylabel("error from final (mV)", fontsize=8)
    bottom.set_xlabel("time from the start of hold (ns)", fontsize=8)
    return save(figure, path)


def plot_loop(data, path, netlist):
    figure, (magnitude, phase) = new_figure("Differential loop gain in hold", netlist, rows=2)
    frequency = data["frequency"]
    magnitude.semilogx(frequency, data["tdb"], linewidth=1)
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.semilogx(frequency, data["tph"], linewidth=1)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    crossing = np.flatnonzero(np.diff(np.sign(data["tdb"])) < 0)
    if crossing.size:
        index = crossing[0]
        ugf = float(np.interp(0, [data["tdb"][index + 1], data["tdb"][index]], [frequency[index + 1], frequency[index]]))
        margin = 180 + float(np.interp(ugf, frequency, data["tph"]))
        for axis in (magnitude, phase):
            axis.axvline(ugf, color="0.5", linestyle=":", linewidth=0.8)
        magnitude.set_title(f"crossover {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg", fontsize=8)
    return save(figure, path)


def plot_noise(data, path, netlist):
    figure, (axis,) = new_figure("Hold-mode output noise density, voutp - voutn", netlist)
    axis.loglog(data["frequency"], 1e9 * data["onoise_spectrum"], linewidth=1)
    axis.set_ylabel("density (nV/sqrt(Hz))", fontsize=8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    return save(figure, path)


def plot_offset(values, path, netlist):
    figure, (axis,) = new_figure(f"Held output offset, {len(values)} mismatch seeds at tt", netlist)
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    sigma = float(np.std(values, ddof=1))
    axis.set_title(f"mean {np.mean(values):.3g} mV, sigma {sigma:.3g} mV", fontsize=8)
    axis.set_xlabel("voutp - voutn at zero input (mV)", fontsize=8)
    axis.set_ylabel("seeds", fontsize=8)
    return save(figure, path)


def plot_model_step(path_csv, path, netlist="model"):
    data = read_columns(path_csv, MODEL_STEP_COLUMNS)
    figure, (top, bottom) = new_figure("Model step over the transistors' step at tt", netlist, rows=2)
    top.plot(data["t_ns"], data["transistor_v"], linewidth=1.2, label="transistors")
    top.plot(data["t_ns"], data["model_v"], linewidth=1, linestyle="--", label="model")
    top.set_ylabel("differential output (V)", fontsize=8)
    top.legend(fontsize=7)
    bottom.plot(data["t_ns"], 1e3 * (data["model_v"] - data["transistor_v"]), linewidth=1)
    bottom.set_ylabel("model - transistors (mV)", fontsize=8)
    bottom.set_xlabel("time from the start of hold (ns)", fontsize=8)
    return save(figure, path)


def plot_model_spectrum(path_csv, path, netlist="model"):
    data = read_columns(path_csv, MODEL_SPECTRUM_COLUMNS)
    figure, (axis,) = new_figure("Model spectrum of the held samples, input near Nyquist", netlist)
    axis.plot(data["f_mhz"], data["model_dbfs"], linewidth=1)
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("level (dBFS)", fontsize=8)
    return save(figure, path)


def plot_layout(path, work):
    """The layout picture of scripts/layout_picture.py, under a title."""
    raw = Path(work) / "layout.png"
    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [python, str(ROOT / "scripts" / "layout_picture.py"), "--out", str(raw), "--width", "1000"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not raw.is_file():
        raise DatasheetError(f"{' '.join(command)} failed: {(result.stderr.strip().splitlines() or ['no picture'])[-1]}")
    image = plt.imread(raw)
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(FIGURE_SIZE[0], FIGURE_SIZE[0] * height / width + 0.5))
    axis = figure.add_axes((0, 0, 1, 1 - 0.5 / figure.get_figheight()))
    axis.imshow(image)
    axis.axis("off")
    figure.suptitle("Drawn OTA core, th_fc_stage (left) and th_out_stage (right)", fontsize=10)
    figure.text(0.99, 0.01, "layout", ha="right", va="bottom", fontsize=8, color="0.35")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# DOCUMENT

PINS = [
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
    ("ibias", "input", "10 uA reference current sunk into the IP"),
    ("phi1, phi2", "input", "track and hold phases, CMOS levels"),
    ("vinp, vinn", "input", "analog input, common mode VDD/2"),
    ("voutp, voutn", "output", "held output, 1 pF load per side"),
]

CONDITIONS = [
    ("Supply", "1.62 to 1.98 V"),
    ("Temperature", "-40 to 85 C"),
    ("Sample rate", "10 MS/s"),
    ("Sampling capacitor", "1 pF per side"),
    ("Full scale", "plus or minus 1.0 V differential"),
    ("Load", "1 pF per side"),
]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def tree_commit():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/datasheet.md",
                            ":(exclude)doc/datasheet"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return commit[:7] + (" (dirty)" if dirty else "")


def area_figures(records):
    areas = {}
    for cell in ("th_fc_stage", "th_out_stage"):
        record = records.get(cell)
        if record is None or f"{cell}.area_um2" not in record.figures:
            raise DatasheetError(f"the record of signoff/{cell}.toml has no {cell}.area_um2")
        areas[cell] = (record.figures[f"{cell}.area_um2"], record.figures.get(f"{cell}.wiring_fF"), record.run)
    return areas


def power_figure(rows):
    for row in rows:
        if row.name == "power" and row.cells:
            return row
    raise DatasheetError("no record holds a value of the power row")


def _meaning_note(rows):
    stale = [row.name for row in rows if "schematic" in row.about and row.netlist.startswith("extracted")]
    if not stale:
        return []
    return [f"The meanings are the specification's own words. Where one names the schematic ({', '.join(stale)}),",
            "the Netlist column above gives the netlist that the recorded run simulated.", ""]


def corner_group_lines(group):
    corners = group.source.corners
    header = ["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C",
              *(f"{row.name} ({row.unit})" if row.unit else row.name for row in group.rows)]
    table = [(corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
              corner.res if corner.res == corner.cap else f"{corner.res}, {corner.cap}",
              *(row.cells.get(corner.name, "") for row in group.rows)) for corner in corners]
    return [
        f"### {group.source.config.name}",
        "",
        f"These rows are judged at the {len(corners)} corners that the configuration lists itself.",
        "",
        markdown_table(header, table),
        "",
        markdown_table(["Row", "Limit", "Worst", "Netlist", "Bench", "Run"],
                       [(row.name, row.limit, row.worst, row.netlist, row.bench, row.run) for row in group.rows]),
        "",
    ]


def write_document(path, corners, rows, records, models, areas, plots, plot_run, groups=()):
    corner_names = [corner.name for corner in corners]
    power = power_figure(rows)
    grouped = [row for group in groups for row in group.rows]
    lines = [
        "# portage-hold datasheet",
        "",
        "This file is generated by `make datasheet` (scripts/datasheet.py) and is not edited by hand. Its",
        "tables come from the records in runs/record/ and runs/model/, and its plots from the signoff sim",
        f"runs that the same command made at commit {plot_run}.",
        "",
        "portage-hold is a fully differential flip-around track-and-hold on SKY130, the front end of a",
        "10-bit, 10 MS/s switched-capacitor converter. Each side samples its input on 1 pF through a",
        "bootstrapped switch with bottom-plate sampling. In hold the same capacitors are flipped around a",
        "two-stage Miller OTA, so the held output equals the sampled input with a gain of one. A",
        "switched-capacitor common-mode loop closes around each stage of the OTA.",
        "",
        "## Pins",
        "",
        markdown_table(["Pin", "Direction", "Function"], PINS),
        "",
        "## Operating conditions",
        "",
        markdown_table(["Condition", "Range"], CONDITIONS),
        "",
        "Every row is judged at the corners below, unless it names fewer.",
        "",
        markdown_table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                       [(corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}") for corner in corners]),
        "",
        "## Results",
        "",
        "Every row of every configuration in signoff/ is listed at each of its corners. The worst corner",
        "is the one whose figure lies nearest to the limit, or furthest past it (the largest figure of a",
        "max row, the smallest of a min row). Where a bench prints a figure more than once at a corner",
        "(both polarities of the step, both common-mode loops), every value is given. Stretch rows gate",
        "nothing.",
        "",
        markdown_table(
            ["Row", "Limit", "Unit", *corner_names, "Worst", "Netlist", "Bench", "Run"],
            [(f"{row.name} (stretch)" if row.stretch else row.name, row.limit, row.unit,
              *(row.cells.get(corner, "") for corner in corner_names), row.worst, row.netlist, row.bench,
              row.run) for row in rows]),
        "",
        "The Netlist column is worked out from the configuration and the bench, and not taken from",
        "signoff's values.csv. That file labels every row of signoff/portage_hold.toml 'schematic',",
        "although the [[cell]] entries of th_fc_stage and th_out_stage (parasitics = \"c\") make every bench",
        "that includes them simulate both cells as extracted by Magic, capacitance only, beside the",
        "schematic bias, CMFB and sampler. signoff/portage_hold_devices.toml is schematic throughout, the",
        "rows of signoff/th_fc_stage.toml and signoff/th_out_stage.toml run on their extracted block, and",
        "a row whose figure is model.* comes from the behavioural model.",
        "",
        *(line for group in groups for line in corner_group_lines(group)),
        markdown_table(["Row", "Meaning"], [(row.name, row.about) for row in rows + grouped if row.about]),
        "",
        *_meaning_note(rows + grouped),
        "The runs behind the table:",
        "",
        markdown_table(["Configuration", "Commit", "Date", "Verdict"],
                       [(record.config, record.run, record.date, record.verdict_line)
                        for record in records.values()]),
        "",
        "## Area and power",
        "",
        markdown_table(["Block", "Area (um2)", "Wiring (fF)", "Run"],
                       [(cell, f"{area:.0f}", "" if wiring is None else f"{wiring:.0f}", run)
                        for cell, (area, wiring, run) in areas.items()]
                       + [("OTA core, both cells", f"{sum(area for area, _, _ in areas.values()):.0f}", "", "")]),
        "",
        f"The power at 10 MS/s is {', '.join(f'{power.cells[corner]} {power.unit} at {corner}' for corner in corner_names if corner in power.cells)}"
        f" ({power.netlist}, run {power.run}).",
        "",
        "## Model",
        "",
        "The behavioural model's parameters at each corner, as `make model` wrote them:",
        "",
    ]
    names = list(dict.fromkeys(name for model in models for name in model.parameters))
    notes = {name: next((model.parameters[name][1] for model in models if name in model.parameters
                         and model.parameters[name][1]), "") for name in names}
    lines += [
        markdown_table(["Parameter", *(model.corner for model in models), "Note"],
                       [(name, *(model.parameters.get(name, ("",))[0] for model in models), notes[name])
                        for name in names]),
        "",
        markdown_table(["Corner", "Written by"], [(model.corner, model.comments[0] if model.comments else "")
                                                  for model in models]),
        "",
        "## Plots",
        "",
    ]
    for title, image, text in plots:
        lines += [f"### {title}", "", text, "", f"![{title}]({Path(image).relative_to(path.parent).as_posix()})", ""]
    path.write_text("\n".join(lines))
    return path


# MAIN

def prepare(records_folder=RECORDS, models_folder=MODEL_RUNS, config=CONFIG):
    """Everything the tables need, read and checked before any simulation starts."""
    try:
        corners = load_corners()
    except ConditionError as error:
        raise DatasheetError(str(error)) from None
    corner_names = [corner.name for corner in corners]
    sources = [read_source(path) for path in configurations()]
    records = load_records(sources, records_folder)
    rows, groups = [], []
    for source in sources:
        if any(corner.name not in corner_names for corner in source.corners):
            own = [corner.name for corner in source.corners]
            groups.append(CornerGroup(source, spec_rows(source, records[source.name], own)))
        else:
            rows += spec_rows(source, records[source.name], corner_names)
    models = read_model_files(corner_names, models_folder)
    areas = area_figures(records)
    check_model_bench(config)
    return corners, rows, groups, records, models, areas, read_source(config)


def draw(folders, corners, work, source):
    netlists = {bench: netlist_of(source, f"{bench}.") for bench in ("step", "loop_dm", "noise", "offset")}
    raws = {corner.name: run_folder(folders["step"], "step", corner.name) / "step.raw" for corner in corners}
    tt = folders["tt"]
    loop = read_wrdata(run_folder(tt, "loop_dm", "tt") / "loop_dm.txt", ["tdb", "tph"])
    noise = read_wrdata(run_folder(tt, "noise", "tt") / "noise_hold.txt", ["onoise_spectrum"])
    model = run_folder(tt, "model", "tt")
    return [
        ("Held step", plot_step(raws, PLOTS / "step.png", netlists["step"]),
         "The +1.0 V hold at every corner, from the step bench, with the 0.1 % band of 1 mV about the final value."),
        ("Loop gain", plot_loop(loop, PLOTS / "loop_dm.png", netlists["loop_dm"]),
         "Return ratio of the differential loop in hold at tt, from the Tian probe of the loop_dm bench."),
        ("Noise", plot_noise(noise, PLOTS / "noise.png", netlists["noise"]),
         "Output noise density of the hold configuration at tt, from the noise bench."),
        ("Offset", plot_offset(offset_samples(folders["offset"]), PLOTS / "offset.png", netlists["offset"]),
         "Held output at zero input for 30 fixed mismatch seeds at tt, from the offset bench."),
        ("Model step", plot_model_step(model / "step.csv", PLOTS / "model_step.png"),
         "The model's held step over the transistors' at tt, from the model bench."),
        ("Model spectrum", plot_model_spectrum(model / "spectrum.csv", PLOTS / "model_spectrum.png"),
         "The model's spectrum of held samples for an input near Nyquist at tt, from the model bench."),
        ("Layout", plot_layout(PLOTS / "layout.png", work),
         "The drawn OTA core from the GDS of `make layout`, by scripts/layout_picture.py."),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md and its plots")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet", help="folder of the signoff sim runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corners, rows, groups, records, models, areas, source = prepare()
        args.out.mkdir(parents=True, exist_ok=True)
        run = tree_commit()
        folders = simulate(args.out.resolve(), args.jobs, bench_groups([corner.name for corner in corners]))
        plots = draw(folders, corners, args.out, source)
        path = write_document(DOCUMENT, corners, rows, records, models, areas, plots, run, groups)
    except (DatasheetError, RecordError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{path.relative_to(ROOT)}: {len(rows) + sum(len(group.rows) for group in groups)} rows, {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
