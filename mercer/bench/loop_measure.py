import numpy as np

from ..measure import MeasureError, edge_times


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _record(name, values, least=1):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < least or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a finite 1-D record of {least} or more values")
    return values


def pair_edges(reference, feedback, period):
    """Pairs each reference edge with the feedback edge within half a period of it.

    Returns (reference times, feedback times) of the pairs, in order. A reference edge
    without such a feedback edge ends the pairing, so the pairs are always consecutive.
    """
    reference, feedback = edge_times(reference, "reference edges"), edge_times(feedback, "feedback edges")
    if not period > 0:
        raise MeasureError("period must be positive")
    paired_reference, paired_feedback = [], []
    for edge in reference:
        if len(feedback) == 0:
            break
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= period / 2:
            if paired_reference:
                break
            continue
        paired_reference.append(edge)
        paired_feedback.append(nearest)
    if len(paired_reference) < 2:
        raise MeasureError("fewer than two reference edges with a feedback edge beside them")
    if len(set(paired_feedback)) != len(paired_feedback):
        raise MeasureError("one feedback edge paired with two reference edges")
    return np.array(paired_reference), np.array(paired_feedback)


def counts_per_cycle(divided, oscillator):
    """Oscillator edges in each divided cycle.

    The divider is synchronous to the oscillator, so each divided edge keeps a fixed phase in
    the oscillator cycle, and that phase can sit within a picosecond of an oscillator edge.
    Every cycle boundary is therefore moved by one common fraction of the local oscillator
    period, to half a period away from the oscillator edges on average. A common shift keeps a
    missed or extra oscillator cycle in the count.
    """
    divided, oscillator = edge_times(divided, "divided edges"), edge_times(oscillator, "oscillator edges")
    if len(divided) < 2:
        raise MeasureError("fewer than two divided edges, so no whole cycle")
    index = np.searchsorted(oscillator, divided, side="right")
    if index[0] < 1 or index[-1] >= len(oscillator) - 1:
        raise MeasureError("the oscillator record does not cover the divided cycles")
    period = oscillator[index] - oscillator[index - 1]
    phase = (divided - oscillator[index - 1]) / period
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    boundaries = divided + ((0.5 - centre) % 1.0) * period
    if boundaries[-1] >= oscillator[-1]:
        raise MeasureError("the oscillator record does not cover the divided cycles")
    return np.diff(np.searchsorted(oscillator, boundaries)).astype(int)


def settling(times, errors, tolerance, cycles):
    """Settling of a phase error record.

    The final value is the mean of the last cycles errors. The record settles at the first
    sample after which every error stays within tolerance of it, and only if at least cycles
    samples lie there. Returns (settled, time from the first sample, final value).
    """
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.ndim != 1 or times.shape != errors.shape or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(times)):
        raise MeasureError("times and errors must be equal finite 1-D arrays")
    if len(errors) < cycles or cycles < 1 or not tolerance > 0:
        raise MeasureError(f"{len(errors)} errors, {cycles} cycles needed to judge settling")
    final = float(np.mean(errors[-cycles:]))
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    start = 0 if len(outside) == 0 else outside[-1] + 1
    settled = len(errors) - start >= cycles
    return settled, float(times[min(start, len(times) - 1)] - times[0]), final


def drift(errors):
    """Slope of the phase error per cycle, a least-squares line through the record."""
    errors = _record("drift errors", errors, 2)
    return float(np.polyfit(np.arange(len(errors)), errors, 1)[0])


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform from start to stop, linear between samples."""
    time, value = _record("time", time, 2), _record("value", value, 2)
    if time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise and match the values")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def starting_offset(early, late, guess):
    """Offset at time 0 of a record that decays exponentially towards zero.

    early and late are (mean, centre time) of two windows. The time constant comes from their
    ratio when the record decays between them, else it is guess. Returns (offset, time constant).
    """
    (first, first_time), (second, second_time) = early, late
    for name, value in (("early mean", first), ("late mean", second), ("early time", first_time),
                        ("late time", second_time), ("guess", guess)):
        _finite(name, value)
    if not 0 <= first_time < second_time or not guess > 0:
        raise MeasureError("windows must follow each other after time 0, and the guess must be positive")
    constant = guess
    if first * second > 0 and abs(second) < abs(first):
        constant = float(np.clip((second_time - first_time) / np.log(first / second), guess / 4, guess * 4))
    return first * np.exp(first_time / constant), constant


def secant_step(points, target, gain, largest, span=np.inf):
    """Next input of a secant search for target from the (input, output) points so far.

    The first step, a step from two points more than span apart, and any step whose secant
    slope disagrees with gain by more than a factor of three use gain. No step moves the input
    by more than largest.
    """
    if len(points) == 0:
        raise MeasureError("a secant step needs a measured point")
    for name, value in (("target", target), ("gain", gain), ("largest step", largest)):
        _finite(name, value)
    if gain == 0 or not largest > 0:
        raise MeasureError("the gain must be nonzero and the largest step positive")
    given, found = (_finite("point", value) for value in points[-1])
    slope = gain
    if len(points) > 1:
        before, earlier = (_finite("point", value) for value in points[-2])
        if given != before and abs(given - before) <= span:
            secant = (found - earlier) / (given - before)
            if 1 / 3 < secant / gain < 3:
                slope = secant
    return given + float(np.clip((target - found) / slope, -largest, largest))


# LOCK

DRIFT_LIMIT = 2e-12
CORRECTION_SHARE = 0.2
WINDOW_HALF = 0.4
FINAL_LIMIT = 0.5e-9  # lock_win flags wider pulses, so a loop resting beyond this never reads as locked
RATIO = 32


def lock_conditions(record):
    """Each condition of lock, True where the measured record meets it.

    record holds: settled (the settling run's own judgement), final_error_s and settled_vctrl_v
    of the settling run, vdd, counts (one record of oscillator cycles per divided cycle for each
    transistor run), drift_s (plain run, per cycle), fb_difference_s (stepped minus plain at each
    reference edge) and step_s.
    """
    try:
        vdd = _finite("vdd", record["vdd"])
        final = _finite("final error", record["final_error_s"])
        vctrl = _finite("settled vctrl", record["settled_vctrl_v"])
        counts = [_record("counts", counts) for counts in record["counts"]]
        slope = _finite("drift", record["drift_s"])
        difference = _record("fb difference", record["fb_difference_s"], 2)
        step = _finite("step", record["step_s"])
        settled = record["settled"]
    except KeyError as missing:
        raise MeasureError(f"the record lacks {missing}") from None
    if not isinstance(settled, (bool, np.bool_)) or step == 0 or len(counts) != 2:
        raise MeasureError("settled must be a truth value, the step nonzero, and two runs counted")
    return {
        "settled": bool(settled) and abs(final) < FINAL_LIMIT,
        "vctrl_in_window": abs(vctrl - vdd / 2) <= WINDOW_HALF,
        "counts": all(np.all(run == RATIO) for run in counts),
        "drift": abs(slope) < DRIFT_LIMIT,
        "correction": difference[-1] * np.sign(step) > CORRECTION_SHARE * abs(step),
    }


def locked(record):
    """1 when the record meets every condition of lock, else 0."""
    return int(all(lock_conditions(record).values()))


def model_error_pct(model_difference, transistor_difference, step):
    """Largest gap between the model's and the transistors' fb difference at any reference edge, in % of the step."""
    model_difference = _record("model difference", model_difference)
    transistor_difference = _record("transistor difference", transistor_difference)
    if model_difference.shape != transistor_difference.shape:
        raise MeasureError(f"{len(model_difference)} model edges against {len(transistor_difference)} transistor edges")
    if not _finite("step", step):
        raise MeasureError("the step must be nonzero")
    return float(np.max(np.abs(model_difference - transistor_difference)) / abs(step) * 100)


# SETTLING AGAINST THE MODEL

def settling_error_pct(model_times, model_errors, transistor_times, transistor_errors, period):
    """Largest gap between the model's and the transistors' phase error at each reference edge of a
    settling, in % of the transistors' first error.

    Both records hold one error a reference cycle from the same first edge, so each must step by
    exactly one period and both must be equally long; a record with a cycle missing raises.
    """
    records = []
    for name, times, errors in (("model", model_times, model_errors), ("transistor", transistor_times, transistor_errors)):
        times, errors = _record(f"{name} edge times", times, 2), _record(f"{name} errors", errors, 2)
        if times.shape != errors.shape:
            raise MeasureError(f"{len(times)} {name} edges against {len(errors)} errors")
        if np.any(np.abs(np.diff(times) - period) > period * 0.01):
            raise MeasureError(f"the {name} record skips or repeats a reference cycle")
        records.append(errors)
    model, transistors = records
    if model.shape != transistors.shape:
        raise MeasureError(f"{len(model)} model cycles against {len(transistors)} transistor cycles")
    start = abs(transistors[0])
    if not start > period * 1e-3:
        raise MeasureError(f"a first error of {transistors[0]:.3g} s leaves nothing to settle")
    return float(np.max(np.abs(model - transistors)) / start * 100)


def bounded_minimum(function, low, high, trials):
    """(x, function(x)) at the least of function found by a golden-section search from low to high
    in exactly trials calls.

    The search runs on a log scale, because x is a ratio. It assumes one minimum between the bounds,
    and a minimum at a bound comes back as the bound's nearest trial.
    """
    for name, value in (("low", low), ("high", high)):
        _finite(name, value)
    if not 0 < low < high or int(trials) < 3:
        raise MeasureError("the bounds must be positive and rising, with three or more trials")
    ratio = (np.sqrt(5) - 1) / 2
    left, right = np.log(low), np.log(high)
    inner = [right - ratio * (right - left), left + ratio * (right - left)]
    values = [float(function(np.exp(point))) for point in inner]
    tried = list(zip(np.exp(inner), values))
    for _ in range(int(trials) - 2):
        if values[0] <= values[1]:
            right, inner[1], values[1] = inner[1], inner[0], values[0]
            inner[0] = right - ratio * (right - left)
            values[0] = float(function(np.exp(inner[0])))
            tried.append((np.exp(inner[0]), values[0]))
        else:
            left, inner[0], values[0] = inner[0], inner[1], values[1]
            inner[1] = left + ratio * (right - left)
            values[1] = float(function(np.exp(inner[1])))
            tried.append((np.exp(inner[1]), values[1]))
    if not all(np.isfinite(value) for _, value in tried):
        raise MeasureError("the function gave a value that is not finite")
    best = min(tried, key=lambda trial: trial[1])
    return float(best[0]), best[1]


def filter_difference_pct(fit, reference):
    """Largest relative difference, in %, of R, C1, C2, zero and pole between two filter fits."""
    fit, reference = _record("filter fit", fit, 5), _record("reference fit", reference, 5)
    if fit.shape != (5,) or reference.shape != (5,) or np.any(reference <= 0) or np.any(fit <= 0):
        raise MeasureError("each filter fit holds R, C1, C2, zero and pole, all positive")
    return float(np.max(np.abs(fit / reference - 1)) * 100)
