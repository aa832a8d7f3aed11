import numpy as np
import pytest

from mercer import measure
from mercer.bench import vco
from mercer.measure import MeasureError


def tank(frequency=3.2e9, peak=0.6, current=2.5e-3, growth=0.0, span=6e-9, step=1e-12):
    time = np.arange(0.0, span, step)
    envelope = peak * np.exp(growth * (time - span))
    return time, envelope * np.sin(2 * np.pi * frequency * time), np.full_like(time, current)


def linear_bands(tops, bottoms, vctrl=(0.5, 0.7, 0.9, 1.1, 1.3)):
    return np.array([np.linspace(bottom, top, len(vctrl)) for top, bottom in zip(tops, bottoms)])


# OSCILLATION

def test_oscillation_reads_frequency_peak_and_current():
    frequency, peak, current = vco.oscillation(*tank())
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert peak == pytest.approx(0.6, rel=1e-3)
    assert current == pytest.approx(2.5e-3, rel=1e-6)


def test_oscillation_tells_bands_apart():
    slow, _, _ = vco.oscillation(*tank(frequency=2.9e9))
    fast, _, _ = vco.oscillation(*tank(frequency=3.5e9))
    assert slow == pytest.approx(2.9e9, rel=1e-4) and fast == pytest.approx(3.5e9, rel=1e-4)


def test_oscillation_rejects_a_quiet_tank():
    time, difference, current = tank(peak=0.01)
    with pytest.raises(MeasureError, match="no oscillation"):
        vco.oscillation(time, difference, current)


def test_oscillation_rejects_a_growing_amplitude():
    with pytest.raises(MeasureError, match="still moving"):
        vco.oscillation(*tank(growth=2e8))


def test_oscillation_rejects_a_short_record():
    with pytest.raises(MeasureError):
        vco.oscillation(*tank(span=1e-9))


def test_oscillation_rejects_nan():
    time, difference, current = tank()
    difference[100] = np.nan
    with pytest.raises(MeasureError):
        vco.oscillation(time, difference, current)


def test_point_reads_a_wrdata_file(tmp_path):
    time, difference, current = tank(frequency=3.1e9)
    vctrl = np.where(time < 3e-9, 1.2, 0.92)
    columns = np.column_stack([time, 0.9 + difference / 2, time, 0.9 - difference / 2, time, -current, time, vctrl])
    np.savetxt(tmp_path / "point0.txt", columns)
    frequency, peak, supply, tuning = vco.point(tmp_path / "point0.txt")
    assert frequency == pytest.approx(3.1e9, rel=1e-4)
    assert peak == pytest.approx(0.6, rel=1e-3)
    assert supply == pytest.approx(2.5e-3, rel=1e-6)
    assert tuning == pytest.approx(0.92, abs=1e-3)


def test_point_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        vco.point(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("0 0.9 0 0.9\n1e-12 oops 1e-12 0.9\n")
    with pytest.raises(MeasureError):
        vco.point(tmp_path / "garbled.txt")


# ARITHMETIC

def test_window_includes_both_ends():
    assert vco.window(1.71) == pytest.approx([0.455, 0.655, 0.855, 1.055, 1.255])
    assert vco.window(1.89)[[0, -1]] == pytest.approx([0.545, 1.345])


def test_kvco_has_the_sign_and_size_of_the_slope():
    vctrl = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    rising = 3.2e9 + 55e6 * (vctrl - 0.9)
    falling = 3.2e9 - 30e6 * (vctrl - 0.9)
    gains = vco.kvco(vctrl, [rising, falling])
    assert gains[0] == pytest.approx(55e6) and gains[1] == pytest.approx(-30e6)


def test_kvco_rejects_unordered_or_mismatched_voltages():
    with pytest.raises(ValueError):
        vco.kvco([0.5, 0.9, 0.7], [[1, 2, 3], [1, 2, 3]])
    with pytest.raises(ValueError):
        vco.kvco([0.5, 0.9], [[1, 2, 3], [1, 2, 3]])


def test_band_steps_are_positive_for_a_slower_next_band():
    curves = linear_bands([3.34e9, 3.33e9, 3.31e9], [3.30e9, 3.29e9, 3.27e9])
    assert vco.band_steps(curves) == pytest.approx([10e6, 20e6])


def test_overlap_in_steps():
    curves = linear_bands([3.34e9, 3.33e9], [3.30e9, 3.29e9])
    assert vco.overlap_steps(curves) == pytest.approx([3.0])


def test_a_gap_is_negative():
    curves = linear_bands([3.34e9, 3.29e9], [3.30e9, 3.25e9])
    assert vco.overlap_steps(curves) == pytest.approx([-0.2])


def test_summary_picks_the_worst_pair_in_either_order():
    vctrl = [0.5, 0.7, 0.9, 1.1, 1.3]
    gap_last = linear_bands([3.42e9, 3.41e9, 3.38e9], [3.40e9, 3.39e9, 3.36e9])
    gap_first = linear_bands([3.42e9, 3.39e9, 3.38e9], [3.40e9, 3.37e9, 3.36e9])
    assert vco.overlap_steps(gap_last) == pytest.approx([1.0, -1 / 3])
    assert vco.overlap_steps(gap_first) == pytest.approx([-1 / 3, 1.0])
    assert vco.summary(vctrl, gap_last)["overlap_steps"] == pytest.approx(-1 / 3)
    assert vco.summary(vctrl, gap_first)["overlap_steps"] == pytest.approx(-1 / 3)
    figures = vco.summary(vctrl, gap_last)
    assert figures["f_low_ghz"] == pytest.approx(3.36) and figures["f_high_ghz"] == pytest.approx(3.42)


def test_summary_gains_and_steps():
    vctrl = [0.5, 0.7, 0.9, 1.1, 1.3]
    figures = vco.summary(vctrl, linear_bands([3.34e9, 3.32e9, 3.31e9], [3.30e9, 3.28e9, 3.27e9]))
    assert figures["kvco_min_mhz_v"] == pytest.approx(50) and figures["kvco_max_mhz_v"] == pytest.approx(50)
    assert figures["band_step_min_mhz"] == pytest.approx(10) and figures["band_step_max_mhz"] == pytest.approx(20)


def test_broken_band_order_raises():
    with pytest.raises(ValueError, match="band order"):
        vco.overlap_steps(linear_bands([3.30e9, 3.34e9], [3.26e9, 3.30e9]))


def test_garbled_curves_raise():
    with pytest.raises(ValueError):
        vco.overlap_steps([3.3e9, 3.2e9])
    with pytest.raises(ValueError):
        vco.overlap_steps([[3.3e9, np.nan], [3.2e9, 3.25e9]])


def test_curve_voltages_end_on_the_supply():
    assert vco.curve_voltages(1.8) == pytest.approx(np.arange(0, 1.85, 0.1))
    assert vco.curve_voltages(1.71)[-3:] == pytest.approx([1.5, 1.6, 1.71])
    assert vco.curve_voltages(1.89)[-3:] == pytest.approx([1.7, 1.8, 1.89])
    assert vco.curve_voltages(1.8, 0.2)[[0, 1, -1]] == pytest.approx([0.0, 0.2, 1.8])


def test_curve_voltages_reject_a_step_past_the_supply():
    with pytest.raises(ValueError):
        vco.curve_voltages(1.8, 2.0)
    with pytest.raises(ValueError):
        vco.curve_voltages(1.8, 0.0)


# DECK

def test_control_sets_the_code_bits():
    text = vco._control([(37, 0.9)])
    assert "alterparam code5=1" in text and "alterparam code4=0" in text
    assert "alterparam code2=1" in text and "alterparam code1=0" in text and "alterparam code0=1" in text
    assert "alterparam vtune=0.9" in text and "wrdata point0.txt v(ta) v(tb) i(vcore) v(vctrl)" in text


def test_control_records_ahead_of_the_window_and_carries_from_it():
    text = vco._control([(37, 0.9), (38, 0.9)])
    assert text.count(f"tran 3.1e-12 6.1e-09 4e-09 3.1e-12") == 2
    assert text.count("meas tran tail_mean avg v(xvco.tail) from=4.5e-09 to=6.1e-09") == 3
    late = vco._control([(37, 0.9)], vco.LATE_STOP, vco.LATE_FROM)
    assert "tran 3.1e-12 1.2e-08 8.5e-09 3.1e-12" in late


@pytest.mark.parametrize("frequency", [2.4e9, 2.7e9, 3.0e9])
def test_the_record_holds_four_periods_of_a_slow_band_at_any_phase(frequency):
    time = np.arange(vco.SAVE_FROM - vco.RECORD_LEAD, vco.STOP, 1e-12)
    for phase in np.linspace(0, 2 * np.pi, 12, endpoint=False):
        tank = 0.6 * np.sin(2 * np.pi * frequency * time + phase)
        found, _, _ = vco.oscillation(time, tank, np.full_like(time, 2.5e-3))
        assert found == pytest.approx(frequency, rel=1e-4)


def test_a_record_from_the_window_alone_can_miss_an_edge_of_a_slow_band():
    time = np.arange(vco.SAVE_FROM, vco.STOP, 1e-12)
    shown = [len(measure.crossings(time, np.sin(2 * np.pi * 2.7e9 * time + phase), 0.0))
             for phase in np.linspace(0, 2 * np.pi, 12, endpoint=False)]
    assert min(shown) == 4


def test_control_rejects_a_code_outside_the_bank():
    with pytest.raises(ValueError):
        vco._control([(64, 0.9)])
    with pytest.raises(ValueError):
        vco._control([(-1, 0.9)])


# TUNING RIPPLE

def test_ripple_of_a_sine_on_a_ramp():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.85 + 1e6 * time + 0.004 * np.sin(2 * np.pi * 6.4e9 * time)
    peak, line = vco.ripple(time, value)
    assert peak == pytest.approx(0.008, rel=0.05)
    assert line == pytest.approx(6.4e9, rel=0.02)
    doubled, _ = vco.ripple(time, 0.85 + 0.008 * np.sin(2 * np.pi * 6.4e9 * time))
    assert doubled == pytest.approx(2 * peak, rel=0.05)


def test_ripple_refuses_garbled_waveforms():
    with pytest.raises(MeasureError):
        vco.ripple(np.linspace(0, 1e-9, 8), np.zeros(8))
    with pytest.raises(MeasureError):
        vco.ripple(np.linspace(0, 1e-9, 32), np.full(32, np.nan))


# LATE STARTS

def test_a_late_point_runs_again_longer(monkeypatch, tmp_path):
    calls = []

    def spread(points, place, template, stop, start):
        calls.append((list(points), stop))
        return [MeasureError("amplitude still moving") if stop == vco.STOP and code == 58 else (3.1e9 + code, 1.2, 2e-3, 0.9)
                for code, _ in points]

    monkeypatch.setattr(vco, "_spread", spread)
    results = vco.simulate([(57, 0.5), (58, 0.5), (59, 0.5)], tmp_path)
    assert [result[0] for result in results] == [3.1e9 + 57, 3.1e9 + 58, 3.1e9 + 59]
    assert calls[1] == ([(58, 0.5)], vco.LATE_STOP)


def test_a_point_late_twice_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "_spread", lambda points, *rest: [MeasureError("no oscillation") for _ in points])
    with pytest.raises(MeasureError, match="band 58 at 0.500 V"):
        vco.simulate([(58, 0.5)], tmp_path)


# BACK ONTO THE GRID

def test_on_grid_reads_a_line_back_at_the_presets():
    grid = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    settled = grid + np.array([0.03, 0.02, 0.01, 0.02, -0.01])
    found = vco.on_grid(grid, settled, 3.2e9 + 55e6 * (settled - 0.9))
    assert found == pytest.approx(3.2e9 + 55e6 * (grid - 0.9), rel=1e-9)


def test_on_grid_uses_each_end_line_beyond_the_points():
    found = vco.on_grid([0.0, 2.0], [0.5, 1.0, 1.5], [3.10e9, 3.12e9, 3.13e9])
    assert found == pytest.approx([3.08e9, 3.14e9])


def test_on_grid_refuses_unordered_or_garbled_points():
    with pytest.raises(MeasureError):
        vco.on_grid([0.9], [0.9, 0.8], [3.2e9, 3.19e9])
    with pytest.raises(MeasureError):
        vco.on_grid([0.9], [0.8, 0.9], [3.2e9, np.nan])


def test_oscillation_rejects_a_frequency_still_moving():
    time = np.arange(0.0, 6e-9, 1e-12)
    chirp = 2 * np.pi * (3.2e9 * time + 0.5 * 2e16 * time ** 2)
    with pytest.raises(MeasureError, match="frequency still moving"):
        vco.oscillation(time, 0.6 * np.sin(chirp), np.full_like(time, 2.5e-3))
    slow = 2 * np.pi * (3.2e9 * time + 0.5 * 1e14 * time ** 2)
    frequency, _, _ = vco.oscillation(time, 0.6 * np.sin(slow), np.full_like(time, 2.5e-3))
    assert frequency == pytest.approx(3.2e9 + 1e14 * 4.5e-9, rel=1e-4)


# SETTLED BANK

def test_settling_is_the_largest_change_in_either_order():
    early, late = [3.2000e9, 3.3000e9], [3.2004e9, 3.2989e9]
    assert vco.settling(early, late) == pytest.approx(1.1e6)
    assert vco.settling(early[::-1], late[::-1]) == pytest.approx(1.1e6)
    assert vco.settling(late, early) == pytest.approx(1.1e6)
    assert vco.settling([3.2e9], [3.2e9 + 2e6]) == pytest.approx(2e6)


def test_settling_refuses_a_missing_reading():
    with pytest.raises(MeasureError):
        vco.settling([3.2e9, 3.3e9], [3.2e9])
    with pytest.raises(MeasureError):
        vco.settling([3.2e9, 3.3e9], [3.2e9, np.nan])
    with pytest.raises(MeasureError):
        vco.settling([], [])


def long_record(path, early, late, switch=50e-9, stop=vco.STOP + vco.SETTLE_LATER):
    time = np.arange(vco.SAVE_FROM - vco.RECORD_LEAD, stop, 1e-12)
    phase = 2 * np.pi * np.where(time < switch, early * time, early * switch + late * (time - switch))
    difference = 0.6 * np.sin(phase)
    columns = np.column_stack([time, 0.9 + difference / 2, time, 0.9 - difference / 2, time, np.full_like(time, -2.5e-3),
                               time, np.full_like(time, 0.9)])
    np.savetxt(path, columns, fmt="%.7e")
    return path


def test_early_late_reads_the_bench_time_and_the_later_time(tmp_path):
    early, late = vco.early_late(long_record(tmp_path / "long0.txt", 3.5e9, 3.52e9))
    assert early == pytest.approx(3.5e9, rel=2e-5) and late == pytest.approx(3.52e9, rel=2e-5)
    assert vco.settling([early], [late]) == pytest.approx(20e6, rel=0.02)


def test_early_late_refuses_a_short_or_garbled_record(tmp_path):
    with pytest.raises(MeasureError, match="does not reach"):
        vco.early_late(long_record(tmp_path / "short.txt", 3.5e9, 3.5e9, stop=100e-9))
    (tmp_path / "garbled.txt").write_text("0 0.9 0 0.9 0 1 0 0.9\n1e-12 oops 1e-12 0.9 1e-12 1 1e-12 0.9\n")
    with pytest.raises(MeasureError):
        vco.early_late(tmp_path / "garbled.txt")
    with pytest.raises(MeasureError):
        vco.early_late(tmp_path / "absent.txt")


def test_settle_control_runs_each_code_short_then_long():
    text = vco._settle_control([7, 8], 0.945)
    assert text.count("tran 3.1e-12 6.1e-09 4.5e-09 3.1e-12") == 3
    assert text.count("tran 3.1e-12 1.561e-07 4e-09 3.1e-12") == 2
    assert "wrdata long1.txt v(ta) v(tb) i(vcore) v(vctrl)" in text and "alterparam vtune=0.945" in text
    with pytest.raises(ValueError):
        vco._settle_control([64], 0.9)


def bank_of_codes(centre):
    """64 falling bands 10 MHz apart with code centre at 3.2 GHz mid-window."""
    middle = 3.2e9 - 10e6 * (np.arange(vco.CODES) - centre)
    return np.array([middle + 55e6 * (value - 0.9) for value in (0.5, 0.7, 0.9, 1.1, 1.3)]).T


@pytest.mark.parametrize("centre, expected", [(27, [7, 8, 23, 24]), (12, [7, 8, 15, 16]), (46, [7, 8, 47, 48]),
                                              (5, [7, 8]), (60, [7, 8, 55, 56])])
def test_carry_codes_take_the_carry_nearest_the_centre_band(centre, expected):
    assert vco.carry_codes(bank_of_codes(centre)) == expected


def test_carry_codes_need_the_whole_bank():
    with pytest.raises(ValueError):
        vco.carry_codes(bank_of_codes(27)[:32])


# GAIN ACROSS THE WINDOW

def curved_bands(low_gain, high_gain, vctrl=(0.5, 0.7, 0.9, 1.1, 1.3), middle=(3.21e9, 3.20e9, 3.19e9)):
    """Bands whose gain runs linearly from low_gain at the low end to high_gain at the high end."""
    vctrl = np.asarray(vctrl)
    span = vctrl[-1] - vctrl[0]
    slope = (high_gain - low_gain) / span
    shape = low_gain * (vctrl - 0.9) + slope / 2 * ((vctrl - vctrl[0]) ** 2 - (0.9 - vctrl[0]) ** 2)
    return np.array([centre + shape for centre in middle])


def test_end_gains_read_the_slope_at_the_ends():
    low, centre, high = vco.end_gains([0.5, 0.7, 0.9, 1.1, 1.3], curved_bands(70e6, 30e6))
    assert low == pytest.approx(70e6) and high == pytest.approx(30e6) and centre == pytest.approx(50e6)


def test_end_ratios_pick_the_worst_end_in_either_order():
    vctrl = [0.5, 0.7, 0.9, 1.1, 1.3]
    falling = vco.end_ratios(vctrl, curved_bands(70e6, 30e6))
    rising = vco.end_ratios(vctrl, curved_bands(30e6, 70e6))
    assert falling == pytest.approx((0.6, 1.4)) and rising == pytest.approx((0.6, 1.4))
    assert vco.end_ratios(vctrl, curved_bands(55e6, 55e6)) == pytest.approx((1.0, 1.0))


def test_end_ratios_take_only_the_bands_at_the_centre():
    vctrl = [0.5, 0.7, 0.9, 1.1, 1.3]
    bands = np.vstack([curved_bands(70e6, 10e6, middle=(3.6e9,)), curved_bands(60e6, 50e6, middle=(3.2e9,))])
    assert vco.end_ratios(vctrl, bands) == pytest.approx((50 / 55, 60 / 55))
    with pytest.raises(ValueError, match="no band reaches"):
        vco.end_ratios(vctrl, curved_bands(60e6, 50e6, middle=(3.6e9, 3.5e9)))


def test_end_gains_refuse_uneven_or_short_windows():
    with pytest.raises(ValueError):
        vco.end_gains([0.5, 0.7, 1.0, 1.1, 1.3], curved_bands(70e6, 30e6))
    with pytest.raises(ValueError):
        vco.end_gains([0.5, 0.9], [[3.2e9, 3.21e9], [3.1e9, 3.11e9]])
