import math

import numpy as np
from scipy import optimize

HALF_POWER = 1 / math.sqrt(2)


def _positive(name, value, zero=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be a finite positive number, got {value}")
    return value


def _loop_values(icp, kvco, n, r, c1, c2):
    return (_positive("icp", icp), _positive("kvco", kvco), _positive("n", n), _positive("r", r),
            _positive("c1", c1), _positive("c2", c2, zero=True))


def _frequencies(frequency_hz):
    frequency = np.asarray(frequency_hz, float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be finite and positive")
    return frequency


# FILTER

def impedance(frequency_hz, r, c1, c2):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), the filter seen at vctrl."""
    r, c1, c2 = _positive("r", r), _positive("c1", c1), _positive("c2", c2, zero=True)
    s = 2j * np.pi * _frequencies(frequency_hz)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def impedance_poles(r, c1, c2):
    """Zero and upper pole of the filter (Hz); the other pole is at zero frequency."""
    r, c1, c2 = _positive("r", r), _positive("c1", c1), _positive("c2", c2)
    return 1 / (2 * np.pi * r * c1), (c1 + c2) / (2 * np.pi * r * c1 * c2)


def filter_from_impedance(frequency_hz, impedance_ohm):
    """R, C1 and C2 of the filter whose impedance was measured at vctrl.

    The fit starts from the asymptotes, 1 / (s (C1 + C2)) at the lowest frequency, 1 / (s C2) at
    the highest and R C1 / (C1 + C2) on the resistive plateau between them, and then minimises the
    relative error of Z at every frequency.
    """
    frequency = _frequencies(frequency_hz)
    measured = np.asarray(impedance_ohm, complex)
    if frequency.ndim != 1 or measured.shape != frequency.shape or len(frequency) < 3:
        raise ValueError("impedance needs one complex value at each of three or more frequencies")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ValueError("impedance holds nan, inf or zero")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")

    # Asymptotes
    omega = 2 * np.pi * frequency
    total = 1 / (omega[0] * abs(measured[0]))
    c2 = 1 / (omega[-1] * abs(measured[-1]))
    plateau = measured.real.max()
    if not (0 < c2 < total and plateau > 0):
        raise ValueError("measured impedance is not that of a second-order filter")
    c1 = total - c2
    start = np.log([plateau * total / c1, c1, c2])

    # Relative fit
    def misfit(logs):
        r, c1, c2 = np.exp(logs)
        relative = impedance(frequency, r, c1, c2) / measured - 1
        return np.concatenate([relative.real, relative.imag])

    fit = optimize.least_squares(misfit, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not fit.success:
        raise ValueError(f"filter fit failed: {fit.message}")
    r, c1, c2 = (float(value) for value in np.exp(fit.x))
    return r, c1, c2


# TRANSFER FUNCTIONS

def _factors(icp, kvco, n, r, c1, c2):
    """Gain K and time constants of G(s) = K (1 + s tz) / (s^2 (1 + s tp))."""
    icp, kvco, n, r, c1, c2 = _loop_values(icp, kvco, n, r, c1, c2)
    return icp * kvco / (n * (c1 + c2)), r * c1, r * c1 * c2 / (c1 + c2)


def open_loop(frequency_hz, icp, kvco, n, r, c1, c2):
    """Continuous open-loop gain Icp Kvco Z(s) / (s N), with Kvco in Hz/V, so phases are in radians."""
    gain, zero_time, pole_time = _factors(icp, kvco, n, r, c1, c2)
    s = 2j * np.pi * _frequencies(frequency_hz)
    return gain * (1 + s * zero_time) / (s * s * (1 + s * pole_time))


def _sampled_terms(icp, kvco, n, r, c1, c2, reference_hz):
    """Integral and proportional weights of L(z) and its filter pole a in z.

    The pump delivers one charge packet per reference period, so L is the sum of G(s + j k w_ref)
    over every k. With G = K / s^2 + K (tz - tp) / s - K (tz - tp) / (s + 1/tp) the sum is
    L(z) = K T^2 z / (z - 1)^2 + K (tz - tp) T (1 - a) z / ((z - 1) (z - a)), a = exp(-T / tp).
    """
    gain, zero_time, pole_time = _factors(icp, kvco, n, r, c1, c2)
    period = 1 / _positive("reference_hz", reference_hz)
    pole = math.exp(-period / pole_time) if pole_time > 0 else 0.0
    return gain * period ** 2, gain * (zero_time - pole_time) * period * (1 - pole), pole


def _sampled_polynomials(icp, kvco, n, r, c1, c2, reference_hz):
    """Numerator and denominator of L(z), highest power first."""
    integral, proportional, pole = _sampled_terms(icp, kvco, n, r, c1, c2, reference_hz)
    numerator = np.polyadd(np.polymul([integral, 0], [1, -pole]), np.polymul([proportional, 0], [1, -1]))
    return numerator, np.polymul(np.polymul([1, -1], [1, -1]), [1, -pole])


def sampled_open_loop(frequency_hz, icp, kvco, n, r, c1, c2, reference_hz):
    """Open-loop gain of the loop sampled at the reference rate, L(z) on the unit circle."""
    integral, proportional, pole = _sampled_terms(icp, kvco, n, r, c1, c2, reference_hz)
    z = np.exp(2j * np.pi * _frequencies(frequency_hz) / reference_hz)
    return integral * z / (z - 1) ** 2 + proportional * z / ((z - 1) * (z - pole))


def sampled_poles(icp, kvco, n, r, c1, c2, reference_hz):
    """Closed-loop poles of the sampled loop in z, the roots of 1 + L(z)."""
    numerator, denominator = _sampled_polynomials(icp, kvco, n, r, c1, c2, reference_hz)
    return np.roots(np.polyadd(denominator, numerator))


def closed_loop(frequency_hz, icp, kvco, n, r, c1, c2, reference_hz=None):
    """Reference-to-output phase transfer, N at low frequency.

    The continuous loop gives N G / (1 + G). The sampled loop gives N L / (1 + L), the response
    of the divided phase at the reference edges, with L(z) taken on the unit circle.
    """
    if reference_hz is None:
        gain = open_loop(frequency_hz, icp, kvco, n, r, c1, c2)
    else:
        gain = sampled_open_loop(frequency_hz, icp, kvco, n, r, c1, c2, reference_hz)
    return float(n) * gain / (1 + gain)


def error_transfer(frequency_hz, icp, kvco, n, r, c1, c2, reference_hz=None):
    """Oscillator-phase-to-output transfer, 1 / (1 + G) or 1 / (1 + L), which is 1 - closed_loop / N."""
    if reference_hz is None:
        gain = open_loop(frequency_hz, icp, kvco, n, r, c1, c2)
    else:
        gain = sampled_open_loop(frequency_hz, icp, kvco, n, r, c1, c2, reference_hz)
    return 1 / (1 + gain)


def sampled_step(icp, kvco, n, r, c1, c2, reference_hz, cycles):
    """Divided output phase at each reference edge after a unit step of the reference phase at edge 0.

    The error of the sampled loop is E(z) = R(z) / (1 + L(z)), so the divided output follows the
    step less that error. The recursion runs E(z) (D + N) = R(z) D in powers of 1/z.
    """
    numerator, denominator = _sampled_polynomials(icp, kvco, n, r, c1, c2, reference_hz)
    left = np.polyadd(denominator, numerator)
    step = np.ones(int(cycles))
    error = np.zeros(int(cycles))
    for k in range(len(step)):
        total = sum(denominator[i] * step[k - i] for i in range(min(k + 1, len(denominator))))
        total -= sum(left[i] * error[k - i] for i in range(1, min(k + 1, len(left))))
        error[k] = total / left[0]
    return step - error


# FIGURES

def figures(icp, kvco, n, r, c1, c2, reference_hz=None):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking of the continuous or sampled loop."""
    icp, kvco, n, r, c1, c2 = _loop_values(icp, kvco, n, r, c1, c2)
    if reference_hz is None:
        def gain(frequency):
            return open_loop(frequency, icp, kvco, n, r, c1, c2)
        highest = np.inf
    else:
        reference_hz = _positive("reference_hz", reference_hz)
        if np.any(np.abs(sampled_poles(icp, kvco, n, r, c1, c2, reference_hz)) >= 1):
            raise ValueError("the sampled loop is unstable")

        def gain(frequency):
            return sampled_open_loop(frequency, icp, kvco, n, r, c1, c2, reference_hz)
        highest = reference_hz / 2 * (1 - 1e-9)

    def response(frequency):
        return np.abs(closed_loop(frequency, icp, kvco, n, r, c1, c2, reference_hz)) / n

    # Crossover
    loop_gain, zero_time, _ = _factors(icp, kvco, n, r, c1, c2)
    guesses = (math.sqrt(loop_gain) / (2 * np.pi), loop_gain * zero_time / (2 * np.pi))
    grid = np.geomspace(min(guesses) * 1e-3, min(max(guesses) * 1e3, highest), 4000)
    excess = np.abs(gain(grid)) - 1
    below = np.nonzero(excess < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no crossover below the Nyquist rate")
    index = below[0]
    crossover = optimize.brentq(lambda f: abs(gain(f)) - 1, grid[index - 1], grid[index], xtol=1e-6, rtol=1e-12)
    margin = 180 + math.degrees(np.angle(gain(crossover)))

    # Bandwidth and peaking
    magnitude = response(grid)
    under = np.nonzero(magnitude < HALF_POWER)[0]
    if len(under) == 0 or under[0] == 0:
        raise ValueError("closed loop does not fall 3 dB below the Nyquist rate")
    index = under[0]
    bandwidth = optimize.brentq(lambda f: response(f) - HALF_POWER, grid[index - 1], grid[index], xtol=1e-6, rtol=1e-12)
    peak_index = int(np.argmax(magnitude[:index + 1]))
    low, high = grid[max(peak_index - 1, 0)], grid[min(peak_index + 1, len(grid) - 1)]
    peak = optimize.minimize_scalar(lambda f: -response(f), bounds=(low, high), method="bounded",
                                    options={"xatol": low * 1e-9})
    peaking = 20 * math.log10(max(float(-peak.fun), float(magnitude[peak_index]), 1.0))
    return {"crossover_hz": float(crossover), "phase_margin_deg": float(margin),
            "bandwidth_hz": float(bandwidth), "peaking_db": peaking}
