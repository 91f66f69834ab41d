import math
import re
from pathlib import Path

import numpy as np

from portage_hold.model import ModelError, sfdr_db
from portage_hold.settling import PHASE, crossing

COUNTED = 64  # samples of the record
WARM_UP = 8  # holds before them
OPPOSITE = 1e-5  # largest |s_k + s_(k+half)| of the first counted samples, share of the amplitude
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


def held_samples(t, phase, outp, outn, counted=COUNTED, warm_up=WARM_UP, opposite=OPPOSITE):
    """Differential output at the end of the last `counted` holds, `warm_up` holds after the start.

    The tone's bin is odd, so in steady state a sample and the one half a record later are
    opposite. The first `warm_up` counted samples must be so within `opposite` of the amplitude,
    which shows the record starts in steady state (and bounds its even-order distortion).
    """
    t = np.asarray(t, float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise RecordError("time is not an increasing vector")
    ends = hold_ends(t, phase)
    if ends.size < counted + warm_up:
        raise RecordError(f"the run holds {ends.size} samples, and {warm_up} of warm-up and {counted} counted are needed")
    ends = ends[-counted:]
    samples = np.interp(ends, t, np.asarray(outp, float) - np.asarray(outn, float))
    if not np.all(np.isfinite(samples)):
        raise RecordError("the output is not finite where a sample is read")

    half = counted // 2
    amplitude = np.max(np.abs(samples))
    worst = np.max(np.abs(samples[:warm_up] + samples[half:half + warm_up]))
    if worst > opposite * amplitude:
        raise RecordError(f"the first samples differ from the opposite of those half a record later by up to "
                          f"{worst * 1e6:.3g} uV, more than {opposite:g} of the amplitude, so the record is not in steady state")
    return samples, ends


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
