import math

from scipy.optimize import brentq


# Time is normalised to the loop unity-gain frequency w_t, and every pole
# ratio is p2 / w_t for L(s) = w_t / (s (1 + s / p2)).

def pole_ratio(pm_deg):
    """p2 / w_t that puts the exact crossover |L(j w_c)| = 1 at pm_deg."""
    if not 0.0 < pm_deg <= 90.0:
        raise ValueError(f"phase margin {pm_deg} deg is outside (0, 90]")
    if pm_deg == 90.0:
        return math.inf
    lag = math.radians(90.0 - pm_deg)
    return math.cos(lag) ** 2 / math.sin(lag)


def phase_margin(ratio):
    """Phase margin in degrees at the exact crossover for p2 / w_t = ratio."""
    if ratio <= 0.0:
        raise ValueError(f"pole ratio {ratio} must be positive")
    if math.isinf(ratio):
        return 90.0

    # w_c^2 (1 + w_c^2 / r^2) = 1, solved for w_c^2
    half = ratio * ratio / 2.0
    crossover = math.sqrt(half * (math.sqrt(1.0 + 2.0 / half) - 1.0))
    return 90.0 - math.degrees(math.atan(crossover / ratio))


def step_error(t, ratio):
    """1 - y(t) of the closed-loop unit step, t in units of 1 / w_t."""
    if math.isinf(ratio):
        return math.exp(-t)

    # s^2 + r s + r, so sigma = r / 2 and w_n^2 = r
    sigma = ratio / 2.0
    detune = sigma * sigma - ratio
    decay = math.exp(-sigma * t)
    if detune < 0.0:
        damped = math.sqrt(-detune)
        x = damped * t
        sinc = math.sin(x) / x if x else 1.0
        return decay * (math.cos(x) + sigma * t * sinc)
    gamma = math.sqrt(detune)
    x = gamma * t
    if x < 1.0:
        sinhc = math.sinh(x) / x if x else 1.0
        return decay * (math.cosh(x) + sigma * t * sinhc)

    # Two real poles: the exponential form avoids cosh overflow at large t.
    slow = 0.5 * (1.0 + sigma / gamma) * math.exp(-(sigma - gamma) * t)
    fast = 0.5 * (1.0 - sigma / gamma) * math.exp(-(sigma + gamma) * t)
    return slow + fast


def coefficient(error, pm_deg=None, ratio=None):
    """n = w_t t_s, t_s the last exit of |1 - y(t)| from the band error."""
    if not 0.0 < error < 1.0:
        raise ValueError(f"settling error {error} is outside (0, 1)")
    if (pm_deg is None) == (ratio is None):
        raise ValueError("give exactly one of pm_deg and ratio")
    if ratio is None:
        ratio = pole_ratio(pm_deg)
    if math.isinf(ratio):
        return math.log(1.0 / error)

    sigma = ratio / 2.0
    detune = sigma * sigma - ratio
    if detune >= 0.0:
        return _monotonic_exit(error, ratio)

    # Underdamped: the extremes of 1 - y sit at t_k = k pi / w_d with
    # magnitude exp(-sigma t_k) and alternating sign. The last exit from the
    # band lies after the last extreme that is still outside it, and the
    # response is monotonic between neighbouring extremes.
    damped = math.sqrt(-detune)
    half_period = math.pi / damped
    last = math.ceil(math.log(1.0 / error) / (sigma * half_period)) - 1
    while last > 0 and math.exp(-sigma * last * half_period) <= error:
        last -= 1
    while math.exp(-sigma * (last + 1) * half_period) > error:
        last += 1
    sign = -1.0 if last % 2 else 1.0
    start = last * half_period
    return brentq(lambda t: sign * step_error(t, ratio) - error,
                  start, start + half_period, xtol=1e-14, rtol=1e-13)


def _monotonic_exit(error, ratio):
    upper = 1.0
    while step_error(upper, ratio) > error:
        upper *= 2.0
    return brentq(lambda t: step_error(t, ratio) - error,
                  0.0, upper, xtol=1e-14, rtol=1e-13)
