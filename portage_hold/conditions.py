import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from portage_hold import tomlfile

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "portage_hold.limits.toml"


class ConditionError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass(frozen=True)
class Conditions:
    corner: Corner
    temp: float | None
    vdd: float | None

    def signoff_arguments(self):
        """Arguments of `signoff sim` for these conditions."""
        words = ["--corner", self.corner.name]
        if self.temp is not None:
            words += ["--at", f"temp={self.temp:g}"]
        if self.vdd is not None:
            words += ["--at", f"vdd={self.vdd:g}"]
        return words


def load_corners(path=LIMITS):
    path = Path(path)
    corners = corners_of(tomlfile.load(path, ConditionError), path)
    if not corners:
        raise ConditionError(f"{path} lists no corner")
    return corners


def corners_of(table, path):
    """The [[corner]] entries of one configuration table, which may list none."""
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typical"), entry.get("cap", "typical")))
        except (KeyError, TypeError, ValueError):
            raise ConditionError(f"{path} has a corner without a name, process, vdd and temp: {entry}") from None
    return corners


def number(text, what):
    if text in (None, ""):
        return None
    try:
        return float(text)
    except ValueError:
        raise ConditionError(f"{what} {text!r} is not a number") from None


def resolve(name, temp=None, vdd=None, corners=None):
    """A corner by its own name, or by its process with the corner nearest in temperature."""
    corners = load_corners() if corners is None else corners
    temp, vdd = number(temp, "TEMP"), number(vdd, "VDD")
    by_name = {corner.name: corner for corner in corners}
    if name in by_name:
        return Conditions(by_name[name], temp, vdd)

    candidates = [corner for corner in corners if corner.process == name]
    if not candidates:
        known = ", ".join(sorted(by_name) + sorted({corner.process for corner in corners} - set(by_name)))
        raise ConditionError(f"there is no corner or process {name!r}; use one of {known}")
    if temp is None and len(candidates) > 1:
        names = ", ".join(corner.name for corner in candidates)
        raise ConditionError(f"process {name!r} has the corners {names}; give TEMP to pick one, or a corner name")
    nearest = min(candidates, key=lambda corner: (abs(corner.temp - temp) if temp is not None else 0, corner.name))
    return Conditions(nearest, temp, vdd)


def add_arguments(parser):
    parser.add_argument("--corner", default="tt", help="a corner (ss_cold) or a process (ss) with --temp")
    parser.add_argument("--temp", default=None)
    parser.add_argument("--vdd", default=None)


def from_arguments(args, program):
    """The conditions that parsed arguments name, or None after saying why on stderr."""
    try:
        return resolve(args.corner, args.temp, args.vdd)
    except ConditionError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m portage_hold.conditions",
                                     description="signoff sim arguments for a corner or process name")
    add_arguments(parser)
    conditions = from_arguments(parser.parse_args(argv), "conditions")
    if conditions is None:
        return 2
    print(" ".join(conditions.signoff_arguments()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
