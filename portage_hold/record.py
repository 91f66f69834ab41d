import argparse
import datetime
import hashlib
import json
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from portage_hold import tomlfile
from portage_hold.corners import CornerError, read_values

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "runs" / "record"
COPIED = ("spec/values.csv", "spec/table.md")
FINISHED = {"PASS", "OPEN", "FAIL"}


class RecordError(ValueError):
    pass


@dataclass
class Record:
    name: str
    config: str
    commit: str
    dirty: bool
    date: str
    verdict: str
    verdict_line: str
    figures: dict = field(default_factory=dict)
    folder: Path | None = None

    @property
    def values(self):
        return self.folder / "values.csv"

    @property
    def table(self):
        return self.folder / "table.md"

    @property
    def run(self):
        """The commit as the datasheet names a run, with a mark when the tree had changes."""
        return self.commit[:7] + (" (dirty)" if self.dirty else "")


# CONFIGURATION NAMES

def config_name(config):
    config = Path(config)
    table = tomlfile.load(config, RecordError)
    name = table.get("name", config.stem)
    if "$" in name:
        raise RecordError(f"{config}: the name {name!r} depends on [vars], which make record does not resolve")
    return name


# GIT

def _git(*arguments, root=ROOT):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def tree_state(root=ROOT):
    """HEAD and whether the tree differs from it, leaving out the records themselves."""
    commit = _git("rev-parse", "HEAD", root=root)
    changes = _git("status", "--porcelain", "--", ".", ":(exclude)runs/record", root=root)
    return commit, bool(changes)


def uncommitted_changes(left_out, root=ROOT):
    """Whether a tracked file differs from HEAD, leaving out the folder of the records being written."""
    place, top = Path(left_out).resolve(), Path(root).resolve()
    scope = [f":(exclude){place.relative_to(top).as_posix()}"] if place.is_relative_to(top) else []
    return bool(_git("status", "--porcelain", "--untracked-files=no", "--", ".", *scope, root=root))


# HAND-RUN RECORDS

def keep_or_write(path, lines):
    """Write a record's lines, unless the record in the tree repeats every line but the first.

    The first line names the command, the commit and the date, so a rerun with the same figures
    keeps the record that it repeats and leaves the tree clean. Returns whether it wrote.
    """
    path = Path(path)
    if path.is_file() and path.read_text().splitlines()[1:] == list(lines[1:]):
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return True


def kept_or_written(path, written):
    return f"recorded {path}" if written else f"{path} already holds these figures, and is left as it is"


# FINISHED RUN

def verdict_line(report):
    """The last line of `signoff run`, composed again from its report.json."""
    counts, not_applicable = {}, []
    for name, check in report.get("checks", {}).items():
        status = check.get("status", "")
        if status == "n/a":
            not_applicable.append(name)
        else:
            counts.setdefault(status, []).append(name)
    parts = [f"{len(counts.pop('pass', []))} passed"]
    parts += [f"{status}: {', '.join(names)}" for status, names in sorted(counts.items())]
    if not_applicable:
        parts.append(f"not applicable: {', '.join(not_applicable)}")
    signed = "" if report["verdict"] == "PASS" else " (not signed off)"
    return f"SIGNOFF {report['verdict']} {report['name']}{signed}: {'; '.join(parts)}"


def check_run(config, build=None, root=ROOT):
    """The report of the finished run of a configuration, or RecordError saying what is wrong."""
    name = config_name(config)
    folder = Path(build) if build is not None else root / "build" / "signoff" / name
    hint = f"run `signoff run {config}` first"
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{config}: {report_path} is missing, so there is no finished run; {hint}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{config}: {report_path} can't be read ({error}); {hint}") from None

    if report.get("name") != name:
        raise RecordError(f"{config}: {report_path} is the run of {report.get('name')!r}, not of {name!r}")
    verdict = report.get("verdict")
    if verdict not in FINISHED:
        raise RecordError(f"{config}: the run ended in {verdict!r}, which is no whole run "
                          f"(--only or --early, or an unread configuration); {hint}")
    if report.get("not_run"):
        raise RecordError(f"{config}: the run left out {', '.join(report['not_run'])}; {hint}")
    for path in COPIED:
        if not (folder / path).is_file():
            raise RecordError(f"{config}: {folder / path} is missing; {hint}")
    try:
        read_values(folder / "spec" / "values.csv")
    except CornerError as error:
        raise RecordError(f"{config}: {error}") from None

    # The run must have read the files that stand in the tree now, or its commit would be wrong.
    # Files under build/ are left out, because make layout writes a new GDS time stamp each time.
    changed = []
    for path, digest in report.get("inputs", {}).items():
        if generated(path):
            continue
        source = root / path
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            changed.append(path)
    if changed:
        raise RecordError(f"{config}: the run read other versions of {', '.join(changed)} than the tree holds; {hint}")
    return folder, report


def generated(path):
    return Path(path).parts[:1] == ("build",)


# RECORD FILE

def _toml_string(text):
    return json.dumps(text, ensure_ascii=False)


def write_record(config, folder, report, commit, dirty, records=RECORDS):
    name = report["name"]
    date = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    target = Path(records) / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for path in COPIED:
        shutil.copyfile(folder / path, target / Path(path).name)

    lines = [
        "# Written by make record from the signoff run in build/signoff; values.csv and table.md are that run's",
        f"config = {_toml_string(str(config))}",
        f"commit = {_toml_string(commit)}",
        f"dirty = {'true' if dirty else 'false'}",
        f"date = {_toml_string(date.isoformat(timespec='seconds'))}",
        f"verdict = {_toml_string(report['verdict'])}",
        f"verdict_line = {_toml_string(verdict_line(report))}",
        "unchecked = [" + ", ".join(_toml_string(path) for path in report.get("inputs", {}) if generated(path)) + "]",
        "",
        "[figures]",
    ]
    for figure, value in report.get("figures", {}).items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            lines.append(f"{_toml_string(figure)} = {value!r}")
    (target / "record.toml").write_text("\n".join(lines) + "\n")
    return target


def read_record(name, records=RECORDS):
    """A record written by make record, checked for every file and key the datasheet reads."""
    folder = Path(records) / name
    path = folder / "record.toml"
    table = tomlfile.load(path, RecordError,
                          missing=f"{path} is missing; run `signoff run` on the configuration {name}, then `make record`")
    keys = ("config", "commit", "dirty", "date", "verdict", "verdict_line")
    missing = [key for key in keys if key not in table]
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    for copied in ("values.csv", "table.md"):
        if not (folder / copied).is_file():
            raise RecordError(f"{folder / copied} is missing; run `make record` again")
    return Record(name, table["config"], table["commit"], table["dirty"], table["date"], table["verdict"],
                  table["verdict_line"], dict(table.get("figures", {})), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m portage_hold.record",
                                     description="copy the tables of finished signoff runs into runs/record/")
    parser.add_argument("configs", nargs="+", type=Path)
    parser.add_argument("--records", type=Path, default=RECORDS)
    args = parser.parse_args(argv)

    # Every run is checked before the first is copied, so a failure leaves the records as they were.
    try:
        commit, dirty = tree_state()
        runs = [(config, *check_run(config)) for config in args.configs]
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    for config, folder, report in runs:
        target = write_record(config, folder, report, commit, dirty, args.records)
        print(f"{target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}: {verdict_line(report)}")
    if dirty:
        print("record: the tree differs from HEAD, so the records say dirty = true", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
