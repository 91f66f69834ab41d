import math
import re
from pathlib import Path

import numpy as np

from portage_hold.model import ModelError, sfdr_db
from portage_hold.settling import PHASE, crossing

COUNTED = 64  # samples of the record
WARM_UP = 8  # holds before them
DRIFT = 0.2e-3  # largest change of the output common mode from one warm-up hold to the next
EDGE = 0.99  # share of the phi2 level that marks the end of a hold


class RecordError(ValueError):
    pass


def hold_ends(t, phase):
    """Times at which phi2 starts to fall, the end of each hold."""
    t, phase = np.asarray(t, float), np.asarray(phase, float)
    high = float(np.max(phase))
    if high <= 0 or np.ptp(phase) < 0.5 * high:
        raise RecordError(f"{PHASE} never toggles")
    ends = crossing(t, phase, EDGE * high, rising=False)
    return ends[ends > t[0]]


def held_samples(t, phase, outp, outn, counted=COUNTED, warm_up=WARM_UP, drift=DRIFT):
    """Differential output at the end of the last `counted` holds, after `warm_up` holds in which
    the output common mode moves by at most `drift` from one hold to the next."""
    t = np.asarray(t, float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise RecordError("time is not an increasing vector")
    ends = hold_ends(t, phase)
    if ends.size < counted + warm_up:
        raise RecordError(f"the run holds {ends.size} samples, and {warm_up} of warm-up and {counted} counted are needed")
    ends = ends[-(counted + warm_up):]
    outp, outn = np.asarray(outp, float), np.asarray(outn, float)
    differential = np.interp(ends, t, outp - outn)
    common = np.interp(ends, t, 0.5 * (outp + outn))
    if not np.all(np.isfinite(differential)) or not np.all(np.isfinite(common)):
        raise RecordError("the output is not finite where a sample is read")

    steps = np.abs(np.diff(common[:warm_up + 1]))
    if steps.max() > drift:
        raise RecordError(f"the output common mode still moves by {steps.max() * 1e3:.3g} mV from one hold to the next "
                          f"in the warm-up, more than {drift * 1e3:.3g} mV")
    return differential[warm_up:], ends[warm_up:]


def record_sfdr(samples, tone_bin):
    """SFDR of a coherent record whose largest bin but DC must be the tone."""
    samples = np.asarray(samples, float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if not 0 < tone_bin < len(spectrum) - 1:
        raise RecordError(f"bin {tone_bin} is not inside the spectrum of {len(samples)} samples")
    if int(np.argmax(spectrum)) != tone_bin:
        raise RecordError(f"the largest bin is {int(np.argmax(spectrum))}, not the tone's bin {tone_bin}")
    try:
        value = sfdr_db(samples, tone_bin)
    except ModelError as error:
        raise RecordError(str(error))
    amplitude = 2 * spectrum[tone_bin] / len(samples)
    return value, amplitude


def deck_reltol(deck):
    """The reltol that a deck sets in its .option lines."""
    found = re.findall(r"(?im)^\.options?\b.*?\breltol\s*=\s*(\S+)", Path(deck).read_text())
    if len(found) != 1:
        raise RecordError(f"{deck} sets reltol {len(found)} times, and once is expected")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{deck} sets reltol to {found[0]!r}")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{deck} sets reltol to {found[0]!r}")
    return value
