import dataclasses
import math

import numpy as np

from portage_hold.settling import MeasurementError

SUPPLY = "v(vdd)"
OUTPUTS = ("v(voutp)", "v(voutn)")
PLATES = ("v(xdut.sump)", "v(xdut.sumn)")


@dataclasses.dataclass
class Excursion:
    settle: float              # s, first hold end from which the output common mode stays settled
    minimum: float             # V, lowest of both summing plates
    minimum_time: float        # s
    minimum_plate: str
    below: float               # s in all with a plate below the level
    last_below: float          # s, when the last stretch below the level ends (0 if none)
    settled_minimum: float     # V, lowest of both plates from the settling time on
    highest: float             # V, highest of both plates


def settle_time(t, supply, outp, outn, period=100e-9, hold_end=99e-9, band=20e-3):
    """First end of hold from which every later one has the output common mode within band of VDD/2."""
    ends = np.arange(hold_end, t[-1] + 1e-12, period)
    if ends.size == 0:
        raise MeasurementError("the run ends before its first hold")
    error = np.abs(0.5 * (np.interp(ends, t, outp) + np.interp(ends, t, outn)) - 0.5 * np.interp(ends, t, supply))
    outside = np.flatnonzero(error > band)
    if outside.size and outside[-1] == ends.size - 1:
        raise MeasurementError(f"the output common mode is {error[-1] * 1e3:.4g} mV from VDD/2 at the last hold, "
                               f"so it never settled within {band * 1e3:.4g} mV")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(ends[first])


def time_below(t, v, level):
    """Total time and the end of the last stretch for which v lies below level, linearly interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    total, last = 0.0, 0.0
    for index in range(len(t) - 1):
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        if v0 >= level and v1 >= level:
            continue
        if v0 < level and v1 < level:
            total += t1 - t0
            last = t1
            continue
        cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if v0 < level:
            total += cross - t0
            last = cross
        else:
            total += t1 - cross
            last = t1
    return total, last


def measure_excursion(vectors, level=-0.1, run_end=3.2e-6):
    by_name = {name.lower(): values for name, values in vectors.items()}
    wanted = ("time", SUPPLY, *OUTPUTS, *PLATES)
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise MeasurementError(f"the raw file has no vector {', '.join(missing)}")
    for name in wanted:
        if not np.all(np.isfinite(by_name[name])):
            raise MeasurementError(f"{name} is not finite throughout")
    t = by_name["time"]
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not an increasing vector")
    if t[-1] < run_end * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {t[-1] * 1e6:.4g} us, before {run_end * 1e6:.4g} us")

    settle = settle_time(t, by_name[SUPPLY], by_name[OUTPUTS[0]], by_name[OUTPUTS[1]])

    plates = [by_name[name] for name in PLATES]
    low = np.minimum(*plates)
    index = int(np.argmin(low))
    which = PLATES[0] if plates[0][index] <= plates[1][index] else PLATES[1]
    below, last_below = time_below(t, low, level)
    after = t >= settle
    excursion = Excursion(settle, float(low[index]), float(t[index]), which, below, last_below,
                          float(low[after].min()), float(max(plate.max() for plate in plates)))
    if not all(map(math.isfinite, dataclasses.astuple(excursion)[:2])):
        raise MeasurementError("a figure is not finite")
    return excursion
