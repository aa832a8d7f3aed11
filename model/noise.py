import math

import numpy as np

LOW_HZ = 10e3
HIGH_HZ = 40e6
PER_DECADE = 100


def _array(name, values, positive=False):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a non-empty finite array")
    if positive and np.any(values <= 0):
        raise ValueError(f"{name} must be positive")
    return values


def _number(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value}")
    return value


def offsets(low_hz=LOW_HZ, high_hz=HIGH_HZ, per_decade=PER_DECADE):
    """Offset frequencies (Hz) of the integration, even in log, both ends included."""
    low, high = _number("low_hz", low_hz), _number("high_hz", high_hz)
    if high <= low:
        raise ValueError("the band must rise")
    return np.geomspace(low, high, int(np.ceil(per_decade * np.log10(high / low))) + 1)


# IMPULSE SENSITIVITY
# Gamma(x) = a0 + sum of an cos(n x) + bn sin(n x), x the phase in radians from the rising zero crossing.

def isf_fit(phase, gamma, harmonics=6):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of samples taken at any phases, by least squares."""
    phase, gamma = _array("phase", phase), _array("gamma", gamma)
    if phase.shape != gamma.shape or phase.ndim != 1:
        raise ValueError("phase and gamma must be equal 1-D arrays")
    if len(phase) < 2 * harmonics + 3:
        raise ValueError(f"{len(phase)} samples are too few for {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)
    return coefficients


def isf_value(coefficients, phase):
    coefficients, phase = _array("coefficients", coefficients), np.asarray(phase, float)
    value = np.full_like(phase, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * order - 1] * np.cos(order * phase)
        value = value + coefficients[2 * order] * np.sin(order * phase)
    return value


def isf_dc(coefficients):
    return float(_array("coefficients", coefficients)[0])


def isf_rms(coefficients):
    coefficients = _array("coefficients", coefficients)
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def upconversion_corner(device_corner_hz, gamma_dc, gamma_rms):
    """1/f^3 corner of the phase noise from a device's 1/f corner: f_device (Gamma_dc / Gamma_rms)^2."""
    return _number("device_corner_hz", device_corner_hz) * (float(gamma_dc) / _number("gamma_rms", gamma_rms)) ** 2


# OSCILLATOR PHASE NOISE
# s(x) = dphi / dq is the phase shift per coulomb injected into the tank at phase x, Gamma(x) / q_max.
# A current i into the tank moves the phase as dphi/dt = s(x) i, so white noise of density S(x) gives
# S_phi(f) = <s^2 S> / (2 pi f)^2, and a slow noise i = alpha(x) n(t) gives S_phi(f) = <s alpha>^2 S_n / (2 pi f)^2.

def white_phase_noise(frequency_hz, sensitivity, density):
    """One-sided phase noise (rad^2/Hz) of white current noise of density S(x) (A^2/Hz) at the kick phases."""
    frequency = _array("frequency_hz", frequency_hz, positive=True)
    sensitivity, density = _array("sensitivity", sensitivity), _array("density", density)
    if sensitivity.shape != density.shape or np.any(density < 0):
        raise ValueError("one non-negative density for each sensitivity")
    return np.mean(sensitivity ** 2 * density) / (2 * np.pi * frequency) ** 2


def slow_phase_noise(frequency_hz, sensitivity, amplitude):
    """Phase noise of a slow noise whose signed amplitude sqrt(S(x, f)) is given, (phases, frequencies) in A/sqrt(Hz).

    Noise at the offset itself stays correlated across the cycle, so the amplitudes add with their sign before squaring.
    """
    frequency = _array("frequency_hz", frequency_hz, positive=True)
    sensitivity, amplitude = _array("sensitivity", sensitivity), _array("amplitude", amplitude)
    if amplitude.shape != (len(sensitivity), len(frequency)):
        raise ValueError("amplitude needs one row for each phase and one column for each frequency")
    return np.mean(sensitivity[:, None] * amplitude, axis=0) ** 2 / (2 * np.pi * frequency) ** 2


def tuning_phase_noise(frequency_hz, voltage_density, kvco):
    """Phase noise of a voltage noise (V^2/Hz) on the tuning port, S_v (Kvco / f)^2 with Kvco in Hz/V."""
    frequency = _array("frequency_hz", frequency_hz, positive=True)
    return _array("voltage_density", voltage_density) * (_number("kvco", kvco) / frequency) ** 2


# LOOP-SIDE SOURCES

def pump_phase_noise(current_density, icp):
    """Reference phase (rad^2/Hz) equal to a pump noise current (A^2/Hz): (2 pi / Icp)^2 S_i."""
    return _array("current_density", current_density) * (2 * np.pi / _number("icp", icp)) ** 2


def gated(frequency_hz, source_hz, source_density, duty, reference_hz, harmonics=None):
    """Density at frequency_hz of a noise current that reaches vctrl only for duty of each reference period.

    The gate is a rectangle with Fourier coefficients d sinc(k d), so the density at f gathers the source's
    density at |f - k f_ref| weighted by d^2 sinc^2(k d). White noise comes out as d S and noise slower than
    the reference as d^2 S. The source's density is interpolated in log-log and held beyond its ends.
    """
    frequency = _array("frequency_hz", frequency_hz, positive=True)
    source_hz = _array("source_hz", source_hz, positive=True)
    density = _array("source_density", source_density)
    reference = _number("reference_hz", reference_hz)
    duty = float(duty)
    if not 0 < duty <= 1:
        raise ValueError(f"duty must lie in (0, 1], got {duty}")
    if source_hz.shape != density.shape or np.any(np.diff(source_hz) <= 0) or np.any(density < 0):
        raise ValueError("the source needs one non-negative density at each of its rising frequencies")
    count = int(harmonics) if harmonics else int(np.ceil(20 / duty))
    orders = np.arange(-count, count + 1)
    weights = duty ** 2 * np.sinc(orders * duty) ** 2
    shifted = np.abs(frequency[:, None] - orders[None, :] * reference)
    shifted = np.clip(shifted, source_hz[0], source_hz[-1])
    floor = np.log(np.maximum(density, np.max(density) * 1e-30))
    values = np.exp(np.interp(np.log(shifted), np.log(source_hz), floor))
    return values @ weights


# EDGES
# A switching node of capacitance C collects its noise current over the transition up to its crossing,
# dt = (swing / 2) / slew, so the crossing moves by the collected charge over C slew.

def edge_variance(white_density, capacitance, slew, swing):
    """Variance (s^2) of one crossing from the white noise current (A^2/Hz) into the switching node."""
    white, capacitance = float(white_density), _number("capacitance", capacitance)
    slew, swing = _number("slew", abs(slew)), _number("swing", swing)
    if not math.isfinite(white) or white < 0:
        raise ValueError("white density must be finite and non-negative")
    window = swing / 2 / slew
    return white / 2 * window / (capacitance * slew) ** 2


def edge_flicker(flicker_density, capacitance, slew, swing):
    """Timing density (s^2/Hz) of the crossings from a slow noise current (A^2/Hz), held over one transition."""
    capacitance, slew, swing = _number("capacitance", capacitance), _number("slew", abs(slew)), _number("swing", swing)
    window = swing / 2 / slew
    return _array("flicker_density", flicker_density) * (window / (capacitance * slew)) ** 2


def sampled_density(variance, rate_hz, frequency_hz):
    """One-sided density (s^2/Hz) of independent edge errors of one variance, rate_hz edges a second."""
    rate, frequency = _number("rate_hz", rate_hz), _array("frequency_hz", frequency_hz, positive=True)
    if np.any(frequency > rate / 2):
        raise ValueError(f"offsets above {rate / 2:.4g} Hz alias for edges at {rate:.4g} Hz")
    variance = float(variance)
    if not math.isfinite(variance) or variance < 0:
        raise ValueError("variance must be finite and non-negative")
    return np.full_like(frequency, 2 * variance / rate)


def timing_phase_noise(timing_density, carrier_hz):
    """Phase (rad^2/Hz) at carrier_hz of a timing density (s^2/Hz)."""
    return _array("timing_density", timing_density) * (2 * np.pi * _number("carrier_hz", carrier_hz)) ** 2


# SHAPING AND INTEGRATION

def shaped(density, transfer):
    """Density through a transfer, S |H|^2."""
    density, transfer = _array("density", density), np.asarray(transfer, complex)
    if transfer.shape != density.shape or not np.all(np.isfinite(transfer)):
        raise ValueError("transfer must be finite and shaped as the density")
    return density * np.abs(transfer) ** 2


def integrated_jitter(frequency_hz, phase_noise, carrier_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """RMS jitter (s) of each source and their total from one-sided phase noise (rad^2/Hz) at carrier_hz.

    phase_noise maps a source name to its density at frequency_hz, which must span low_hz to high_hz.
    Sources are independent, so the total adds their variances.
    """
    frequency = _array("frequency_hz", frequency_hz, positive=True)
    carrier = _number("carrier_hz", carrier_hz)
    low, high = _number("low_hz", low_hz), _number("high_hz", high_hz)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"frequencies {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                         f"do not span {low:.4g} to {high:.4g} Hz")
    if not phase_noise or "total" in phase_noise:
        raise ValueError("phase noise needs one or more sources, none named total")
    inside = frequency[(frequency > low) & (frequency < high)]
    grid = np.concatenate([[low], inside, [high]])
    jitter, variance = {}, 0.0
    for name, density in phase_noise.items():
        density = _array(f"phase noise of {name}", density)
        if density.shape != frequency.shape or np.any(density < 0):
            raise ValueError(f"phase noise of {name} must be non-negative at each frequency")
        values = np.interp(np.log(grid), np.log(frequency), density)
        power = float(np.trapezoid(values, grid))
        jitter[name] = math.sqrt(power) / (2 * np.pi * carrier)
        variance += jitter[name] ** 2
    jitter["total"] = math.sqrt(variance)
    return jitter


def dbc(phase_noise):
    """Single-sideband phase noise L(f) in dBc/Hz from the one-sided density S_phi, L = S_phi / 2."""
    phase_noise = _array("phase_noise", phase_noise)
    if np.any(phase_noise <= 0):
        raise ValueError("phase noise must be positive for dBc")
    return 10 * np.log10(phase_noise / 2)
