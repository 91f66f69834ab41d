import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import expm
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from portage_hold.settling import settling_time
from portage_hold.settling_model import phase_margin, pole_ratio

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """Same-corner figures that the model is built from, in SI units."""
    ugf_hz: float  # crossover of the differential loop gain in hold
    pm_deg: float  # its phase margin
    loop_f_hz: tuple  # differential loop gain in hold: frequencies
    loop_db: tuple  # its magnitude
    loop_deg: tuple  # and phase
    slew_v_per_s: float  # differential output slew rate
    recovery_s: float  # first-stage recovery from slewing, as charge over slewing current
    beta: float  # feedback factor in hold
    gain_levels_v: tuple  # differential output levels of the gain curve
    gain_values: tuple  # incremental OTA gain (V/V) at each level
    offset_sigma_v: float  # output-referred offset sigma
    noise_f_hz: tuple  # hold-mode output noise density: frequencies
    noise_density: tuple  # and density (V/sqrt(Hz)), differential
    switch_levels_v: tuple  # channel voltages of the input switch
    switch_ohm: tuple  # its on-resistance at each
    temp_c: float
    vdd: float
    cs_f: float = 1e-12  # sampling capacitor per side
    source_ohm: float = 100.0  # bench source per side

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            try:
                finite = all(math.isfinite(float(item)) for item in values)
            except (TypeError, ValueError):
                finite = False
            if not values or not finite:
                raise ModelError(f"model parameter {field.name} is missing or not a finite number: {value!r}")
        for name in ("ugf_hz", "slew_v_per_s", "beta", "cs_f", "vdd"):
            if getattr(self, name) <= 0:
                raise ModelError(f"model parameter {name} must be positive, not {getattr(self, name)}")
        if self.recovery_s < 0:
            raise ModelError(f"the recovery time {self.recovery_s} s is negative")
        if not 0 < self.pm_deg <= 90:
            raise ModelError(f"the phase margin {self.pm_deg} deg is outside (0, 90], which a two-pole loop cannot have")
        if self.beta > 1:
            raise ModelError(f"the feedback factor {self.beta} is above 1")
        for levels, values, what in ((self.gain_levels_v, self.gain_values, "gain curve"),
                                     (self.noise_f_hz, self.noise_density, "noise density"),
                                     (self.loop_f_hz, self.loop_db, "loop gain"),
                                     (self.loop_f_hz, self.loop_deg, "loop phase"),
                                     (self.switch_levels_v, self.switch_ohm, "switch resistance")):
            if len(levels) != len(values) or len(levels) < 2:
                raise ModelError(f"the {what} needs at least two points with one value each")
            if np.any(np.diff(levels) <= 0):
                raise ModelError(f"the {what} points must rise strictly")
        if min(self.gain_values) <= 0 or min(self.switch_ohm) <= 0:
            raise ModelError("the gain curve and the switch resistance must be positive")


# LOOP

LAGS = 8  # lags of the fitted loop
LAG_SPAN = (0.3, 30.0)  # their log-spaced poles, in multiples of the crossover
FIT_SPAN = (1 / 40, 10.0)  # band of the fit, in multiples of the crossover
INTEGRATOR_SPAN = (1 / 150, 1 / 15)  # band in which the loop is read as w_t / s
FIT_LIMIT = 0.1  # largest relative error of the fit in its band


@dataclasses.dataclass(frozen=True)
class Loop:
    """L(s) = w_t / s * sum_k weight_k p_k / (s + p_k), the weights summing to one."""
    w_t: float  # rad/s
    poles: tuple = ()  # rad/s
    weights: tuple = ()
    fit_error: float = 0.0  # largest relative error against the measured loop in the fit band

    def gain(self, f_hz):
        s = 2j * np.pi * np.asarray(f_hz, float)
        lags = sum(weight * pole / (s + pole) for pole, weight in zip(self.poles, self.weights)) if self.poles else 1.0
        return self.w_t / s * lags


def loop_poles(ugf_hz, pm_deg):
    """w_t and p2 (rad/s) of L(s) = w_t / (s (1 + s/p2)) with its exact crossover at ugf_hz and pm_deg."""
    ratio = pole_ratio(pm_deg)
    if math.isinf(ratio):
        return 2 * math.pi * ugf_hz, math.inf

    # |L(j w_c)| = 1 gives w_c / w_t = x with x^2 (1 + x^2 / r^2) = 1
    half = ratio * ratio / 2.0
    crossover = math.sqrt(half * (math.sqrt(1.0 + 2.0 / half) - 1.0))
    w_t = 2 * math.pi * ugf_hz / crossover
    assert abs(phase_margin(ratio) - pm_deg) < 1e-6
    return w_t, ratio * w_t


def loop_crossover(f_hz, gain):
    """First frequency at which |gain| falls through one, interpolated in log frequency."""
    f_hz, magnitude = np.asarray(f_hz, float), np.abs(np.asarray(gain))
    below = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if not below.size:
        raise ModelError("the loop gain never falls through one")
    k = below[0]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    return float(f_hz[k] * (f_hz[k + 1] / f_hz[k]) ** share)


def fit_loop(f_hz, gain_db, gain_deg):
    """The Loop closest to a measured loop gain near its crossover.

    w_t is the mean of |L| w over a band well below the crossover, where the loop is an
    integrator. The rest of the loop, L s / w_t, is fitted by the weights of lags at fixed poles,
    weighted by |L| / |1 + L|^2, the closed loop's sensitivity to it.
    """
    f_hz = np.asarray(f_hz, float)
    measured = 10 ** (np.asarray(gain_db, float) / 20) * np.exp(1j * np.radians(np.asarray(gain_deg, float)))
    s = 2j * np.pi * f_hz
    crossing = loop_crossover(f_hz, measured)

    flat = (f_hz >= INTEGRATOR_SPAN[0] * crossing) & (f_hz <= INTEGRATOR_SPAN[1] * crossing)
    band = (f_hz >= FIT_SPAN[0] * crossing) & (f_hz <= FIT_SPAN[1] * crossing)
    if flat.sum() < 5 or band.sum() < 4 * LAGS:
        raise ModelError(f"the loop gain has {flat.sum()} points from {INTEGRATOR_SPAN[0] * crossing:.3g} to "
                         f"{INTEGRATOR_SPAN[1] * crossing:.3g} Hz and {band.sum()} in the fit band, too few")
    w_t = float(np.exp(np.mean(np.log(np.abs(measured[flat] * s[flat])))))

    # weights of all lags but the last, which takes the rest of one
    poles = 2 * np.pi * crossing * np.geomspace(*LAG_SPAN, LAGS)
    rest = measured[band] * s[band] / w_t
    lags = poles / (s[band][:, None] + poles)
    emphasis = np.abs(measured[band]) / np.abs(1 + measured[band]) ** 2 + 0.02
    system = (lags[:, :-1] - lags[:, -1:]) * emphasis[:, None]
    target = (rest - lags[:, -1]) * emphasis
    solution, *_ = np.linalg.lstsq(np.vstack([system.real, system.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    weights = np.append(solution, 1.0 - solution.sum())
    error = float(np.max(np.abs(lags @ weights / rest - 1)))
    if error > FIT_LIMIT:
        raise ModelError(f"the fitted loop is {100 * error:.3g}% off the measured one near the crossover")
    return Loop(w_t, tuple(poles), tuple(weights), error)


# STATIC TRANSFER

def input_error(levels, gains):
    """v_id(v) = integral of dv / A(v) from 0, the OTA input that holds the output at v."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    inverse = CubicSpline(levels, 1.0 / gains)
    antiderivative = inverse.antiderivative()
    zero = float(antiderivative(0.0))

    # The ends may be passed by 1% of the span, for the solver's probes and a level read a few
    # microvolts short of the step.
    margin = 0.01 * (levels[-1] - levels[0])

    def v_id(v):
        if not levels[0] - margin <= v <= levels[-1] + margin:
            raise ModelError(f"the output {v:.4g} V lies outside the gain curve, {levels[0]:.4g} to {levels[-1]:.4g} V")
        return float(antiderivative(v)) - zero
    return v_id


def held_value(sampled, beta, v_id):
    """Output v that solves v + v_id(v) / beta = sampled, the flip-around charge balance."""
    if sampled == 0:
        return 0.0
    if abs(sampled) < 1e-12:
        return sampled

    def balance(v):
        return v + v_id(v) / beta - sampled
    low, high = sorted((0.5 * sampled, sampled))
    return brentq(balance, low, high, xtol=1e-15, rtol=1e-14)


def static_error(beta, gain):
    """Relative shortfall of the held output for a constant gain, 1 / (1 + beta A)."""
    return 1.0 / (1.0 + beta * gain)


# STEP

def step_response(v_target, loop, slew, t_end, recovery=0.0, resolution=2e-3):
    """Output of the closed hold loop settling from 0 toward v_target.

    The first stage integrates the loop error at w_t, and its rate is held within the slew rate;
    the output follows it through the loop's lags. While the stage slews, the demand beyond the
    slew rate charges its fold node up to slew * recovery, and the stage goes on slewing until the
    shortfall of the demand has drained that charge. Each step of resolution / w_t is solved
    exactly for the regime that holds at its start.
    """
    if not (loop.w_t > 0 and slew > 0 and t_end > 0 and recovery >= 0):
        raise ModelError("the step needs a positive w_t, slew rate and length and a recovery of at least zero")
    h = resolution / loop.w_t
    count = int(math.ceil(t_end / h))
    t = np.arange(count + 1) * h

    # state: integrator, lags, constant one
    lags = len(loop.poles)
    size = lags + 2
    read = np.zeros(size)
    if lags:
        read[1:1 + lags] = loop.weights
    else:
        read[0] = 1.0
    base = np.zeros((size, size))
    for k, pole in enumerate(loop.poles):
        base[1 + k, 0] = pole
        base[1 + k, 1 + k] = -pole

    # exact transitions of one step
    linear = base.copy()
    linear[0] = -loop.w_t * read
    linear[0, -1] += loop.w_t * v_target
    transitions = {0: expm(linear * h)}
    for direction in (1, -1):
        slewing = base.copy()
        slewing[0, -1] = direction * slew
        transitions[direction] = expm(slewing * h)

    state = np.zeros(size)
    state[-1] = 1.0
    output = np.empty(count + 1)
    output[0] = 0.0
    capacity = slew * recovery
    stored, direction = 0.0, 0
    for n in range(count):
        demand = loop.w_t * (v_target - read @ state)
        if abs(demand) > slew and math.copysign(1, demand) != direction:
            direction, stored = int(math.copysign(1, demand)), 0.0
        stored = min(capacity, max(0.0, stored + (direction * demand - slew) * h))
        regime = direction if abs(demand) > slew or stored > 0 else 0
        state = transitions[regime] @ state
        output[n + 1] = read @ state
    return t, output


def settling(v_target, loop, slew, band, recovery=0.0, t_end=None):
    """Seconds to the last entry into v_target +/- band."""
    if t_end is None:
        t_end = 60.0 / loop.w_t + 3.0 * abs(v_target) / slew + 3.0 * recovery
    t, v = step_response(v_target, loop, slew, t_end, recovery)
    return settling_time(t, v, 0.0, v_target, band)


# NOISE

def integrated_noise(f_hz, density):
    """rms of a density (V/sqrt(Hz)) over its band, trapezoids in frequency."""
    f_hz, density = np.asarray(f_hz, float), np.asarray(density, float)
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f_hz))))


def sampled_noise(temp_c, beta, cs_f):
    """Differential kT/C of the sampled charge, 2 kT / (beta Cs), as rms."""
    return math.sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / (beta * cs_f))


# TRACK

def tracked_samples(source, sample_times, switch_levels, switch_ohm, source_ohm, cs_f):
    """Plate voltage of one side at each sampling instant.

    The source reaches the plate through its own resistance and the switch's R(v), taken at the
    plate voltage. The run starts 40 time constants before each instant, from the source level,
    so no earlier sample is remembered beyond exp(-40).
    """
    resistance = CubicSpline(np.asarray(switch_levels, float), np.asarray(switch_ohm, float))
    low, high = switch_levels[0], switch_levels[-1]
    tau = (source_ohm + max(switch_ohm)) * cs_f
    lead = 40.0 * tau
    times = np.asarray(sample_times, float)

    def derivative(offset, plate):
        if plate.min() < low - 1e-6 or plate.max() > high + 1e-6:
            raise ModelError(f"the plate leaves the switch's measured range, {low:.4g} to {high:.4g} V")
        return (source(times - lead + offset) - plate) / ((source_ohm + resistance(plate)) * cs_f)

    solution = solve_ivp(derivative, (0.0, lead), source(times - lead), method="DOP853",
                         rtol=1e-12, atol=1e-15, max_step=0.5 * tau)
    if not solution.success:
        raise ModelError(f"the track integration failed: {solution.message}")
    return solution.y[:, -1]


# SPECTRUM

def sfdr_db(samples, signal_bin):
    """Fundamental against the largest other bin but DC, for a coherent record."""
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, float)))
    if not 0 < signal_bin < len(spectrum) - 1:
        raise ModelError(f"bin {signal_bin} is not inside the spectrum of {len(samples)} samples")
    spurs = spectrum.copy()
    spurs[[0, signal_bin]] = 0.0
    return 20.0 * math.log10(spectrum[signal_bin] / spurs.max())


def coherent_bin(record, near):
    """Odd bin at or below near * record that shares no factor with the record length."""
    candidate = int(math.floor(near * record))
    if candidate % 2 == 0:
        candidate -= 1
    while math.gcd(candidate, record) != 1:
        candidate -= 2
    return candidate


# WHOLE MODEL

@dataclasses.dataclass
class Prediction:
    loop: Loop
    ts_s: float
    hold_error_pct: float
    noise_v: float
    hold_noise_v: float
    sampled_noise_v: float
    offset_sigma_v: float
    sfdr_db: float
    tone_hz: float
    amplitude_v: float
    spectrum_dbfs: tuple  # held samples, against a full-scale sine of step_v


def predict(p, step_v=1.0, band=1e-3, fs=10e6, record=1024, near=0.4995, track_s=49e-9,
            read_s=49e-9):
    """Every model figure of the track-and-hold at one corner."""
    loop = fit_loop(p.loop_f_hz, p.loop_db, p.loop_deg)
    v_id = input_error(p.gain_levels_v, p.gain_values)

    # step, against its own static target
    target = held_value(step_v, p.beta, v_id)
    ts = settling(target, loop, p.slew_v_per_s, band * step_v, p.recovery_s)
    hold_error = 100.0 * abs(target - step_v) / step_v

    # noise
    hold_noise = integrated_noise(p.noise_f_hz, p.noise_density)
    kt_c = sampled_noise(p.temp_c, p.beta, p.cs_f)

    # held samples of a near-Nyquist tone, each side within the switch's measured range
    common = p.vdd / 2
    swing = min(common - p.switch_levels_v[0], p.switch_levels_v[-1] - common, step_v / 2)
    amplitude = 2.0 * swing * 0.999
    tone_bin = coherent_bin(record, near)
    tone = tone_bin * fs / record
    instants = (np.arange(record) + track_s * fs) / fs

    def side(sign):
        def source(t):
            return common + sign * 0.5 * amplitude * np.sin(2 * np.pi * tone * t)
        return tracked_samples(source, instants, p.switch_levels_v, p.switch_ohm, p.source_ohm, p.cs_f)
    sampled = side(1.0) - side(-1.0)

    # hold: the static transfer, then what the step has left at the read instant
    levels = np.linspace(-amplitude, amplitude, 41)
    residues = []
    for level in levels:
        final = held_value(level, p.beta, v_id)
        if final == 0.0:
            residues.append(0.0)
            continue
        t, v = step_response(final, loop, p.slew_v_per_s, read_s, p.recovery_s)
        residues.append(v[-1] - final)
    residue = CubicSpline(levels, residues)
    held = np.array([held_value(value, p.beta, v_id) for value in sampled]) + residue(sampled)

    amplitudes = np.abs(np.fft.rfft(held)) * 2 / record
    spectrum = 20 * np.log10(np.maximum(amplitudes, 1e-15) / step_v)
    return Prediction(loop, ts, hold_error, math.hypot(hold_noise, kt_c), hold_noise, kt_c,
                      p.offset_sigma_v, sfdr_db(held, tone_bin), tone, amplitude, tuple(spectrum))
