import numpy as np
import pytest

from mercer.bench import divider
from mercer.measure import MeasureError

PERIOD = 625e-12


# CLOCK COUNTS

def test_counts_sixteen_clocks_per_output_cycle():
    clock = np.arange(100) * PERIOD
    output = clock[[3, 19, 35, 51]] + 80e-12
    assert divider.clock_counts(clock, output) == [16, 16, 16]


def test_counts_show_a_short_cycle():
    clock = np.arange(100) * PERIOD
    output = clock[[3, 19, 27, 43]] + 80e-12
    assert divider.clock_counts(clock, output) == [16, 8, 16]


def test_counts_need_two_output_edges():
    with pytest.raises(MeasureError):
        divider.clock_counts(np.arange(100) * PERIOD, [1e-9])


def test_counts_need_a_clock_across_the_output():
    with pytest.raises(MeasureError):
        divider.clock_counts(np.arange(10) * PERIOD, [1e-9, 11e-9])


# LAUNCH DELAY

def test_delay_from_the_last_clock_edge():
    clock = np.arange(40) * PERIOD
    output = clock[[4, 20]] + 90e-12
    assert divider.launch_delays(clock, output) == pytest.approx([90e-12, 90e-12])


def test_delay_needs_a_clock_edge_before_the_output():
    with pytest.raises(MeasureError):
        divider.launch_delays(np.arange(1, 40) * PERIOD, [100e-12, 5e-9])


# SETUP AND HOLD

def test_margins_known_answer():
    clock = np.arange(40) * PERIOD
    data = [clock[5] + 300e-12]
    assert divider.margins(data, clock) == pytest.approx((325e-12, 300e-12))


def test_margins_take_the_worst_in_either_order():
    clock = np.arange(40) * PERIOD
    early, late = clock[5] + 100e-12, clock[21] + 500e-12
    expected = (125e-12, 100e-12)
    assert divider.margins([early, late], clock) == pytest.approx(expected)
    late, early = clock[5] + 500e-12, clock[21] + 100e-12
    assert divider.margins([late, early], clock) == pytest.approx(expected)


def test_margins_refuse_an_unbracketed_edge():
    with pytest.raises(MeasureError):
        divider.margins([10e-12], np.arange(1, 40) * PERIOD)


def test_margins_refuse_garbled_edges():
    with pytest.raises(MeasureError):
        divider.margins([3e-9, float("nan")], np.arange(40) * PERIOD)
    with pytest.raises(MeasureError):
        divider.margins([3e-9], np.arange(40)[::-1] * PERIOD)


# POWER

def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -100e-6)
    assert divider.average_power(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(180e-6)


def test_power_averages_pulses():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time % 2e-9) < 0.5e-9, -400e-6, 0.0)
    assert divider.average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(180e-6, rel=0.02)


def test_power_window_inside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        divider.average_power(time, np.zeros_like(time), 1.8, 5e-9, 12e-9)


# EDGES

def test_transition_time_of_a_ramp():
    time = np.linspace(0, 2e-9, 2001)
    value = np.clip((time - 0.5e-9) / 100e-12, 0, 1) * 1.8
    assert divider.transition_times(time, value, 0.18, 1.62) == pytest.approx(80e-12, rel=0.01)


def test_transition_time_takes_the_slower_edge_either_way():
    time = np.linspace(0, 4e-9, 4001)
    slow_rise = np.clip((time - 0.5e-9) / 200e-12, 0, 1) - np.clip((time - 2e-9) / 50e-12, 0, 1)
    fast_rise = np.clip((time - 0.5e-9) / 50e-12, 0, 1) - np.clip((time - 2e-9) / 200e-12, 0, 1)
    for value in (slow_rise, fast_rise):
        assert divider.transition_times(time, 1.8 * value, 0.18, 1.62) == pytest.approx(160e-12, rel=0.01)


def test_transition_time_needs_an_edge():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        divider.transition_times(time, np.zeros_like(time), 0.18, 1.62)


# COUNTER STATES

def test_johnson_sequence_is_legal_at_once():
    states = divider.JOHNSON * 3
    assert divider.recovery_cycles(states) == 0


def test_recovery_counts_the_illegal_prefix():
    start = divider.JOHNSON.index((1, 1, 0, 0))
    states = [(0, 1, 0, 1), (1, 0, 1, 0), (1, 1, 0, 1)] + (divider.JOHNSON[start:] + divider.JOHNSON[:start]) * 3
    assert divider.recovery_cycles(states) == 3


def test_recovery_rejects_a_wrong_direction():
    states = list(reversed(divider.JOHNSON)) * 3
    with pytest.raises(MeasureError):
        divider.recovery_cycles(states)


def test_recovery_needs_a_whole_cycle():
    with pytest.raises(MeasureError):
        divider.recovery_cycles(divider.JOHNSON[:5])


def test_states_read_from_x_nodes():
    time = np.array([0.0, 1.0])
    nodes = [np.array([1.8, 1.8]), np.array([0.0, 0.0]), np.array([1.8, 0.0]), np.array([0.0, 1.8])]
    assert divider.state_at(time, nodes, [0.0, 1.0], 0.9) == [(0, 1, 0, 1), (0, 1, 1, 0)]


def test_illegal_states_are_the_other_eight():
    assert len(divider.ILLEGAL) == 8 and not set(divider.ILLEGAL) & set(divider.JOHNSON)


# FLOP WINDOW

def _sweep(setup, hold):
    offsets = np.arange(-300, 310, 10) * 1e-12
    kinds = ["this" if offset <= -setup else "next" if offset >= hold else "bad" for offset in offsets]
    delays = [80e-12 if kind == "this" else 700e-12 for kind in kinds]
    return offsets, kinds, delays


def test_window_known_answer():
    assert divider.flop_window(*_sweep(40e-12, 20e-12)) == pytest.approx((40e-12, 20e-12))


def test_window_allows_negative_hold():
    assert divider.flop_window(*_sweep(40e-12, -30e-12)) == pytest.approx((40e-12, -30e-12))


def test_window_counts_a_slow_capture_as_failed_setup():
    offsets, kinds, delays = _sweep(40e-12, 20e-12)
    delays[list(offsets).index(offsets[offsets <= -40e-12][-1])] = 200e-12
    assert divider.flop_window(offsets, kinds, delays)[0] == pytest.approx(50e-12)


def test_window_is_independent_of_sweep_order():
    offsets, kinds, delays = _sweep(40e-12, 20e-12)
    assert divider.flop_window(offsets[::-1], kinds[::-1], delays[::-1]) == pytest.approx((40e-12, 20e-12))


def test_window_needs_both_ends():
    offsets, kinds, delays = _sweep(40e-12, 20e-12)
    with pytest.raises(MeasureError):
        divider.flop_window(offsets[:20], kinds[:20], delays[:20])


# RESET RELEASE

def test_cycles_counted_from_release_to_the_first_output():
    clock = np.arange(40) * PERIOD
    assert divider.cycles_after_release(clock, 3.1e-9, [1e-9, clock[13] + 90e-12, clock[29] + 90e-12]) == 9


def test_cycles_need_an_output_after_release():
    with pytest.raises(MeasureError):
        divider.cycles_after_release(np.arange(40) * PERIOD, 20e-9, [1e-9, 10e-9])
