import dataclasses
import json
import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mercer.bench import loop, loop_measure
from mercer import measure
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


# REFERENCE PLACEMENT

def test_reference_goes_on_the_first_fb_edge_in_the_window():
    edges = [0.8e-9, 6.3e-9, 16.3e-9]
    first, enable = loop.place_reference(edges, 15e-9)
    assert first == 6.3e-9
    assert enable == pytest.approx(3.8e-9)
    first, _ = loop.place_reference([4.9e-9, 14.9e-9, 24.9e-9], 15e-9)
    assert first == 14.9e-9


def test_reference_placement_needs_an_edge_in_the_window():
    with pytest.raises(MeasureError):
        loop.place_reference([], 15e-9)
    with pytest.raises(MeasureError):
        loop.place_reference([4e-9, 15.5e-9], 15e-9)
    with pytest.raises(MeasureError):
        loop.place_reference([3.4e-9], 5e-9)


# PRE-ROLL ARITHMETIC

def test_mean_over_a_ramp_and_its_window():
    moments = np.linspace(0, 10e-9, 11)
    assert loop_measure.mean_over(moments, moments * 1e8, 2e-9, 6e-9) == pytest.approx(0.4)
    assert loop_measure.mean_over(moments, moments * 1e8, 2.5e-9, 3.5e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        loop_measure.mean_over(moments, moments * 1e8, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        loop_measure.mean_over(moments, np.full(11, np.nan), 2e-9, 6e-9)


def _windows(offset, constant, edges=(10e-9, 15e-9, 20e-9)):
    moments = np.linspace(0, 20e-9, 2001)
    record = offset * np.exp(-moments / constant)
    return [(loop_measure.mean_over(moments, record, begin, end), (begin + end) / 2)
            for begin, end in zip(edges, edges[1:])]


@pytest.mark.parametrize("offset", [30e-3, -12e-3])
def test_starting_offset_of_a_decay(offset):
    early, late = _windows(offset, 25e-9)
    found, constant = loop_measure.starting_offset(early, late, 50e-9)
    assert found == pytest.approx(offset, rel=0.01)
    assert constant == pytest.approx(25e-9, rel=0.01)


def test_starting_offset_without_a_decay_uses_the_guess():
    found, constant = loop_measure.starting_offset((2e-3, 12.5e-9), (2e-3, 17.5e-9), 25e-9)
    assert constant == 25e-9
    assert found == pytest.approx(2e-3 * np.exp(0.5))
    found, _ = loop_measure.starting_offset((2e-3, 12.5e-9), (-1e-3, 17.5e-9), 25e-9)
    assert found == pytest.approx(2e-3 * np.exp(0.5))


def test_starting_offset_rejects_garbled_windows():
    with pytest.raises(MeasureError):
        loop_measure.starting_offset((1e-3, 17.5e-9), (1e-3, 12.5e-9), 25e-9)
    with pytest.raises(MeasureError):
        loop_measure.starting_offset((np.nan, 12.5e-9), (1e-3, 17.5e-9), 25e-9)


def _oscillator(vctrl):
    return 3.15e9 + 62e6 * vctrl


def test_secant_reaches_a_straight_curve_from_a_wrong_gain():
    first = loop_measure.secant_step([(0.9, _oscillator(0.9))], 3.2e9, 40e6, 0.3)
    assert first == pytest.approx(0.9 + (3.2e9 - _oscillator(0.9)) / 40e6)
    second = loop_measure.secant_step([(0.9, _oscillator(0.9)), (first, _oscillator(first))], 3.2e9, 40e6, 0.3)
    assert _oscillator(second) == pytest.approx(3.2e9, abs=1)


def test_secant_falls_back_on_the_gain_and_limits_the_step():
    points = [(0.9, 3.21e9), (0.8, 3.215e9)]
    assert loop_measure.secant_step(points, 3.2e9, 62e6, 0.3) == pytest.approx(0.8 - 15e6 / 62e6)
    assert loop_measure.secant_step([(0.9, 3.3e9)], 3.2e9, 62e6, 0.3) == pytest.approx(0.6)
    assert loop_measure.secant_step([(0.9, 3.1e9)], 3.2e9, 62e6, 0.3) == pytest.approx(1.2)


def test_secant_steps_on_the_gain_from_points_far_apart():
    points = [(0.9, _oscillator(0.9) + 5e6), (0.7, _oscillator(0.7))]
    assert loop_measure.secant_step(points, 3.2e9, 62e6, 0.3, 0.05) == pytest.approx(0.7 + (3.2e9 - _oscillator(0.7)) / 62e6)
    assert loop_measure.secant_step(points, 3.2e9, 62e6, 0.3) != pytest.approx(0.7 + (3.2e9 - _oscillator(0.7)) / 62e6)


def test_secant_needs_a_point_and_a_gain():
    with pytest.raises(MeasureError):
        loop_measure.secant_step([], 3.2e9, 62e6, 0.3)
    with pytest.raises(MeasureError):
        loop_measure.secant_step([(0.9, 3.21e9)], 3.2e9, 0.0, 0.3)
    with pytest.raises(MeasureError):
        loop_measure.secant_step([(0.9, np.nan)], 3.2e9, 62e6, 0.3)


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
    return {"time": moments, "tank": tank, "fb": fb, "ref": ref, "vctrl": vctrl, "c1": vctrl - 2e-3}


def test_step_response_of_a_correcting_loop():
    plain = _run(0.0, 0.0, 0.0, drift=2e-12)
    stepped = _run(50e-12, -0.01, 20e-12, drift=2e-12)
    response = loop.step_response(plain, stepped, 1.8, 26e-9, 15e-9)
    assert all(np.all(counts == 32) for counts in response["counts"])
    assert response["drift"] == pytest.approx(2e-12, abs=0.1e-12)
    assert response["first_error"] == pytest.approx(0.0, abs=1e-12)
    assert response["fb_difference"][0] == pytest.approx(0.0, abs=1e-12)
    assert response["fb_difference"][-1] == pytest.approx(20e-12, abs=1e-12)
    assert response["vctrl"] == pytest.approx(0.9) and response["c1"] == pytest.approx(0.898)


def test_step_response_pairs_edges_at_its_own_reference():
    period = 1 / 102.5e6
    moments = np.arange(0, 100e-9, 1e-12)
    edges = 20e-9 + np.arange(8) * period
    runs = []
    for step in (0.0, 30e-12):
        fb, ref = np.zeros_like(moments), np.zeros_like(moments)
        for index, rise in enumerate(edges):
            ref[(moments >= rise) & (moments < rise + period / 2)] = 1.8
            late = rise + 12e-12 + (step if index >= 2 else 0.0)
            fb[(moments >= late) & (moments < late + period / 2)] = 1.8
        runs.append({"time": moments, "tank": np.sin(2 * np.pi * 3.28e9 * moments), "fb": fb, "ref": ref,
                     "vctrl": np.full_like(moments, 0.9), "c1": np.full_like(moments, 0.9)})
    response = loop.step_response(*runs, 1.8, 20e-9, 0.0, 102.5e6, 8)
    assert response["first_error"] == pytest.approx(12e-12, abs=1e-12)
    assert response["fb_difference"] == pytest.approx([0, 0] + [30e-12] * 6, abs=1e-12)
    with pytest.raises(MeasureError):
        loop.step_response(*runs, 1.8, 20e-9, 0.0, 102.5e6, 12)


def test_step_response_shows_a_wrong_sign():
    plain = _run(0.0, 0.0, 0.0)
    stepped = _run(50e-12, 0.01, -20e-12)
    assert loop.step_response(plain, stepped, 1.8, 26e-9, 15e-9)["fb_difference"][-1] == pytest.approx(-20e-12, abs=1e-12)


# SETTLING RECORD

def _settle_record(vctrl_final=0.9):
    moments = np.arange(0, 400e-9, 1e-12)
    reference_edges = loop.FIRST_EDGE + 30e-12 + np.arange(39) * PERIOD
    errors = 5e-12 + 1e-9 * np.exp(-np.arange(39) / 2)
    ref, fb = np.zeros_like(moments), np.zeros_like(moments)
    for rise, error in zip(reference_edges, errors):
        ref[(moments >= rise) & (moments < rise + PERIOD / 2)] = 1.8
        fb[(moments >= rise + error) & (moments < rise + error + PERIOD / 2)] = 1.8
    vctrl = np.where(moments < 50e-9, 0.5, vctrl_final)
    return {"time": moments, "v(ref)": ref, "v(fb)": fb, "v(vctrl)": vctrl, "v(phase)": np.zeros_like(moments)}


def test_judge_settling_reads_a_record():
    result = loop.judge_settling(_settle_record(), 1.8)
    assert result["settled"]
    assert result["first"] == pytest.approx(1.005e-9, abs=5e-12)
    assert result["final"] == pytest.approx(5e-12, abs=2e-12)
    assert result["reference_delay"] == pytest.approx(30e-12, abs=5e-12)
    assert result["final_vctrl"] == pytest.approx(0.9)
    assert result["vctrl_min"] == pytest.approx(0.5)


def test_counts_hold_when_divided_edges_sit_on_oscillator_edges():
    oscillator = np.arange(400) / 3.2e9
    jitter = np.array([-2e-12, 1e-12, -1e-12, 2e-12, -0.5e-12, 1.5e-12])
    divided = oscillator[40:400 - 32:64][:6] + jitter
    assert list(loop_measure.counts_per_cycle(divided, oscillator)) == [64] * 5


def _ngspice_settle(tmp_path, phase):
    deck = "\n".join(["* settle stop", "vref ref 0 0", "vfb fb 0 0", "vvctrl vctrl 0 0.9", f"bphase phase 0 v = {phase}",
                      "rphase phase 0 1k", loop.settle_control(stop=2e-6), ".end", ""])
    (tmp_path / "stop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_vectors(tmp_path / "settle.txt", loop.SETTLE_PROBES)["time"][-1]


def test_settling_run_stops_once_the_phase_is_still(tmp_path):
    # A span of 0.02 (e^3 - 1) e^(-t / 100 ns) cycles over 300 ns falls under 5e-4 at 664 ns.
    assert _ngspice_settle(tmp_path, "0.02 * exp(-time / 100n)") == pytest.approx(0.7e-6, rel=0.01)


def test_settling_run_goes_on_while_the_phase_moves(tmp_path):
    assert _ngspice_settle(tmp_path, "0.01 * sin(2 * pi * 1e6 * time)") == pytest.approx(2e-6, rel=0.01)


# LOCK

def _record(**changes):
    record = {"settled": True, "final_error_s": 13e-12, "settled_vctrl_v": 0.91, "vdd": 1.8,
              "counts": [np.full(11, 32), np.full(11, 32)], "drift_s": 0.4e-12,
              "fb_difference_s": np.array([0.0, 3e-12, 9e-12, 16e-12, 22e-12, 27e-12, 31e-12]), "step_s": 50e-12}
    record.update(changes)
    return record


def test_a_clean_record_is_locked():
    assert loop_measure.locked(_record()) == 1
    assert all(loop_measure.lock_conditions(_record()).values())


def test_an_earlier_reference_corrected_the_other_way_is_locked():
    assert loop_measure.locked(_record(step_s=-50e-12, fb_difference_s=np.array([0.0, -12e-12, -30e-12]))) == 1


@pytest.mark.parametrize("changes, condition", [
    ({"counts": [np.full(11, 32), np.array([32] * 5 + [31] + [32] * 5)]}, "counts"),
    ({"counts": [np.array([33] + [32] * 10), np.full(11, 32)]}, "counts"),
    ({"fb_difference_s": np.array([0.0, 1e-15])}, "correction"),
    ({"fb_difference_s": np.array([0.0, 9.9e-12])}, "correction"),
    ({"fb_difference_s": np.array([0.0, -20e-12])}, "correction"),
    ({"settled": False}, "settled"),
    ({"final_error_s": -0.6e-9}, "settled"),
    ({"settled_vctrl_v": 1.31}, "vctrl_in_window"),
    ({"settled_vctrl_v": 0.49}, "vctrl_in_window"),
    ({"drift_s": 2.5e-12}, "drift"),
    ({"drift_s": -2.1e-12}, "drift"),
])
def test_each_condition_can_fail_alone(changes, condition):
    record = _record(**changes)
    assert loop_measure.locked(record) == 0
    assert [name for name, met in loop_measure.lock_conditions(record).items() if not met] == [condition]


def test_lock_rejects_a_missing_or_garbled_record():
    record = _record()
    del record["drift_s"]
    with pytest.raises(MeasureError):
        loop_measure.locked(record)
    with pytest.raises(MeasureError):
        loop_measure.locked(_record(drift_s=np.nan))
    with pytest.raises(MeasureError):
        loop_measure.locked(_record(counts=[np.full(11, 32)]))
    with pytest.raises(MeasureError):
        loop_measure.locked(_record(settled=1.0))


# MODEL AGREEMENT

def test_model_error_is_the_largest_gap_in_percent_of_the_step():
    transistors = np.array([0.0, 10e-12, 20e-12, 30e-12])
    assert loop_measure.model_error_pct(np.array([0.0, 12e-12, 15e-12, 30e-12]), transistors, 50e-12) == pytest.approx(10)
    assert loop_measure.model_error_pct(np.array([0.0, 5e-12, 21e-12, 30e-12]), transistors, 50e-12) == pytest.approx(10)
    assert loop_measure.model_error_pct(transistors, np.array([0.0, 12e-12, 15e-12, 30e-12]), -50e-12) == pytest.approx(10)


def test_model_error_rejects_unequal_or_garbled_records():
    with pytest.raises(MeasureError):
        loop_measure.model_error_pct(np.zeros(3), np.zeros(4), 50e-12)
    with pytest.raises(MeasureError):
        loop_measure.model_error_pct(np.array([0.0, np.nan]), np.zeros(2), 50e-12)
    with pytest.raises(MeasureError):
        loop_measure.model_error_pct(np.zeros(2), np.zeros(2), 0.0)


# SETTLING AGAINST THE MODEL

def _settling_pair(cycles=60, scale=1.0, shift=0.0):
    """Edge times and a ringing 1 ns settling, its second record with the error scaled and moved."""
    times = np.arange(cycles) * PERIOD
    errors = 1e-9 * np.exp(-np.arange(cycles) / 8) * np.cos(np.arange(cycles) / 5)
    return times, errors, times + 3.3e-9, errors * scale + shift


def test_settling_error_of_a_known_gap():
    times, errors, other_times, _ = _settling_pair()
    moved = errors.copy()
    moved[7] += 30e-12
    moved[20] -= 80e-12
    assert loop_measure.settling_error_pct(times, moved, other_times, errors, PERIOD) == pytest.approx(8)
    assert loop_measure.settling_error_pct(times, errors, other_times, errors, PERIOD) == 0


def test_settling_error_of_a_doubled_or_inverted_response():
    times, errors, other_times, doubled = _settling_pair(scale=2.0)
    assert loop_measure.settling_error_pct(times, doubled, other_times, errors, PERIOD) == pytest.approx(100)
    assert loop_measure.settling_error_pct(times, errors, other_times, doubled, PERIOD) == pytest.approx(50)
    _, _, _, inverted = _settling_pair(scale=-1.0)
    assert loop_measure.settling_error_pct(times, inverted, other_times, errors, PERIOD) == pytest.approx(200)


def test_settling_error_is_taken_on_the_first_error_of_either_sign():
    times, errors, other_times, _ = _settling_pair()
    assert loop_measure.settling_error_pct(times, -errors + 10e-12, other_times, -errors, PERIOD) == pytest.approx(1)


def test_settling_error_rejects_a_missing_or_misaligned_record():
    times, errors, other_times, _ = _settling_pair()
    with pytest.raises(MeasureError):
        loop_measure.settling_error_pct(times[:-1], errors[:-1], other_times, errors, PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.settling_error_pct(np.delete(times, 9), np.delete(errors, 9), other_times[:-1], errors[:-1], PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.settling_error_pct(times, errors, other_times, errors[:-1], PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.settling_error_pct([], [], other_times, errors, PERIOD)
    garbled = errors.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        loop_measure.settling_error_pct(times, errors, other_times, garbled, PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.settling_error_pct(times, errors, other_times, np.zeros_like(errors), PERIOD)


def test_bounded_minimum_finds_a_ratio_in_its_trials():
    calls = []

    def gap(scale):
        calls.append(scale)
        return abs(np.log(scale / 1.37))

    scale, value = loop_measure.bounded_minimum(gap, 0.5, 2.0, 16)
    assert scale == pytest.approx(1.37, rel=0.003) and value < 0.003
    assert len(calls) == 16 and min(calls) >= 0.5 and max(calls) <= 2.0
    assert loop_measure.bounded_minimum(lambda scale: abs(scale - 0.6), 0.5, 2.0, 16)[0] == pytest.approx(0.6, rel=0.003)


def test_bounded_minimum_stays_inside_its_bounds():
    assert loop_measure.bounded_minimum(lambda scale: -scale, 0.5, 2.0, 16)[0] == pytest.approx(2.0, rel=0.005)
    assert loop_measure.bounded_minimum(lambda scale: scale, 0.5, 2.0, 16)[0] == pytest.approx(0.5, rel=0.005)


def test_bounded_minimum_rejects_bad_bounds_or_values():
    with pytest.raises(MeasureError):
        loop_measure.bounded_minimum(lambda scale: scale, 2.0, 0.5, 16)
    with pytest.raises(MeasureError):
        loop_measure.bounded_minimum(lambda scale: scale, 0.0, 2.0, 16)
    with pytest.raises(MeasureError):
        loop_measure.bounded_minimum(lambda scale: np.nan, 0.5, 2.0, 16)


# SETTLING CASE
# The case is the settling record that the loop bench wrote at tt (loop.write_case) with the parameters
# that it ran with, the far charge gains of its pulse deck among them, from `signoff sim
# signoff/mercer_quad.toml loop --corner tt` on commit 0df0b8e. The row's limit is read from the configuration.

SETTLING_CASE = Path(__file__).parent / "cases" / "loop_settling_tt.json"
CONFIGURATION = Path(__file__).parent.parent / "signoff" / "mercer_quad.toml"
SETTLE_LIMIT = next(row["max"] for row in tomllib.loads(CONFIGURATION.read_text())["spec"]
                    if row["name"] == "settle_model_agreement")


def _case_error(scale):
    parameters, band, record = loop.read_case(SETTLING_CASE)
    return loop.settling_error_pct(parameters, band, record, scale)


def test_settling_case_fails_with_the_loop_gain_a_quarter_high():
    assert _case_error(1.25) > SETTLE_LIMIT


def test_settling_case_fails_with_the_loop_gain_a_fifth_low():
    assert _case_error(0.8) > SETTLE_LIMIT


def test_settling_case_passes_at_the_models_own_gain():
    assert _case_error(1.0) <= SETTLE_LIMIT


def test_settling_case_fails_a_quarter_away_from_its_fitted_gain():
    parameters, band, record = loop.read_case(SETTLING_CASE)
    scale, gap = loop.fitted_gain(parameters, band, record)
    assert 0.8 < scale < 1.25 and gap <= SETTLE_LIMIT
    for off in (1.25, 0.8):
        assert loop.settling_error_pct(parameters, band, record, scale * off) > SETTLE_LIMIT


def test_settling_case_rejects_a_missing_or_cut_record(tmp_path):
    with pytest.raises(MeasureError):
        loop.read_case(tmp_path / "none.json")
    case = json.loads(SETTLING_CASE.read_text())
    for key in ("reference_s", "error_s"):
        del case["record"][key][40]
    (tmp_path / "cut.json").write_text(json.dumps(case))
    parameters, band, record = loop.read_case(tmp_path / "cut.json")
    with pytest.raises(MeasureError):
        loop.settling_error_pct(parameters, band, record)
    (tmp_path / "codes.json").write_text(json.dumps(case | {"rsel_code": case["rsel_code"] + 1}))
    with pytest.raises(MeasureError):
        loop.read_case(tmp_path / "codes.json")
    del case["record"]
    (tmp_path / "garbled.json").write_text(json.dumps(case))
    with pytest.raises(MeasureError):
        loop.read_case(tmp_path / "garbled.json")


# FILTER AT VCTRL

def _pll_line(name):
    text = (Path(__file__).parent.parent / "cells" / "pll.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.replace(" vss ", " 0 ")


def test_settling_deck_loads_vctrl_as_the_top_level():
    deck = loop.settle_deck(1.8, [0.5, 1.3], [3.1e9, 3.3e9], 300e-12, 0.91, 29, 1.12)
    lines = deck.splitlines()
    for name in ("xvco", "xwindow", "xlock", "xcp", "xlf", "xpfd"):
        assert _pll_line(name) in lines
    assert "vta ta 0 1.12" in lines and "vtb tb 0 1.12" in lines
    assert [line for line in lines if line.startswith("vb")] == [
        "vb0 b0 0 1.8", "vb1 b1 0 0", "vb2 b2 0 1.8", "vb3 b3 0 1.8", "vb4 b4 0 1.8", "vb5 b5 0 0"]
    assert not any(line.startswith("xload_vco") for line in lines)
    assert ".ic v(vctrl)=0.91 v(phase)=0" in lines and "tran 1p" in deck


def test_settling_deck_runs_at_the_reference_it_is_given():
    deck = loop.settle_deck(1.8, [0.5, 1.3], [3.1e9, 3.3e9], 300e-12, 0.91, 29, 1.12, reference=102.5e6)
    period = 1 / 102.5e6
    assert f"{period / 2 - loop.EDGE:.6e} {period:.6e})" in deck
    assert f"0.5000, {3.1e9 / 32 - 102.5e6:.6e}, 1.3000, {3.3e9 / 32 - 102.5e6:.6e}" in deck
    assert "(1.025e+08 * (time - " in deck


# STIMULUS OF THE TRANSISTOR RUN

def test_stimulus_defaults_to_the_loop_bench():
    assert loop.stimulus_from([]) == loop.Stimulus(100e6, 50e-12, 11)


def test_stimulus_from_the_command_line():
    found = loop.stimulus_from(["--reference", "102.5e6", "--step", "150e-12", "--cycles", "40"])
    assert found == loop.Stimulus(102.5e6, 150e-12, 40)


@pytest.mark.parametrize("reference, step, cycles", [(51.25e6, 50e-12, 11), (100e6, 0.0, 11), (100e6, -50e-12, 11),
                                                     (100e6, 3e-9, 11), (100e6, 50e-12, 2)])
def test_stimulus_refuses_what_the_run_cannot_hold(reference, step, cycles):
    with pytest.raises(ValueError):
        loop.Stimulus(reference, step, cycles)


def test_stimulus_refuses_a_garbled_command_line():
    with pytest.raises(SystemExit):
        loop.stimulus_from(["--cycles", "forty"])
    with pytest.raises(SystemExit):
        loop.stimulus_from(["--reference"])


def test_transistor_runs_hold_the_stimulus(monkeypatch):
    period = 1 / 102.5e6
    preroll = {"time": np.arange(0, 15e-9, 1e-12)}
    preroll["fb"] = np.where((preroll["time"] % period) < period / 2, 1.8, 0.0)
    decks = []
    monkeypatch.setattr(loop.sim, "parallel", lambda function, jobs: [decks.append(job[0]) for job in jobs])
    start = loop.Start(0.9, 0.01, 1.1, 0.3)
    first, _, _ = loop.run_transistor(1.8, 10, start, preroll, 5e-12, 40e-12, Path("unused"),
                                      loop.Stimulus(102.5e6, 150e-12, 40))
    plain, stepped = decks
    rises = [first - 5e-12 - 40e-12 + index * period for index in range(40)]
    assert f"{rises[-1] - loop.EDGE / 2:.6e}" in plain and f"{rises[-1] + 150e-12 - loop.EDGE / 2:.6e}" in stepped
    assert f"{rises[0] - loop.EDGE / 2:.6e}" in stepped and f"{rises[1] + 150e-12 - loop.EDGE / 2:.6e}" in stepped
    assert f"{rises[1] - loop.EDGE / 2:.6e}" not in stepped
    assert f"tran 1p {rises[-1] + 150e-12 + loop.TAIL:.6e}" in plain


def test_settling_impedance_deck_holds_vctrl_and_the_clocks():
    deck = loop.settle_deck(1.8, [0.5, 1.3], [3.1e9, 3.3e9], 300e-12, 0.91, 29, 1.12, probe=True)
    lines = deck.splitlines()
    assert "vprobe vctrl 0 dc 0.91 ac 1" in lines and "vref ref 0 0" in lines and "vfb fb 0 0" in lines
    assert _pll_line("xvco") in lines and _pll_line("xwindow") in lines
    assert not any(line.startswith(("bphase", "bfb", ".ic")) for line in lines) and "tran " not in deck


def test_pulse_deck_drives_the_settling_network_with_two_skewed_clocks():
    deck = loop.pulse_deck(1.8, 29, 1.12)
    lines = deck.splitlines()
    for name in ("xvco", "xwindow", "xlock", "xlf", "xpfd"):
        assert _pll_line(name) in lines
    assert "vmeter pump_out vctrl 0" in lines and _pll_line("xcp").replace(" vctrl ", " pump_out ") in lines
    assert "vta ta 0 1.12" in lines and ".ic v(vctrl)={point}" in lines and ".param point=0.9 skew=0" in lines
    fb = next(line for line in lines if line.startswith("vfb "))
    assert "+ skew}" in fb and fb.replace("{", "").replace(" + skew}", "") == next(
        line for line in lines if line.startswith("vref ")).replace("vref ref_source", "vfb fb_source")
    assert not any(line.startswith(("bphase", "bfb", "vprobe")) for line in lines) and ".control" not in deck


def _pulse_charges(zero, up, down, width=100e-12, middle=0.4e-15, point=1.0):
    """Charges of the second pulse at the zero and width either side of it, UP and DN gains in A."""
    return {zero: (middle, point), zero + width: (middle + up * width, point + 0.02),
            zero - width: (middle - down * width, point - 0.02)}


def test_far_gains_of_known_charges():
    found = loop.far_gains(_pulse_charges(8e-12, 250e-6, 230e-6), 8e-12, (100e-12,))
    assert found["up"] == [pytest.approx((1.02, 250e-6))] and found["dn"] == [pytest.approx((0.98, 230e-6))]
    swapped = loop.far_gains(_pulse_charges(8e-12, 230e-6, 250e-6), 8e-12, (100e-12,))
    assert swapped["up"] == [pytest.approx((1.02, 230e-6))] and swapped["dn"] == [pytest.approx((0.98, 250e-6))]
    wide = loop.far_gains(_pulse_charges(-3e-12, 180e-6, 170e-6, width=1e-9), -3e-12, (1e-9,))
    assert wide["up"] == [pytest.approx((1.02, 180e-6))] and wide["dn"] == [pytest.approx((0.98, 170e-6))]


@pytest.mark.parametrize("garble", [lambda charges: charges.pop(8e-12),
                                    lambda charges: charges.pop(8e-12 + 100e-12),
                                    lambda charges: charges.update({8e-12 - 100e-12: (1e-15, 0.98)}),
                                    lambda charges: charges.update({8e-12 + 100e-12: (np.nan, 1.02)}),
                                    lambda charges: charges.update({8e-12 + 100e-12: (30e-15, np.nan)})])
def test_far_gains_refuse_a_missing_or_reversed_charge(garble):
    charges = _pulse_charges(8e-12, 250e-6, 230e-6)
    garble(charges)
    with pytest.raises(MeasureError):
        loop.far_gains(charges, 8e-12, (100e-12,))


class _Session:
    def __init__(self, *arguments, **options):
        pass

    def close(self):
        pass


def _far_measured(monkeypatch, walk=0.02, fixed=None):
    """Far gains of the typed case from charges whose UP gain falls with vctrl and DN gain is flat."""
    from model.parameters import Parameters
    case = Parameters.load(Path(__file__).parent / "cases" / "model_typical.json")
    case = dataclasses.replace(case, pump_gain=[0.7, 0.7], pump_gain_vctrl=[0.5, 1.3])

    def charge(session, point, skew, reference):
        assert reference == case.reference_hz
        offset = skew - case.static_phase_error_s
        if abs(offset) < 1e-15:
            return 0.3e-15, point
        gain = (200e-6 - 100e-6 * (point - 0.9)) if offset > 0 else 150e-6
        return 0.3e-15 + gain * offset, fixed if fixed is not None else point + walk * np.sign(offset)

    monkeypatch.setattr(loop.sim, "Session", _Session)
    monkeypatch.setattr(loop, "pulse_charge", charge)
    return case, loop.measure_far_gains(case, 27, 1.12, 0.9, Path("unused"))


def test_far_gains_are_tables_against_the_vctrl_before_each_pulse(monkeypatch):
    case, found = _far_measured(monkeypatch)
    points = [0.9 + offset for offset in loop.PULSE_POINTS]
    assert found.pump_near_s == 10e-12 and found.pump_far_s == list(loop.PULSE_WIDTHS)
    assert found.pump_far_up_vctrl[0] == pytest.approx([point + 0.02 for point in points])
    assert found.pump_far_dn_vctrl[0] == pytest.approx([point - 0.02 for point in points])
    middle = [float(np.mean(case.pump(point + 0.02, case.icp_code_measured))) for point in points]
    assert found.pump_far_up[0] == pytest.approx([(200e-6 - 100e-6 * (point - 0.9)) / current
                                                 for point, current in zip(points, middle)])
    middle = [float(np.mean(case.pump(point - 0.02, case.icp_code_measured))) for point in points]
    assert found.pump_far_dn[0] == pytest.approx([150e-6 / current for current in middle])


def test_far_gains_refuse_pulses_that_start_at_one_vctrl(monkeypatch):
    with pytest.raises(MeasureError):
        _far_measured(monkeypatch, fixed=1.0)


def test_filter_difference_is_the_largest_share():
    top = (35e3, 10e-12, 0.93e-12, 0.45e6, 5.4e6)
    assert loop_measure.filter_difference_pct((35e3, 10e-12, 0.97e-12, 0.45e6, 5.13e6), top) == pytest.approx(5)
    assert loop_measure.filter_difference_pct((35e3, 10e-12, 0.62e-12, 0.45e6, 7.56e6), top) == pytest.approx(40)
    assert loop_measure.filter_difference_pct(top, (70e3, 10e-12, 0.93e-12, 0.45e6, 5.4e6)) == pytest.approx(50)
    assert loop_measure.filter_difference_pct(top, top) == 0


def test_filter_difference_rejects_a_garbled_fit():
    top = (35e3, 10e-12, 0.93e-12, 0.45e6, 5.4e6)
    with pytest.raises(MeasureError):
        loop_measure.filter_difference_pct(top[:4], top)
    with pytest.raises(MeasureError):
        loop_measure.filter_difference_pct((35e3, 10e-12, -0.93e-12, 0.45e6, 5.4e6), top)
    with pytest.raises(MeasureError):
        loop_measure.filter_difference_pct((35e3, np.nan, 0.93e-12, 0.45e6, 5.4e6), top)


def test_secant_drives_an_offset_to_zero_with_a_negative_gain():
    points = [(0.0, 16e-3)]
    first = loop_measure.secant_step(points, 0.0, -1.0, 0.1)
    assert first == pytest.approx(16e-3)
    points.append((first, 16e-3 - 0.6 * first))
    assert loop_measure.secant_step(points, 0.0, -1.0, 0.1) == pytest.approx(16e-3 / 0.6)


# PRE-ROLL SEARCH

def test_start_presets_c1_and_the_running_tank():
    line = loop.Start(0.66, 0.03, 1.15, 0.56).initial(1.8)
    assert "v(xpll.xlf.c1)=0.66 " in line and "v(vctrl)=0.63 " in line and "v(xpll.xvco.tune)=0.63 " in line
    assert "v(xpll.ta)=1.16 " in line and "v(xpll.tb)=1.14 " in line and line.endswith("v(xpll.xvco.tail)=0.56")
    assert loop.Start(0.9).initial(1.8) == ".ic v(vctrl)=0.9 v(xpll.ta)=1 v(xpll.tb)=0.8"


def _searched(monkeypatch, frequency_of, offset_of, kicked=0.0):
    """find_start on a stand-in oscillator, whose pre-roll figures follow from its start.

    A start whose offset is outside the quiet limit reads kicked Hz low.
    """
    monkeypatch.setattr(loop, "tran_deck", lambda vdd, band, start, rises, enable, stop: start)
    monkeypatch.setattr(loop, "_tran", lambda job: job[0])

    def figures(start, begin, stop):
        common = 1.15 if start.common is not None else 1.12
        offset = offset_of(start.push)
        frequency = frequency_of(start.vctrl) - (kicked if abs(offset) > loop.QUIET_OFFSET else 0.0)
        return {"frequency": frequency, "vctrl": start.vctrl, "common": common, "tail": 0.56, "offset": offset}

    monkeypatch.setattr(loop, "preroll_figures", figures)
    return loop.find_start(1.8, 27, lambda vctrl: 62e6, 0.906, Path("unused"))


def test_start_search_meets_frequency_and_offset(monkeypatch):
    # 12 MHz above the curve whose local gain (62 MHz/V) steps the search, with 50 MHz/V in truth
    start, _, figures = _searched(monkeypatch, lambda vctrl: 3.2e9 + 50e6 * (vctrl - 0.66), lambda push: 0.6 * (0.028 - push))
    assert abs(figures[-1]["frequency"] - 3.2e9) <= 0.2e6 and abs(figures[-1]["offset"]) <= 5e-3
    assert start.vctrl == pytest.approx(0.66, abs=0.005) and start.push == pytest.approx(0.028, abs=0.009)
    assert start.common == 1.15 and len(figures) <= 4


def test_start_search_fails_on_an_oscillator_out_of_reach(monkeypatch):
    with pytest.raises(MeasureError):
        _searched(monkeypatch, lambda vctrl: 3.3e9 + 1e6 * vctrl, lambda push: 0.0)


def test_start_search_keeps_a_kicked_preroll_out_of_the_secant(monkeypatch):
    start, _, figures = _searched(monkeypatch, lambda vctrl: 3.2e9 + 60e6 * (vctrl - 0.915),
                                  lambda push: 0.9 * (0.032 - push), kicked=1e6)
    assert abs(figures[-1]["frequency"] - 3.2e9) <= 0.2e6
    assert start.vctrl == pytest.approx(0.915, abs=0.004) and len(figures) == 3
