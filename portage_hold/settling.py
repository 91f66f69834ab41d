import dataclasses
import math
from pathlib import Path

import numpy as np

PHASE = "v(phi2)"
OUTPUTS = ("v(voutp)", "v(voutn)")
SOURCES = ("v(srcp)", "v(srcn)")
SUPPLY = "v(vdd)"


class RawFileError(ValueError):
    pass


class MeasurementError(ValueError):
    pass


@dataclasses.dataclass
class Hold:
    polarity: str
    start: float  # phi2 50% rising point, s
    stop: float  # phi2 50% falling point, s
    vin_sampled: float
    vout_sampled: float
    final: float
    ts_ns: float
    hold_error_pct: float
    cm_error_mv: float  # output common mode against VDD/2 where the sample is read, magnitude
    cm_end_error_mv: float  # the same at the end of the stretched hold


# RAW FILE

def read_raw(path):
    """Vectors of a real, single-plot ngspice raw file (binary or ASCII), by name."""
    path = Path(path)
    data = path.read_bytes()

    header, position, body_kind = [], 0, None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            body_kind = line.strip()
            break
        header.append(line)
    if body_kind is None:
        raise RawFileError(f"{path}: no Binary: or Values: line, so this is not an ngspice raw file or its header is cut")

    fields, names, listing = {}, [], False
    for line in header:
        if not line.strip():
            continue
        if listing and line[:1].isspace():
            names.append(_variable(path, line, len(names)))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line[:60]!r}")
        listing = key.strip() == "Variables"
        if listing and value.strip():
            names.append(_variable(path, value, 0))
        fields[key.strip()] = value.strip()

    flags = fields.get("Flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawFileError(f"{path}: Flags is {fields.get('Flags')!r}, and only real data can be read")
    count = _count(path, fields, "No. Variables")
    points = _count(path, fields, "No. Points")
    if count < 1 or len(names) != count:
        raise RawFileError(f"{path}: the header lists {len(names)} variables and promises {count}")
    if len({name.lower() for name in names}) != count:
        raise RawFileError(f"{path}: a variable name appears twice")

    body = data[position:]
    if body_kind == "Binary:":
        size = points * count * 8
        if len(body) < size:
            raise RawFileError(f"{path}: truncated, {len(body)} of the {size} data bytes that its header promises")
        if body[size:].strip():
            raise RawFileError(f"{path}: {len(body) - size} bytes after the data, and only one plot can be read")
        table = np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    else:
        words = body.decode("latin-1").split()
        size = points * (count + 1)
        if len(words) < size:
            raise RawFileError(f"{path}: truncated, {len(words)} of the {size} data fields that its header promises")
        if len(words) > size:
            raise RawFileError(f"{path}: {len(words) - size} fields after the data, and only one plot can be read")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise RawFileError(f"{path}: a data field is not a real number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawFileError(f"{path}: the point indices are out of order")
        table = table[:, 1:]

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _variable(path, line, expected):
    words = line.split()
    if len(words) < 3 or words[0] != str(expected):
        raise RawFileError(f"{path}: variable {expected} is listed as {line.strip()[:60]!r}")
    return words[1]


def _count(path, fields, key):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no readable {key!r} in the header") from None
    if value < 0:
        raise RawFileError(f"{path}: {key} is negative")
    return value


# WAVEFORM MEASURES

def crossing(t, v, level, rising):
    """Every time at which v passes level in one direction, linearly interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def settling_time(t, v, t0, final, band, t_end=None):
    """Seconds from t0 to the last entry of v into final +/- band, which v must not leave before t_end."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    t_end = t[-1] if t_end is None else t_end
    if not t[0] <= t0 < t_end <= t[-1]:
        raise MeasurementError(f"the settling window {t0 * 1e9:.4g} to {t_end * 1e9:.4g} ns lies outside the run")

    inside = (t > t0) & (t < t_end)
    times = np.concatenate(([t0], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t_end, t, v)]))
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        raise MeasurementError(f"the output is already within {band * 1e3:.4g} mV of {final:.6g} V at the start, so it never enters the band")
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasurementError(f"the output is still outside {final:.6g} +/- {band * 1e3:.4g} mV at {t_end * 1e9:.4g} ns")

    edge = final + band if values[last] > final else final - band
    entry = times[last] + (edge - values[last]) * (times[last + 1] - times[last]) / (values[last + 1] - values[last])
    return float(entry - t0)


# STEP BENCH

def measure_holds(vectors, band=1e-3, min_high=100e-9, window=2e-9, sample_delay=49e-9,
                  drift=0.2e-3, settled=3):
    """Settling time and hold error of the last two long phi2 pulses, the positive input first.

    The output common mode at the end of each of the last `settled` short holds before them
    must move by at most `drift` from one to the next, or the circuit is not in its steady state.
    """
    by_name = {name.lower(): values for name, values in vectors.items()}
    wanted = ("time", PHASE, *OUTPUTS, *SOURCES, SUPPLY)
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise MeasurementError(f"the raw file has no vector {', '.join(missing)}")
    for name in wanted:
        if np.isnan(by_name[name]).any():
            raise MeasurementError(f"{name} holds NaN")

    t = by_name["time"]
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError("time is not an increasing vector")
    phase = by_name[PHASE]
    vout = by_name[OUTPUTS[0]] - by_name[OUTPUTS[1]]
    vcm = 0.5 * (by_name[OUTPUTS[0]] + by_name[OUTPUTS[1]])
    vin = by_name[SOURCES[0]] - by_name[SOURCES[1]]
    supply = by_name[SUPPLY]

    # phi2 high level and edges
    middle = 0.5 * (phase.max() + phase.min())
    high = float(np.median(phase[phase >= middle]))
    if high <= 0 or phase.max() - phase.min() < 0.1 * high:
        raise MeasurementError(f"{PHASE} never toggles")
    rises = crossing(t, phase, 0.5 * high, rising=True)
    falls = crossing(t, phase, 0.5 * high, rising=False)
    long_pulses, short_stops = [], []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            continue
        if later[0] - rise >= min_high:
            long_pulses.append((float(rise), float(later[0])))
        else:
            short_stops.append(float(later[0]))
    if len(long_pulses) < 2:
        raise MeasurementError(f"{len(long_pulses)} of the phi2 pulses last at least {min_high * 1e9:.4g} ns, and two are needed")
    measured = long_pulses[-2:]

    # steady state before the measured holds
    before = [stop for stop in short_stops if stop < measured[0][0]][-settled:]
    if len(before) < settled:
        raise MeasurementError(f"{len(before)} short holds precede the measured ones, and {settled} are needed to show the steady state")
    levels = [window_mean(t, vcm, stop - window, stop) for stop in before]
    steps = np.abs(np.diff(levels))
    if steps.max() > drift:
        raise MeasurementError(f"the output common mode still drifts by {steps.max() * 1e3:.4g} mV from one hold to the next "
                               f"before the measured holds, more than {drift * 1e3:.4g} mV")

    holds = []
    for start, stop in measured:
        vin_sampled = window_mean(t, vin, start - window, start)
        final = window_mean(t, vout, stop - window, stop)
        if vin_sampled == 0:
            raise MeasurementError(f"the sampled input before {start * 1e9:.4g} ns is exactly zero")
        vout_sampled = float(np.interp(start + sample_delay, t, vout))
        ts = settling_time(t, vout, start, final, band, t_end=stop - window)
        error = 100 * abs(vout_sampled - vin_sampled) / abs(vin_sampled)
        read = start + sample_delay
        cm_error = 1e3 * abs(np.interp(read, t, vcm) - 0.5 * np.interp(read, t, supply))
        cm_end_error = 1e3 * abs(window_mean(t, vcm, stop - window, stop) - 0.5 * window_mean(t, supply, stop - window, stop))
        if not all(map(math.isfinite, (vin_sampled, final, vout_sampled, ts, error, cm_error, cm_end_error))):
            raise MeasurementError(f"the hold from {start * 1e9:.4g} ns gives a figure that is not finite")
        polarity = "positive" if vin_sampled > 0 else "negative"
        holds.append(Hold(polarity, start, stop, vin_sampled, vout_sampled, final, ts * 1e9, error,
                          cm_error, cm_end_error))

    if {hold.polarity for hold in holds} != {"positive", "negative"}:
        raise MeasurementError(f"the two measured holds sampled {holds[0].vin_sampled:.4g} V and {holds[1].vin_sampled:.4g} V, not one of each sign")
    return sorted(holds, key=lambda hold: hold.polarity != "positive")
