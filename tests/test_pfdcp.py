import numpy as np
import pytest

from mercer.bench import pfdcp


# FILTER CHARGE

def test_filter_charge_weights_each_cap():
    assert pfdcp.filter_charge(1.0, 0.0) == pytest.approx(0.38e-12)
    assert pfdcp.filter_charge(0.0, 1.0) == pytest.approx(10e-12)


def test_charge_per_cycle_of_a_known_ramp():
    cycles = np.arange(4)
    rising = pfdcp.charge_per_cycle(0.9 + 0.3e-3 * cycles, 0.9 + 0.3e-3 * cycles)
    assert rising == pytest.approx(0.3e-3 * 10.38e-12, rel=1e-9)
    falling = pfdcp.charge_per_cycle(0.9 - 0.3e-3 * cycles, 0.9 - 0.3e-3 * cycles)
    assert falling == pytest.approx(-rising, rel=1e-9)


def test_charge_per_cycle_counts_cycles_not_samples():
    assert pfdcp.charge_per_cycle([0.0, 0.0, 0.0], [0.0, 1e-3, 2e-3]) == pytest.approx(10e-15)


@pytest.mark.parametrize("v_ctrl, v_c1", [([0.9], [0.9]), ([0.9, 0.9], [0.9]), ([0.9, np.nan], [0.9, 0.9]),
                                          ([], [])])
def test_charge_per_cycle_refuses_bad_samples(v_ctrl, v_c1):
    with pytest.raises(ValueError):
        pfdcp.charge_per_cycle(v_ctrl, v_c1)


# SKEW SEARCH

def _search(zero, slope=380e-6, offset=0.0):
    samples = []
    for _ in range(pfdcp.STEPS):
        skew = pfdcp.next_skew(samples)
        samples.append((skew, slope * (skew - zero) + offset * (skew - zero) ** 2))
        if pfdcp.converged(samples):
            break
    return samples


@pytest.mark.parametrize("zero", [-37e-12, -5.7e-12, 0.4e-12, 22e-12, 140e-12])
def test_search_finds_the_zero_of_a_line(zero):
    samples = _search(zero)
    assert pfdcp.converged(samples)
    assert pfdcp.zero_skew(samples) == pytest.approx(zero, abs=0.1e-12)
    assert len(samples) <= 6


def test_search_finds_the_zero_of_a_curve():
    samples = _search(18e-12, offset=2e6)
    assert pfdcp.zero_skew(samples) == pytest.approx(18e-12, abs=0.1e-12)


def test_next_skew_takes_the_inner_bracket_in_any_order():
    samples = [(-20e-12, -2e-15), (10e-12, 1e-15), (-10e-12, -1e-15), (30e-12, 3e-15)]
    assert pfdcp.next_skew(samples) == pytest.approx(0.0, abs=1e-18)
    assert pfdcp.next_skew(samples[::-1]) == pytest.approx(0.0, abs=1e-18)


def test_next_skew_steps_against_the_charge():
    assert pfdcp.next_skew([(0.0, 3e-15)]) < 0
    assert pfdcp.next_skew([(0.0, -3e-15)]) > 0
    assert pfdcp.next_skew([(0.0, 3e-15)]) == pytest.approx(-1.2 * 3e-15 / pfdcp.GAIN)


@pytest.mark.parametrize("gain", [175e-6, 215e-6, 247e-6, 300e-6])
def test_first_step_lands_just_past_the_zero(gain):
    for zero in [-14e-12, 11e-12]:
        skew = pfdcp.next_skew([(0.0, -gain * zero)])
        assert abs(zero) < abs(skew) < 2 * abs(zero)
        assert skew * zero > 0


def test_next_skew_steps_at_least_the_resolution():
    assert pfdcp.next_skew([(0.0, 2e-18)]) == pytest.approx(-pfdcp.RESOLUTION)
    assert pfdcp.next_skew([(1e-12, -2e-18)]) == pytest.approx(1e-12 + pfdcp.RESOLUTION)


@pytest.mark.parametrize("slope", [126e-6, 175e-6, 303e-6])
def test_search_across_the_window_gains(slope):
    for zero in [-37e-12, 2.5e-12, 14.7e-12]:
        samples = _search(zero, slope=slope)
        assert pfdcp.zero_skew(samples) == pytest.approx(zero, abs=0.1e-12)
        assert len(samples) <= 4


def test_next_skew_refuses_a_falling_charge():
    with pytest.raises(pfdcp.SearchError):
        pfdcp.next_skew([(-10e-12, 1e-15), (10e-12, -1e-15)])


def test_next_skew_refuses_nan():
    with pytest.raises(ValueError):
        pfdcp.next_skew([(0.0, np.nan)])


def test_zero_skew_needs_a_bracket():
    with pytest.raises(pfdcp.SearchError):
        pfdcp.zero_skew([(0.0, 1e-15), (-5e-12, 0.5e-15)])
    with pytest.raises(pfdcp.SearchError):
        pfdcp.zero_skew([])


def test_converged_only_with_a_bracket():
    assert not pfdcp.converged([(0.0, 1e-20)])
    assert pfdcp.converged([(0.0, 1e-15), (-3e-12, -1e-20)])
    assert not pfdcp.converged([(0.0, 1e-15), (-3e-12, -0.5e-15)])


# CLOCK DRIVER SKEW

def test_input_offset_of_a_known_driver_skew():
    skews = [0.0, -40e-12, -64e-12]
    assert pfdcp.input_offset(skews, [s - 1.5e-12 for s in skews]) == pytest.approx(-1.5e-12, abs=1e-18)
    assert pfdcp.input_offset(skews, [s + 3e-12 for s in skews]) == pytest.approx(3e-12, abs=1e-18)


def test_input_offset_is_arrival_minus_source():
    assert pfdcp.input_offset([10e-12], [12e-12]) > 0
    assert pfdcp.input_offset([12e-12], [10e-12]) < 0


@pytest.mark.parametrize("skews, arrivals", [([], []), ([0.0, 1e-12], [0.0]), ([0.0], [np.nan]), ([np.inf], [0.0])])
def test_input_offset_refuses_bad_input(skews, arrivals):
    with pytest.raises(ValueError):
        pfdcp.input_offset(skews, arrivals)


# WORST AND SPAN

def test_worst_is_the_largest_magnitude_in_any_order():
    assert pfdcp.worst([-30e-12, 10e-12]) == pytest.approx(30e-12)
    assert pfdcp.worst([10e-12, -30e-12]) == pytest.approx(30e-12)
    assert pfdcp.worst([12e-12, 4e-12]) == pytest.approx(12e-12)


def test_span_is_max_minus_min_in_any_order():
    assert pfdcp.span([-5e-12, 3e-12, 1e-12]) == pytest.approx(8e-12)
    assert pfdcp.span([3e-12, 1e-12, -5e-12]) == pytest.approx(8e-12)


@pytest.mark.parametrize("function, errors", [(pfdcp.worst, []), (pfdcp.span, [1e-12]), (pfdcp.span, [0.0, np.inf]),
                                              (pfdcp.worst, [np.nan])])
def test_worst_and_span_refuse_bad_input(function, errors):
    with pytest.raises(ValueError):
        function(errors)


# WINDOW AND LOG

def test_window_includes_both_ends():
    points = pfdcp.window(1.71)
    assert points[0] == pytest.approx(0.455)
    assert points[-1] == pytest.approx(1.255)
    assert len(points) == pfdcp.POINTS
    with pytest.raises(ValueError):
        pfdcp.window(1.8, 1)


def test_sample_times_of_the_search_and_the_gains():
    assert pfdcp.sample_times(0, 1, 0.25) == pytest.approx([4.5e-9, 14.5e-9], abs=1e-15)
    assert pfdcp.sample_times() == pytest.approx([17e-9, 27e-9, 37e-9], abs=1e-15)
    search = pfdcp.sample_times(pfdcp.SEARCH_WARM_CYCLES, pfdcp.SEARCH_CYCLES, pfdcp.SEARCH_PHASE)
    assert search == pytest.approx([7e-9, 17e-9, 27e-9], abs=1e-15)


@pytest.mark.parametrize("warm, cycles, phase", [(-1, 1, 0.5), (0, 0, 0.5), (0, 1, 0.0), (0, 1, 1.0)])
def test_sample_times_refuse_a_window_that_reads_no_cycle(warm, cycles, phase):
    with pytest.raises(ValueError):
        pfdcp.sample_times(warm, cycles, phase)


def test_measures_reads_meas_lines_with_and_without_tails():
    log = ("vctrl_0              =  9.066523e-01\n"
           "ipower              =  -5.063098e-04 from=  2.700000e-08 to=  5.700000e-08\n"
           "ngspice 22 -> meas tran x find v(a) at=1n\n")
    numbers = pfdcp._measures(log)
    assert numbers["vctrl_0"] == pytest.approx(0.9066523)
    assert numbers["ipower"] == pytest.approx(-5.063098e-4)
    assert "x" not in numbers


# RESET OVERLAP

def test_overlap_runs_from_the_later_rise_to_the_earlier_fall():
    assert pfdcp.overlap(1.0e-9, 1.45e-9, 1.02e-9, 1.44e-9) == pytest.approx(0.42e-9)
    assert pfdcp.overlap(1.02e-9, 1.44e-9, 1.0e-9, 1.45e-9) == pytest.approx(0.42e-9)


def test_overlap_of_a_lagging_dn_is_not_the_up_width():
    assert pfdcp.overlap(1.0e-9, 1.3e-9, 1.1e-9, 1.3e-9) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("edges", [(1e-9, 0.9e-9, 1e-9, 1.2e-9), (1e-9, 1.2e-9, 1.3e-9, 1.5e-9),
                                   (1e-9, np.nan, 1e-9, 1.2e-9), (1e-9, 1.2e-9, 1.2e-9, 1.4e-9)])
def test_overlap_refuses_garbled_edges(edges):
    with pytest.raises(ValueError):
        pfdcp.overlap(*edges)


# CHARGE GAIN THROUGH ZERO

def _charges(zero, gain, dead_below=0.0, dead_above=0.0):
    """Skews and charges of a pump that delivers nothing for the first dead seconds on either side of zero."""
    offsets = np.array([-pfdcp.FAR, -pfdcp.NEAR, 0.0, pfdcp.NEAR, pfdcp.FAR])
    charges = [gain * (offset + min(-offset, dead_below)) if offset < 0 else gain * max(offset - dead_above, 0.0)
               for offset in offsets]
    return zero + offsets, np.array(charges)


def test_charge_gains_of_a_straight_line():
    near, far = pfdcp.charge_gains(*_charges(12e-12, 210e-6))
    assert near == pytest.approx((210e-6, 210e-6))
    assert far == pytest.approx((210e-6, 210e-6))


def test_charge_gains_show_a_dead_zone_on_its_own_side():
    dead = 3e-12
    flattened = (1 - dead / pfdcp.NEAR) / (1 - dead / pfdcp.FAR)
    assert flattened < 0.8
    near, far = pfdcp.charge_gains(*_charges(12e-12, 210e-6, dead_above=dead))
    assert np.divide(near, far) == pytest.approx((1.0, flattened))
    near, far = pfdcp.charge_gains(*_charges(-7e-12, 210e-6, dead_below=dead))
    assert np.divide(near, far) == pytest.approx((flattened, 1.0))


def test_charge_gains_keep_the_up_and_dn_sides_apart():
    skews = np.array([-100e-12, -5e-12, 0.0, 5e-12, 100e-12])
    charges = np.array([-17e-15, -0.95e-15, 0.0, 1.2e-15, 20e-15])
    near, far = pfdcp.charge_gains(skews, charges)
    assert near == pytest.approx((190e-6, 240e-6))
    assert far == pytest.approx((170e-6, 200e-6))
    near, far = pfdcp.charge_gains(-skews[::-1], -charges[::-1])
    assert near == pytest.approx((240e-6, 190e-6))
    assert far == pytest.approx((200e-6, 170e-6))


@pytest.mark.parametrize("skews, charges", [
    ([-1e-10, -5e-12, 0.0, 5e-12], [-1e-14, -1e-15, 0.0, 1e-15]),
    ([-1e-10, 5e-12, 0.0, -5e-12, 1e-10], [-1e-14, 1e-15, 0.0, -1e-15, 1e-14]),
    ([-1e-10, -5e-12, 0.0, 5e-12, 1e-10], [-1e-14, -1e-15, np.nan, 1e-15, 1e-14]),
    ([-1e-10, -5e-12, 0.0, 5e-12, 1e-10], [1e-14, 1e-15, 0.0, -1e-15, -1e-14]),
    ([-1e-10, -5e-12, 0.0, 5e-12, 1e-10], [1e-15, -1e-15, 0.0, 1e-15, 1e-14]),
])
def test_charge_gains_refuse_bad_input(skews, charges):
    with pytest.raises(ValueError):
        pfdcp.charge_gains(skews, charges)


# FIGURES UNDER A MISMATCH SAMPLE

def _stub_benches(monkeypatch, gains=None):
    ran = []
    points = pfdcp.window(1.8)
    samples = [[(0.0, -1e-15), (5e-12, 1e-15)] for _ in points]

    def phase(details, gain):
        ran.append(f"phase gain={gain}")
        found = list(gains) if gain else [None] * len(points)
        return points, np.full(len(points), 4e-12), [6e-4] * len(points), samples, found

    monkeypatch.setattr(pfdcp, "static_phase_error", phase)
    monkeypatch.setattr(pfdcp, "pump_currents", lambda points: (points, np.full(len(points), 300e-6),
                                                                np.full(len(points), 302e-6)))
    monkeypatch.setattr(pfdcp, "reset_width", lambda: ran.append("width") or 210e-12)
    monkeypatch.setattr(pfdcp, "linearity", lambda zero, point: ran.append("linearity") or ((2.2e-4, 2.1e-4),
                                                                                            (1.8e-4, 2.0e-4)))
    return ran


def test_a_mismatch_sample_leaves_gain_width_and_linearity_to_the_corners(monkeypatch, capsys):
    ran = _stub_benches(monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    pfdcp.main()
    printed = capsys.readouterr().out
    assert ran == ["phase gain=False"]
    assert printed.count("phase_error_ps = 4") == 5
    assert "reset_width_ps" not in printed and "charge_gain" not in printed


def test_a_corner_run_prints_the_gain_at_each_point_width_and_linearity(monkeypatch, capsys):
    ran = _stub_benches(monkeypatch, gains=[301e-6, 290e-6, 280e-6, 150.5e-6, 602e-6])
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    pfdcp.main()
    printed = capsys.readouterr().out
    assert ran == ["phase gain=True", "width", "linearity"]
    assert "reset_width_ps = 210" in printed
    assert printed.count("charge_gain_ratio = ") == 2
    ratios = [float(line.split("=")[1]) for line in printed.split("\n") if line.startswith("charge_gain = ")]
    assert ratios == pytest.approx([1.0, 290 / 301, 280 / 301, 0.5, 2.0], rel=1e-5)


# CHARGE GAIN AT EACH POINT

def test_gain_ratios_take_the_mean_current_at_each_point():
    ratios = pfdcp.gain_ratios([150e-6, 300e-6], [300e-6, 310e-6], [302e-6, 290e-6])
    assert ratios == pytest.approx([150 / 301, 1.0])
    assert pfdcp.gain_ratios([300e-6], [150e-6], [150e-6]) == pytest.approx([2.0])


@pytest.mark.parametrize("gains, up, dn", [([], [], []), ([1e-4, 2e-4], [3e-4], [3e-4]), ([1e-4], [0.0], [0.0]),
                                           ([np.nan], [3e-4], [3e-4]), ([None], [3e-4], [3e-4])])
def test_gain_ratios_refuse_bad_input(gains, up, dn):
    with pytest.raises((ValueError, TypeError)):
        pfdcp.gain_ratios(gains, up, dn)


def test_gain_through_a_zero_and_its_shift():
    gain, shift = pfdcp.gain_through(-2.2e-15, 3.3e-15)
    assert gain == pytest.approx(5.5e-15 / 20e-12) and shift == pytest.approx(-0.55e-15 / gain)
    assert pfdcp.gain_through(-1e-15, 1e-15) == pytest.approx((1e-4, 0.0))
    assert pfdcp.gain_through(-2e-15, 2e-15)[0] == pytest.approx(2 * pfdcp.gain_through(-1e-15, 1e-15)[0])


@pytest.mark.parametrize("low, high", [(1e-15, -1e-15), (1e-15, 1e-15), (np.nan, 1e-15)])
def test_gain_through_refuses_a_falling_flat_or_missing_charge(low, high):
    with pytest.raises(ValueError):
        pfdcp.gain_through(low, high)


class _ChargeSession:
    name = "point"

    def __init__(self, gain=300e-6, zero=7e-12, fail=False):
        self.gain, self.zero, self.fail, self.skew = gain, zero, fail, 0.0

    def command(self, text):
        if "alterparam skew=" in text:
            self.skew = float(text.split("alterparam skew=")[1].split()[0])
        if "integ i(vmeter)" not in text or self.fail:
            return ""
        return f"pump_charge         =  {2 * self.gain * (self.skew - self.zero):.12e} from=  1.7e-08 to=  3.7e-08"


def test_pump_charge_is_per_cycle_and_refuses_a_failed_measure():
    assert pfdcp.pump_charge(_ChargeSession(), 17e-12) == pytest.approx(300e-6 * 10e-12)
    with pytest.raises(pfdcp.sim.SimulationError):
        pfdcp.pump_charge(_ChargeSession(fail=True), 17e-12)


def test_the_meter_sits_between_the_pump_and_vctrl():
    text = pfdcp._body(pfdcp.DECK)
    lines = pfdcp.metered(text).split("\n")
    assert "vmeter pump_out vctrl 0" in lines
    assert "xcp vpc 0 up upb dn dnb pump_out ib_cp i2 i1 i0 cp" in lines
    assert "xlf vdd 0 vctrl r2 r1 r0 hold lf" in lines
    with pytest.raises(ValueError):
        pfdcp.metered(text.replace("xcp ", "xpump "))
    with pytest.raises(ValueError):
        pfdcp.metered(pfdcp.metered(text))


# PUMP AND FILTER CODES

def test_code_params_set_each_bit():
    assert pfdcp.code_params(3, 3) == ".param icp2=0 icp1=1 icp0=1 rsel2=0 rsel1=1 rsel0=1"
    assert pfdcp.code_params(4, 6) == ".param icp2=1 icp1=0 icp0=0 rsel2=1 rsel1=1 rsel0=0"
    with pytest.raises(ValueError):
        pfdcp.code_params(8, 3)
    with pytest.raises(ValueError):
        pfdcp.code_params(3, -1)


def test_the_bench_runs_at_the_loop_codes():
    from mercer.logic.loop_codes import ICP_CODE, RSEL_CODE

    lines = pfdcp._body(pfdcp.DECK).split("\n")
    assert lines[-1] == pfdcp.code_params(ICP_CODE, RSEL_CODE)
    assert {"vi2 i2 0 {vdd*icp2}", "vi0 i0 0 {vdd*icp0}", "vr1 r1 0 {vdd*rsel1}"} <= set(lines)
    assert pfdcp.pump_currents.__defaults__[-1] == ICP_CODE
