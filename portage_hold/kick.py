import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from portage_hold.settling import MeasurementError, RawFileError, read_raw

VECTORS = ("time", "rest", "kicked")
DECAY_LEVELS = (0.2, 0.02)
TAIL_LEVELS = (0.02, 0.002)

# Shares of the window that follows the onset. The decay is read down to 2% of the peak, so the
# tail must lie below that before the window ends, and a peak late in the window is growth.
LATE_PEAK = 0.25
TAIL = 0.1
ONSET = 0.1


class KickRefused(MeasurementError):
    """The kick ran, but its response is no decay that can be measured."""


@dataclasses.dataclass
class Kick:
    peak: float  # V, signed
    peak_time: float  # s after the onset
    tau: float  # s
    ring_pct: float
    tau_ratio: float
    tail_tau: float  # s, from 2% to 0.2% of the peak, or nan where the run ends above 0.2%


def measure_kick(time, rest, kicked, crossover_hz):
    """Decay and ringing of kicked - rest, or KickRefused when the excursion does not decay in the run.

    crossover_hz is None for a loop with no crossover, which is refused once the waveform is checked.
    """
    time, rest, kicked = (np.asarray(vector, dtype=float) for vector in (time, rest, kicked))
    if not time.size == rest.size == kicked.size:
        raise MeasurementError(f"the vectors hold {time.size}, {rest.size} and {kicked.size} points")
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not an increasing vector of three points or more")
    if not np.all(np.isfinite(rest)) or not np.all(np.isfinite(kicked)):
        raise MeasurementError("the common mode holds a value that is not finite")
    if crossover_hz is not None and not (math.isfinite(crossover_hz) and crossover_hz > 0):
        raise MeasurementError(f"the crossover {crossover_hz!r} Hz is not a positive frequency")

    excursion = kicked - rest
    index = int(np.argmax(np.abs(excursion)))
    peak = float(excursion[index])
    if peak == 0:
        raise KickRefused("the kicked run equals the run without the kick")
    shape = excursion / peak

    # window from the onset to the end of the run
    onset = time[np.flatnonzero(np.abs(shape) >= ONSET)[0]]
    window = time[-1] - onset
    if time[index] - onset > LATE_PEAK * window:
        raise KickRefused(f"the peak comes {1e9 * (time[index] - onset):.4g} ns after the onset, past the first "
                          f"{100 * LATE_PEAK:.0f}% of the {1e9 * window:.4g} ns window, so the excursion grows")
    tail = np.abs(shape[time >= time[-1] - TAIL * window])
    if tail.max() > DECAY_LEVELS[-1]:
        raise KickRefused(f"the excursion is still {100 * tail.max():.3g}% of the peak in the last "
                          f"{1e9 * TAIL * window:.4g} ns of the run, so it has not decayed")

    # decay from 20% to 2% of the peak
    after = slice(index, None)
    t20, t2 = (_last_fall(time[after], shape[after], level) for level in DECAY_LEVELS)
    tau = (t2 - t20) / math.log(DECAY_LEVELS[0] / DECAY_LEVELS[1])
    ring_pct = 100 * max(0.0, -float(shape[after].min()))

    # The slow tail is printed beside the figure: a fast first drop of the kick can hold the 20%
    # point, so the figure can read the drop and not the slowest closed-loop pole.
    try:
        tail_tau = (_last_fall(time[after], shape[after], TAIL_LEVELS[1]) - t2) / math.log(TAIL_LEVELS[0] / TAIL_LEVELS[1])
    except KickRefused:
        tail_tau = math.nan

    if crossover_hz is None:
        raise KickRefused("the loop kicked has no crossover, so its decay has nothing to be compared with")
    return Kick(peak, float(time[index] - onset), tau, ring_pct, 2 * math.pi * crossover_hz * tau, tail_tau)


def _last_fall(time, shape, level):
    """Time at which shape falls through level for the last time, linearly interpolated."""
    above = np.flatnonzero(shape > level)
    last = above[-1]
    if last == shape.size - 1:
        raise KickRefused(f"the excursion is above {100 * level:.3g}% of the peak at the end of the run")
    return float(time[last] + (level - shape[last]) * (time[last + 1] - time[last]) / (shape[last + 1] - shape[last]))


# FILES

def read_crossover(path):
    """The crossover_hz = number line that the deck writes beside each kick, none for a loop with no crossover."""
    path = Path(path)
    found = re.findall(r"(?m)^\s*crossover_hz\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines 'crossover_hz = number', and one is needed")
    if found[0] == "none":
        return None
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: the crossover {found[0]!r} is not a number") from None


def read_kick(raw_path, crossover_path):
    vectors = {name.lower(): values for name, values in read_raw(raw_path).items()}
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise RawFileError(f"{raw_path}: no vector {', '.join(missing)}")
    return measure_kick(*(vectors[name] for name in VECTORS), read_crossover(crossover_path))
