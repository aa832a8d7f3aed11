import numpy as np

from ..measure import MeasureError, edge_times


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
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("drift needs two or more finite errors")
    return float(np.polyfit(np.arange(len(errors)), errors, 1)[0])


def correction_sign(kvco, vctrl_difference, feedback_difference, step):
    """True when a reference step of the given sign is corrected by the loop.

    A later reference (step > 0) must slow the oscillator, so kvco times the mean tuning
    difference after the step must have the opposite sign of the step, and the last feedback
    edge must have moved the same way as the reference.
    """
    vctrl_difference = np.asarray(vctrl_difference, float)
    if vctrl_difference.ndim != 1 or len(vctrl_difference) == 0 or not np.all(np.isfinite(vctrl_difference)):
        raise MeasureError("the tuning difference must be a finite, non-empty record")
    if not (np.isfinite(kvco) and kvco != 0 and np.isfinite(step) and step != 0 and np.isfinite(feedback_difference)):
        raise MeasureError("kvco, step and feedback difference must be finite, kvco and step nonzero")
    frequency_move = kvco * float(np.mean(vctrl_difference))
    return bool(np.sign(frequency_move) == -np.sign(step) and np.sign(feedback_difference) == np.sign(step))

