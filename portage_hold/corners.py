import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from portage_hold import tomlfile

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        """The corner alone, without the sample statistic or conditions after the comma."""
        return self.where.split(",")[0].strip()


@dataclass(frozen=True)
class Direction:
    row: str
    min: float | None
    max: float | None
    source: Path

    def margin(self, value):
        """Distance inside the nearer limit, negative past it, in the row's unit."""
        distances = []
        if self.min is not None:
            distances.append(value - self.min)
        if self.max is not None:
            distances.append(self.max - value)
        return min(distances)


@dataclass(frozen=True)
class Worst:
    row: str
    where: str
    value: float
    unit: str
    count: int


# VALUES TABLE

def read_values(path):
    """Every value of a spec/values.csv, in the order of the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CornerError(f"{path} is missing") from None
    except OSError as error:
        raise CornerError(f"{path} can't be read ({error.strerror})") from None

    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None:
        raise CornerError(f"{path} is empty")
    missing = [column for column in COLUMNS if column not in reader.fieldnames]
    if missing:
        raise CornerError(f"{path} has no column {', '.join(missing)} (header: {','.join(reader.fieldnames)})")

    values = []
    for line, record in enumerate(reader, start=2):
        if None in record or any(record[column] is None for column in COLUMNS):
            raise CornerError(f"{path}:{line}: the line does not have {len(reader.fieldnames)} fields")
        row, where = record["row"].strip(), record["where"].strip()
        if not row or not where:
            raise CornerError(f"{path}:{line}: empty row or where")
        try:
            value = float(record["value"])
        except ValueError:
            raise CornerError(f"{path}:{line}: value {record['value']!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise CornerError(f"{path}:{line}: value {record['value']!r} of row {row} is not finite")
        values.append(Value(row, where, value, record["unit"].strip(), record["netlist"].strip()))
    if not values:
        raise CornerError(f"{path} holds no value")
    return values


# LIMITS FILES

def config_tables(config, root=None):
    """(path, table) of the configuration and of every file it includes, the configuration first.

    As in signoff, include paths are relative to the project's root.
    """
    config = Path(config)
    root = Path(root) if root is not None else ROOT
    tables, pending = [], [config]
    while pending:
        path = pending.pop(0)
        if path.resolve() in [known.resolve() for known, _ in tables]:
            continue
        table = tomlfile.load(path, CornerError)
        tables.append((path, table))
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(root / name)
    return tables


def read_directions(config, root=None):
    """min and max of every [[spec]] row of a configuration and its included files, by row name."""
    return directions_of(config_tables(config, root))


def directions_of(tables):
    """min and max of every [[spec]] row of (path, table) pairs, by row name."""
    directions = {}
    for path, table in tables:
        for entry in table.get("spec", []):
            name = entry.get("name")
            if not name:
                raise CornerError(f"{path} has a [[spec]] row without a name")
            low, high = entry.get("min"), entry.get("max")
            if low is None and high is None:
                raise CornerError(f"{path}: row {name} has neither min nor max")
            for bound in (low, high):
                if bound is not None and not isinstance(bound, (int, float)):
                    raise CornerError(f"{path}: row {name} has a limit {bound!r} that is not a number")
            direction = Direction(name, low, high, path)
            known = directions.get(name)
            if known and (known.min, known.max) != (low, high):
                raise CornerError(f"row {name} has other limits in {known.source} and in {path}")
            directions[name] = direction
    return directions


# PICKER

def pick(values, directions):
    """The worst value of every row, in the order in which the rows first appear.

    A max row takes its largest value and a min row its smallest. A row with both takes the value
    with the least margin to its nearer limit. Of equal values the first in the table is kept.
    """
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)

    missing = [row for row in by_row if row not in directions]
    if missing:
        raise CornerError(f"no limits file gives a min or max for row {', '.join(missing)}")

    worst = []
    for row, entries in by_row.items():
        direction = directions[row]
        chosen = min(entries, key=lambda entry: direction.margin(entry.value))
        worst.append(Worst(row, chosen.where, chosen.value, chosen.unit, len(entries)))
    return worst


def worst_corners(values_path, config, root=None):
    return pick(read_values(values_path), read_directions(config, root))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m portage_hold.corners",
                                     description="worst corner and figure of every row of a signoff values table")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("config", type=Path, help="the signoff configuration of that run")
    args = parser.parse_args(argv)
    try:
        worst = worst_corners(args.values, args.config)
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    width = max(len(entry.row) for entry in worst)
    where_width = max(len(entry.where) for entry in worst)
    for entry in worst:
        print(f"{entry.row:<{width}}  {entry.where:<{where_width}}  {entry.value:.6g}  {entry.unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
