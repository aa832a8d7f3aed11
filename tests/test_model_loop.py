import math

import numpy as np
import pytest

from model import loop

NOMINAL = {"icp": 300e-6, "kvco": 55e6, "n": 32, "r": 30e3, "c1": 10e-12, "c2": 0.38e-12}
REFERENCE = 100e6


def second_order(icp, kvco, n, r, c1):
    """Closed forms of the loop with C2 = 0: crossover, phase margin, bandwidth and peaking."""
    gain, zero_time = icp * kvco / (n * c1), r * c1
    crossover = math.sqrt((gain ** 2 * zero_time ** 2 + math.sqrt(gain ** 4 * zero_time ** 4 + 4 * gain ** 2)) / 2)
    natural = math.sqrt(gain)
    damping = zero_time * natural / 2
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    a = 4 * damping ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peak = (1 + a * x) / ((1 - x) ** 2 + a * x)
    return {"crossover_hz": crossover / (2 * math.pi), "phase_margin_deg": math.degrees(math.atan(crossover * zero_time)),
            "bandwidth_hz": bandwidth / (2 * math.pi), "peaking_db": 10 * math.log10(peak)}


# FIGURES

def test_nominal_loop_has_the_planned_figures():
    continuous = loop.figures(**NOMINAL)
    assert continuous["crossover_hz"] == pytest.approx(2.4e6, rel=0.01)
    assert continuous["phase_margin_deg"] == pytest.approx(68, abs=0.5)
    assert continuous["bandwidth_hz"] == pytest.approx(3.38e6, rel=0.01)
    assert continuous["peaking_db"] == pytest.approx(1.3, abs=0.05)


def test_sampled_bandwidth_runs_four_percent_above_the_continuous_at_high_gain():
    strong = dict(NOMINAL, icp=1.7 * NOMINAL["icp"])
    continuous = loop.figures(**strong)["bandwidth_hz"]
    sampled = loop.figures(**strong, reference_hz=REFERENCE)["bandwidth_hz"]
    assert continuous == pytest.approx(5.83e6, abs=0.015e6)
    assert sampled == pytest.approx(6.07e6, abs=0.015e6)


@pytest.mark.parametrize("values", [
    {"icp": 300e-6, "kvco": 55e6, "n": 32, "r": 30e3, "c1": 10e-12},
    {"icp": 75e-6, "kvco": 40e6, "n": 32, "r": 50e3, "c1": 9e-12},
    {"icp": 600e-6, "kvco": 75e6, "n": 16, "r": 15e3, "c1": 11e-12},
])
def test_loop_without_c2_meets_its_closed_forms(values):
    figures = loop.figures(**values, c2=0)
    for name, expected in second_order(**values).items():
        assert figures[name] == pytest.approx(expected, rel=1e-5), name


def test_sampled_figures_approach_the_continuous_at_a_fast_reference():
    continuous = loop.figures(**NOMINAL)
    fast = loop.figures(**NOMINAL, reference_hz=1e11)
    slow = loop.figures(**NOMINAL, reference_hz=REFERENCE)
    for name in continuous:
        assert fast[name] == pytest.approx(continuous[name], rel=1e-5), name
    assert slow["bandwidth_hz"] > continuous["bandwidth_hz"] * 1.01
    assert slow["phase_margin_deg"] < continuous["phase_margin_deg"] - 0.3


def test_doubling_the_pump_current_moves_the_crossover_up():
    single = loop.figures(**NOMINAL)["crossover_hz"]
    double = loop.figures(**dict(NOMINAL, icp=2 * NOMINAL["icp"]))["crossover_hz"]
    assert 1.6 * single < double < 2.0 * single


def test_sampled_loop_without_c2_is_the_limit_of_a_small_c2():
    without = loop.figures(**dict(NOMINAL, c2=0), reference_hz=REFERENCE)
    small = loop.figures(**dict(NOMINAL, c2=1e-18), reference_hz=REFERENCE)
    for name in without:
        assert small[name] == pytest.approx(without[name], rel=1e-4), name


def test_an_unstable_sampled_loop_raises():
    with pytest.raises(ValueError, match="unstable"):
        loop.figures(**dict(NOMINAL, icp=300e-3), reference_hz=REFERENCE)


@pytest.mark.parametrize("name, value", [("icp", -300e-6), ("kvco", math.nan), ("n", 0), ("r", math.inf),
                                         ("c1", -1e-12), ("c2", -1e-15)])
def test_garbled_loop_values_raise(name, value):
    with pytest.raises(ValueError, match=name):
        loop.figures(**dict(NOMINAL, **{name: value}))


def test_garbled_reference_rate_raises():
    with pytest.raises(ValueError):
        loop.figures(**NOMINAL, reference_hz=-1e8)
    with pytest.raises(ValueError):
        loop.closed_loop([1e6, math.nan], **NOMINAL)


# TRANSFER FUNCTIONS

@pytest.mark.parametrize("reference_hz", [None, REFERENCE])
def test_closed_loop_limits(reference_hz):
    low, high = loop.closed_loop([1e3, 40e6], **NOMINAL, reference_hz=reference_hz)
    assert low == pytest.approx(32, rel=1e-4)
    assert abs(high) < 32 * 0.1
    error = loop.error_transfer([1e3, 40e6], **NOMINAL, reference_hz=reference_hz)
    assert abs(error[0]) < 1e-4 and abs(error[1]) > 0.9
    assert np.allclose(error + loop.closed_loop([1e3, 40e6], **NOMINAL, reference_hz=reference_hz) / 32, 1)


def test_open_loop_falls_at_forty_decibels_a_decade_far_below_the_zero():
    first, second = loop.open_loop([1e3, 1e4], **NOMINAL)
    assert abs(first / second) == pytest.approx(100, rel=1e-3)
    assert math.degrees(np.angle(first)) == pytest.approx(-180, abs=0.5)


def test_sampled_step_settles_to_the_step_with_the_planned_overshoot():
    response = loop.sampled_step(**NOMINAL, reference_hz=REFERENCE, cycles=400)
    assert response[0] == 0
    assert response[-1] == pytest.approx(1, abs=1e-3)
    assert 1.05 < response.max() < 1.4


# FILTER FIT

@pytest.mark.parametrize("r, c1, c2", [(30e3, 10e-12, 0.7e-12), (20e3, 5e-12, 1.2e-12), (50e3, 11e-12, 0.4e-12)])
def test_filter_fit_returns_the_elements_that_made_the_impedance(r, c1, c2):
    frequency = np.geomspace(1e4, 1e9, 41)
    fitted = loop.filter_from_impedance(frequency, loop.impedance(frequency, r, c1, c2))
    assert fitted == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_fit_tolerates_measurement_scatter():
    frequency = np.geomspace(1e4, 1e9, 41)
    scatter = 1 + 0.01 * np.random.default_rng(7).standard_normal(41)
    fitted = loop.filter_from_impedance(frequency, loop.impedance(frequency, 30e3, 10e-12, 0.7e-12) * scatter)
    assert fitted == pytest.approx((30e3, 10e-12, 0.7e-12), rel=0.03)


def test_impedance_poles():
    zero, pole = loop.impedance_poles(30e3, 10e-12, 0.7e-12)
    assert zero == pytest.approx(530.5e3, rel=1e-3)
    assert pole == pytest.approx(8.11e6, rel=1e-3)


@pytest.mark.parametrize("frequency, impedance", [
    ([1e5, 1e6], [1e5 - 1e5j, 1e4 - 1e4j]),
    ([1e5, 1e6, 1e7], [1e5, 1e4]),
    ([1e5, 1e6, 1e7], [1e5, math.nan, 1e3]),
    ([1e5, -1e6, 1e7], [1e5, 1e4, 1e3]),
    ([1e5, 1e6, 1e7], [-1e5, -1e4, -1e3]),
    ([1e6, 1e5, 1e7], [1e5 - 1e5j, 1e4 - 1e4j, 1e3 - 1e3j]),
])
def test_filter_fit_rejects_garbled_measurements(frequency, impedance):
    with pytest.raises(ValueError):
        loop.filter_from_impedance(frequency, impedance)
