import numpy as np
import pytest

from mercer.bench import loop, loop_measure
from mercer.measure import MeasureError

PERIOD = 10e-9


# EDGE PAIRING

def test_pairs_follow_the_nearest_edge():
    reference = np.arange(5) * PERIOD
    feedback = reference + 1e-9
    paired_reference, paired_feedback = loop_measure.pair_edges(reference, feedback, PERIOD)
    assert np.allclose(paired_feedback - paired_reference, 1e-9)


def test_pairs_keep_a_leading_feedback_negative():
    reference = np.arange(1, 6) * PERIOD
    feedback = reference - 2e-9
    paired_reference, paired_feedback = loop_measure.pair_edges(reference, feedback, PERIOD)
    assert np.allclose(paired_feedback - paired_reference, -2e-9)
    assert len(paired_reference) == 5


def test_pairs_skip_a_leading_reference_without_feedback():
    reference = np.arange(6) * PERIOD
    feedback = reference[2:] + 0.5e-9
    paired_reference, _ = loop_measure.pair_edges(reference, feedback, PERIOD)
    assert paired_reference[0] == reference[2]


def test_pairs_reject_garbled_edges():
    with pytest.raises(MeasureError):
        loop_measure.pair_edges([0, 2e-8, 1e-8], [1e-9, 2e-9], PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.pair_edges([0, 1e-8], [], PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.pair_edges([0, 1e-8], [np.nan, 1e-8], PERIOD)


# COUNT PER CYCLE

def test_counts_per_cycle():
    oscillator = np.arange(200) / 3.2e9
    divided = oscillator[5:200:32]
    assert list(loop_measure.counts_per_cycle(divided, oscillator)) == [32] * (len(divided) - 1)


def test_counts_catch_a_missed_and_an_extra_edge():
    oscillator = np.arange(200) / 3.2e9
    divided = np.array([oscillator[3], oscillator[3 + 31], oscillator[3 + 31 + 33]])
    assert list(loop_measure.counts_per_cycle(divided, oscillator)) == [31, 33]


def test_counts_need_cover_and_cycles():
    oscillator = np.arange(100) / 3.2e9
    with pytest.raises(MeasureError):
        loop_measure.counts_per_cycle([oscillator[10]], oscillator)
    with pytest.raises(MeasureError):
        loop_measure.counts_per_cycle([oscillator[10], oscillator[99] + 1e-9], oscillator)


# SETTLING

def _decay(cycles=200, start=1e-9, tau=20, final=5e-12):
    index = np.arange(cycles)
    return index * PERIOD, final + (start - final) * np.exp(-index / tau)


def test_settling_time_of_a_decay():
    times, errors = _decay()
    settled, settle_time, final = loop_measure.settling(times, errors, 10e-12, 20)
    expected = np.ceil(20 * np.log((1e-9 - 5e-12) / 10e-12)) * PERIOD
    assert settled
    assert settle_time == pytest.approx(expected, abs=2 * PERIOD)
    assert final == pytest.approx(5e-12, abs=1e-13)


def test_settling_fails_on_a_late_excursion():
    times, errors = _decay()
    errors[-5] += 50e-12
    settled, _, _ = loop_measure.settling(times, errors, 10e-12, 20)
    assert not settled


def test_settling_fails_on_a_drift():
    times = np.arange(200) * PERIOD
    errors = np.arange(200) * 2e-12
    assert not loop_measure.settling(times, errors, 10e-12, 20)[0]


def test_settling_rejects_short_or_garbled_records():
    with pytest.raises(MeasureError):
        loop_measure.settling(np.arange(5) * PERIOD, np.zeros(5), 10e-12, 20)
    with pytest.raises(MeasureError):
        loop_measure.settling(np.arange(30) * PERIOD, np.full(30, np.nan), 10e-12, 20)


# DRIFT

def test_drift_slope_and_sign():
    assert loop_measure.drift(3e-12 * np.arange(10) + 1e-9) == pytest.approx(3e-12)
    assert loop_measure.drift(-3e-12 * np.arange(10)) == pytest.approx(-3e-12)


def test_drift_needs_two_errors():
    with pytest.raises(MeasureError):
        loop_measure.drift([1e-12])


# CORRECTION SIGN

def test_correction_sign_for_a_later_reference():
    assert loop_measure.correction_sign(55e6, -np.ones(10) * 1e-3, 20e-12, 50e-12)
    assert not loop_measure.correction_sign(55e6, np.ones(10) * 1e-3, 20e-12, 50e-12)
    assert not loop_measure.correction_sign(55e6, -np.ones(10) * 1e-3, -20e-12, 50e-12)


def test_correction_sign_follows_a_negative_gain():
    assert loop_measure.correction_sign(-55e6, np.ones(10) * 1e-3, 20e-12, 50e-12)
    assert not loop_measure.correction_sign(-55e6, -np.ones(10) * 1e-3, 20e-12, 50e-12)


def test_correction_sign_for_an_earlier_reference():
    assert loop_measure.correction_sign(55e6, np.ones(10) * 1e-3, -20e-12, -50e-12)


def test_correction_sign_rejects_garbled_input():
    with pytest.raises(MeasureError):
        loop_measure.correction_sign(0, np.ones(3), 1e-12, 50e-12)
    with pytest.raises(MeasureError):
        loop_measure.correction_sign(55e6, [], 1e-12, 50e-12)


# BAND CHOICE AND LOCK POINT

def _bands(code):
    return 3.46e9 - code * 8e6


@pytest.mark.parametrize("target", [3.2e9, 3.204e9, 3.1e9, 3.5e9, 3.46e9 - 63 * 8e6 + 1e6])
def test_band_choice_is_nearest_within_seven_trials(target):
    calls = []
    code, known = loop.choose_band(lambda code: calls.append(code) or _bands(code), target)
    best = min(range(64), key=lambda candidate: abs(_bands(candidate) - target))
    assert abs(_bands(code) - target) == pytest.approx(abs(_bands(best) - target))
    assert len(calls) <= 7


def test_band_choice_prefers_the_slower_band_when_nearer():
    code, _ = loop.choose_band(_bands, _bands(20) - 5e6)
    assert code == 21
    code, _ = loop.choose_band(_bands, _bands(20) - 3e6)
    assert code == 20


def test_lock_point_and_gain():
    vctrl = np.arange(0, 1.85, 0.1)
    frequency = 3.15e9 + 55e6 * vctrl
    point, gain = loop.lock_point(vctrl, frequency, 3.2e9)
    assert point == pytest.approx(50 / 55, rel=1e-6)
    assert gain == pytest.approx(55e6)
    point, gain = loop.lock_point(vctrl, 3.25e9 - 55e6 * vctrl, 3.2e9)
    assert gain == pytest.approx(-55e6)


def test_lock_point_missing_the_target_raises():
    vctrl = np.arange(0, 1.85, 0.1)
    with pytest.raises(MeasureError):
        loop.lock_point(vctrl, 3.3e9 + 55e6 * vctrl, 3.2e9)
    with pytest.raises(MeasureError):
        loop.lock_point(vctrl[::-1], 3.15e9 + 55e6 * vctrl, 3.2e9)


def test_reference_goes_on_the_last_fb_edge_of_the_preroll():
    edges = [5.75e-9, 15.77e-9, 25.78e-9]
    first, enable = loop.place_reference(edges, 29e-9)
    assert first == 25.78e-9
    assert enable == pytest.approx(23.28e-9)
    first, _ = loop.place_reference(edges + [29.5e-9], 29e-9)
    assert first == 25.78e-9


def test_reference_placement_needs_an_edge_and_a_window():
    with pytest.raises(MeasureError):
        loop.place_reference([], 29e-9)
    with pytest.raises(MeasureError):
        loop.place_reference([5e-9], 29e-9)


# STEP RESPONSE OF TWO TRANSISTOR RUNS

def _run(step, vctrl_move, fb_move, drift=0.0):
    moments = np.arange(0, 140e-9, 1e-12)
    tank = np.sin(2 * np.pi * 3.2e9 * moments + 0.3)
    edges = 26e-9 + np.arange(-3, 12) * PERIOD
    fb_edges = edges + drift * np.arange(-3, 12) + np.where(edges > 36e-9, fb_move, 0.0)
    references = edges + np.where(edges > 30e-9, step, 0.0)
    fb = np.zeros_like(moments)
    ref = np.zeros_like(moments)
    for rise in fb_edges:
        fb[(moments >= rise) & (moments < rise + PERIOD / 2)] = 1.8
    for rise in references[3:]:
        ref[(moments >= rise) & (moments < rise + PERIOD / 2)] = 1.8
    vctrl = 0.9 + np.where(moments > 36e-9, vctrl_move, 0.0)
    return {"time": moments, "tank": tank, "fb": fb, "ref": ref, "vctrl": vctrl, "runtime": 0.0}


def test_step_response_of_a_correcting_loop():
    plain = _run(0.0, 0.0, 0.0, drift=2e-12)
    stepped = _run(50e-12, -0.01, 20e-12, drift=2e-12)
    response = loop.step_response(plain, stepped, 1.8, 55e6, 26e-9, 15e-9)
    assert all(np.all(counts == 32) for counts in response["counts"])
    assert response["drift"] == pytest.approx(2e-12, abs=0.1e-12)
    assert response["fb_difference"][-1] == pytest.approx(20e-12, abs=1e-12)
    assert response["sign_ok"]


def test_step_response_catches_a_wrong_sign():
    plain = _run(0.0, 0.0, 0.0)
    stepped = _run(50e-12, 0.01, -20e-12)
    assert not loop.step_response(plain, stepped, 1.8, 55e6, 26e-9, 15e-9)["sign_ok"]


# SETTLING RECORD

def _settle_record(vctrl_low=0.5):
    moments = np.arange(0, 400e-9, 1e-12)
    reference_edges = loop.FIRST_EDGE + 30e-12 + np.arange(39) * PERIOD
    errors = 5e-12 + 1e-9 * np.exp(-np.arange(39) / 2)
    ref, fb = np.zeros_like(moments), np.zeros_like(moments)
    for rise, error in zip(reference_edges, errors):
        ref[(moments >= rise) & (moments < rise + PERIOD / 2)] = 1.8
        fb[(moments >= rise + error) & (moments < rise + error + PERIOD / 2)] = 1.8
    vctrl = np.where(moments < 50e-9, vctrl_low, 0.9)
    phase = np.zeros_like(moments)
    return np.column_stack([moments, ref, moments, fb, moments, vctrl, moments, phase])


def test_judge_settling_reads_a_record():
    result = loop.judge_settling(_settle_record(), 1.8, (0.0, 1.8))
    assert result["settled"] and result["inside"]
    assert result["first"] == pytest.approx(1.005e-9, abs=5e-12)
    assert result["final"] == pytest.approx(5e-12, abs=2e-12)
    assert result["reference_delay"] == pytest.approx(30e-12, abs=5e-12)
    assert result["final_vctrl"] == pytest.approx(0.9)


def test_judge_settling_flags_vctrl_out_of_the_fitted_range():
    assert not loop.judge_settling(_settle_record(-0.1), 1.8, (0.0, 1.8))["inside"]


def test_counts_hold_when_divided_edges_sit_on_oscillator_edges():
    oscillator = np.arange(400) / 3.2e9
    jitter = np.array([-2e-12, 1e-12, -1e-12, 2e-12, -0.5e-12, 1.5e-12])
    divided = oscillator[40:400 - 32:64][:6] + jitter
    assert list(loop_measure.counts_per_cycle(divided, oscillator)) == [64] * 5
