import dataclasses
import re

import numpy as np
import pytest

from mercer import ROOT, sim
from mercer.bench import character, deck
from mercer.measure import MeasureError
from model import loop

VDD = 1.8


# BAND CHOICE AND LOCK POINT

def _bands(code):
    return 3.46e9 - code * 8e6


@pytest.mark.parametrize("target", [3.2e9, 3.204e9, 3.1e9, 3.5e9, 3.46e9 - 63 * 8e6 + 1e6])
def test_band_choice_is_nearest_within_seven_trials(target):
    calls = []
    code, known = character.choose_band(lambda code: calls.append(code) or _bands(code), target)
    best = min(range(64), key=lambda candidate: abs(_bands(candidate) - target))
    assert abs(_bands(code) - target) == pytest.approx(abs(_bands(best) - target))
    assert len(calls) <= 7 and len(calls) == len(set(calls))
    assert known == {call: _bands(call) for call in calls}


def test_band_choice_prefers_the_slower_band_when_nearer():
    code, _ = character.choose_band(_bands, _bands(20) - 5e6)
    assert code == 21
    code, _ = character.choose_band(_bands, _bands(20) - 3e6)
    assert code == 20


def test_band_choice_runs_the_msb_first_and_code_0_only_when_every_bit_cleared():
    calls = []
    character.choose_band(lambda code: calls.append(code) or _bands(code), _bands(20) - 1e6)
    assert calls[:2] == [32, 16] and 0 not in calls
    calls = []
    code, _ = character.choose_band(lambda code: calls.append(code) or _bands(code), 3.47e9)
    assert calls == [32, 16, 8, 4, 2, 1, 0] and code == 0


def test_lock_point_and_gain():
    vctrl = np.arange(0, 1.85, 0.1)
    frequency = 3.15e9 + 55e6 * vctrl
    point, gain = character.lock_point(vctrl, frequency, 3.2e9)
    assert point == pytest.approx(50 / 55, rel=1e-6)
    assert gain == pytest.approx(55e6)
    point, gain = character.lock_point(vctrl, 3.25e9 - 55e6 * vctrl, 3.2e9)
    assert gain == pytest.approx(-55e6)


def test_lock_point_missing_the_target_raises():
    vctrl = np.arange(0, 1.85, 0.1)
    with pytest.raises(MeasureError):
        character.lock_point(vctrl, 3.3e9 + 55e6 * vctrl, 3.2e9)
    with pytest.raises(MeasureError):
        character.lock_point(vctrl[::-1], 3.15e9 + 55e6 * vctrl, 3.2e9)


# ONE RUN OF THE LOADED DECK

def _run(frequency=3.2e9, delay=186e-12, vctrl=0.93, span=6e-9, step=1e-12, clock_divide=2, currents=None):
    time = np.arange(0.0, span, step)
    tank = 0.6 * np.sin(2 * np.pi * frequency * time)
    phase = (time - delay) * frequency / clock_divide % 1.0
    clock = np.where((time >= delay) & (phase < 0.5), VDD, 0.0)
    vectors = {"time": time, "v(ta)": 0.97 + tank, "v(tb)": 0.97 - tank, "v(clk)": clock,
               "v(vctrl)": np.full_like(time, vctrl), "v(xvco.tail)": np.where(time < 3e-9, 0.4, 0.55)}
    currents = currents or {}
    for block, source in character.SUPPLIES.items():
        vectors[f"i({source})"] = np.full_like(time, -currents.get(block, 1e-3))
    return vectors


def test_point_reads_frequency_delay_vctrl_and_powers():
    currents = {block: (index + 1) * 1e-3 for index, block in enumerate(character.SUPPLIES)}
    found = character.measure_point(_run(currents=currents), VDD, 8)
    assert found["frequency"] == pytest.approx(3.2e9, rel=1e-5)
    assert found["clock_delay"] == pytest.approx(186e-12, abs=2e-12)
    assert found["vctrl"] == pytest.approx(0.93)
    assert found["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert found["tail"] == pytest.approx(0.55)
    for block, current in currents.items():
        assert found["powers"][block] == pytest.approx(current * VDD, rel=1e-6)


def test_point_delay_tells_a_late_clock_from_an_early_one():
    late = character.measure_point(_run(delay=240e-12), VDD, 8)["clock_delay"]
    early = character.measure_point(_run(delay=60e-12), VDD, 8)["clock_delay"]
    assert late == pytest.approx(240e-12, abs=2e-12) and early == pytest.approx(60e-12, abs=2e-12)


def test_point_needs_a_running_divider():
    with pytest.raises(MeasureError, match="divider"):
        character.measure_point(_run(clock_divide=4), VDD, 8)
    vectors = _run()
    vectors["v(clk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="divider"):
        character.measure_point(vectors, VDD, 8)


def test_point_rejects_a_quiet_or_garbled_tank():
    vectors = _run()
    vectors["v(ta)"] = vectors["v(tb)"] + 0.01
    with pytest.raises(MeasureError):
        character.measure_point(vectors, VDD, 8)
    vectors = _run()
    vectors["v(ta)"][500] = np.nan
    with pytest.raises(MeasureError):
        character.measure_point(vectors, VDD, 8)


def test_mean_over_and_the_line_through_two_points():
    time = np.linspace(0, 1e-9, 101)
    assert character.mean_over(time, 2 * time / 1e-9, 0.0, 1e-9) == pytest.approx(1.0)
    assert character.mean_over(time, 2 * time / 1e-9, 0.5e-9, 1e-9) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        character.mean_over(time, time, 0.3e-9, 0.3e-9)
    assert character.through((0.85, 3.19e9), (0.95, 3.21e9), 0.9) == pytest.approx(3.2e9)
    assert character.through((0.95, 3.21e9), (0.85, 3.19e9), 0.99) == pytest.approx(3.218e9)
    with pytest.raises(MeasureError):
        character.through((0.9, 3.19e9), (0.9, 3.21e9), 0.9)


# DECKS

def test_loaded_deck_sets_each_point():
    text = character.loaded_deck([(37, 0.5), (2, 1.3)])
    assert text.count("wrdata point") == 2 and text.count(" op\n") + text.count("\nop\n") == 1
    assert "alterparam code5=1" in text and "alterparam code0=1" in text and "alterparam vstart=1.3" in text
    assert "{control}" not in text and re.search(r"tran 3\.1e-12 6\.1e-09 4\.5e-09 3\.1e-12", text)
    assert text.count("alterparam tail = $&tail_mean") == 3
    with pytest.raises(ValueError):
        character.loaded_deck([(64, 0.9)])


def test_loaded_deck_starts_from_a_given_tail_without_a_warm_up():
    text = character.loaded_deck([(37, 0.5)], begin=(0.973, 0.556))
    assert "alterparam common=0.973" in text and "alterparam tail=0.556" in text
    assert "\nop\n" not in text and text.count("\ntran ") == 1


def _instances(text):
    lines = [line.split("$")[0].split() for line in text.split("\n")]
    return {words[0]: words[1:] for words in lines if words and words[0][0] in "xrc" and words[0][0:2] != "cw"}


def test_loaded_deck_is_wired_as_the_top_level():
    top = (ROOT / "cells/pll.sp").read_text()
    top = top[top.index("\n", top.index(".subckt pll")):top.index(".ends pll")]
    loaded = deck.body(character.LOADED)
    supplies = set(re.findall(r"^v\w+ (vdd\w*) 0 \{vdd\}", loaded, re.M))

    def rename(words):
        return ["vdd" if word in supplies else "vss" if word == "0" else word for word in words]

    expected, found = _instances(top), {name: rename(words) for name, words in _instances(loaded).items()}
    left_out = {"xpfd", "xcp", "xlock", "xwindow", "xcount"}
    changed = {"xbias": {2}, "xdiv2": {3}, "xretime": {3}}
    for name, words in expected.items():
        if name in left_out:
            continue
        assert name in found, f"{name} is missing from the loaded deck"
        assert len(found[name]) == len(words) and found[name][-1] == words[-1], name
        differing = {index for index, (want, have) in enumerate(zip(words, found[name])) if want != have}
        assert differing <= changed.get(name, set()), f"{name}: ports {sorted(differing)} differ"


def test_impedance_control_sweeps_each_rsel_code():
    text = character._impedance_control([0, 5], 27, 0.93)
    assert text.count("ac dec") == 2 and "wrdata impedance5.txt" in text
    assert "alterparam rbit2=1" in text and "alterparam rbit0=1" in text and "alterparam vlock=0.93" in text
    assert "alterparam code4=1" in text and "alterparam code2=0" in text
    with pytest.raises(ValueError):
        character.filter_impedance(None, 27, 0.9, [8])


# FILTER FIT

def test_filter_fit_recovers_a_known_network(tmp_path):
    frequency = np.geomspace(10e3, 20e6, 60)
    impedance = loop.impedance(frequency, 30e3, 10e-12, 0.8e-12)
    np.savetxt(tmp_path / "impedance3.txt", np.column_stack([frequency, impedance.real, impedance.imag]))
    read = character.read_impedance(tmp_path / "impedance3.txt")
    r, c1, c2, zero, pole = character.filter_figures({3: read})[3]
    assert (r, c1, c2) == pytest.approx((30e3, 10e-12, 0.8e-12), rel=1e-4)
    assert zero == pytest.approx(1 / (2 * np.pi * 30e3 * 10e-12), rel=1e-4)
    assert pole == pytest.approx(10.8e-12 / (2 * np.pi * 30e3 * 10e-12 * 0.8e-12), rel=1e-4)
    doubled = loop.impedance(frequency, 60e3, 10e-12, 0.8e-12)
    assert character.filter_figures({3: (frequency, doubled)})[3][0] == pytest.approx(60e3, rel=1e-4)


def test_impedance_file_missing_or_garbled_raises(tmp_path):
    with pytest.raises(MeasureError):
        character.read_impedance(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("1e4 3e4 -1e6\n2e4 oops -5e5\n")
    with pytest.raises(MeasureError):
        character.read_impedance(tmp_path / "garbled.txt")


# RACES OF THE LOGIC'S SEARCH

def _race_bands(offset, step=12.5e6):
    return lambda code: 3.2e9 + offset - (code - 29) * step


def test_race_counts_round_either_way_and_widen_with_doubt():
    assert list(character.race_counts(3.2e9, 3.2e9)) == [512]
    assert list(character.race_counts(3.2e9 + 3e6, 3.2e9)) == [512, 513]
    assert list(character.race_counts(3.2e9 - 3e6, 3.2e9)) == [511, 512]
    assert list(character.race_counts(3.2e9, 3.2e9, 1.5e6)) == [511, 512, 513]
    with pytest.raises(ValueError):
        character.race_counts(float("nan"), 3.2e9)


def test_race_paths_follow_the_search_when_no_race_is_in_doubt():
    raced, ends = character.race_paths(_race_bands(3e6), 3.2e9 - 0.0)
    code, known = character.choose_band(_race_bands(3e6), 3.2e9)
    assert ends == {code} == {29}
    assert raced == set(known) == {32, 16, 24, 28, 30, 29}


def test_a_race_in_doubt_is_followed_both_ways():
    # Band 28 at +2 MHz reads 512 or 513, so the logic may also clear its bit and race 26 and 27.
    bands = lambda code: 3.2e9 + 2e6 - (code - 28) * 12.5e6
    raced, ends = character.race_paths(bands, 3.2e9)
    assert raced == {32, 16, 24, 28, 30, 29, 26, 27}
    assert ends == {28}
    raced, _ = character.race_paths(lambda code: 3.2e9 - 2e6 - (code - 28) * 12.5e6, 3.2e9)
    assert raced == {32, 16, 24, 28, 26, 27}


def test_race_paths_end_on_either_band_of_a_near_tie():
    _, ends = character.race_paths(_race_bands(7e6), 3.2e9)
    assert ends == {29, 30}
    _, ends = character.race_paths(_race_bands(1e6), 3.2e9)
    assert ends == {29}
    _, ends = character.race_paths(_race_bands(11.5e6), 3.2e9)
    assert 30 in ends


def test_race_paths_at_the_ends_of_the_bank():
    raced, ends = character.race_paths(lambda code: 3.6e9 - code * 1e6, 3.2e9)
    assert ends == {63} and 0 not in raced
    raced, ends = character.race_paths(lambda code: 3.1e9 - code * 1e6, 3.2e9)
    assert 0 in raced and ends == {0}


# CURVES ON THE VCO BENCH'S DECK

def test_curve_voltages_step_finely_inside_the_window_only():
    grid = character.curve_voltages(1.8)
    assert grid == pytest.approx([0.1, 0.3, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.5, 1.7])
    grid = character.curve_voltages(1.71)
    assert grid[0] == pytest.approx(0.055) and grid[-1] == pytest.approx(1.655) and len(grid) == 13
    assert np.all(np.diff(grid) > 0) and grid[0] >= 0 and grid[-1] <= 1.71


def _simulate(lift=0.0):
    def simulate(points, place):
        return [(3.2e9 + 60e6 * (vctrl - 0.9) - 8e6 * (code - 27), 1.2, 2e-3, vctrl + lift * (vctrl - 0.9))
                for code, vctrl in points]
    return simulate


def test_light_curves_keep_the_vctrl_read(monkeypatch, tmp_path):
    monkeypatch.setattr(character.vco, "simulate", _simulate(lift=0.01))
    curves = character.light_curves({30: 3.12e9, 27: 3.2e9}, tmp_path, 1.8)
    assert sorted(curves) == [27, 30]
    vctrl, hz = curves[30]
    assert vctrl[0] == pytest.approx(0.1 - 0.008) and len(vctrl) == 13
    assert np.interp(0.9, vctrl, hz) == pytest.approx(3.2e9 - 24e6)


def test_light_curves_take_the_searched_reading_at_mid_rail(monkeypatch, tmp_path):
    asked = []

    def simulate(points, place):
        asked.extend(points)
        return _simulate()(points, place)

    monkeypatch.setattr(character.vco, "simulate", simulate)
    curves = character.light_curves([27, 30], tmp_path, 1.8, {27: (0.9001, 3.21e9), 12: (0.9, 3.3e9)})
    assert (27, 0.9) not in asked and (30, 0.9) in asked and len(asked) == 25
    assert curves[27][0][6] == 0.9001 and curves[27][1][6] == 3.21e9
    assert curves[27][1][5] == pytest.approx(3.2e9 - 6e6)


def test_light_curves_refuse_a_vctrl_that_falls(monkeypatch, tmp_path):
    monkeypatch.setattr(character.vco, "simulate", _simulate(lift=-2.0))
    with pytest.raises(MeasureError, match="rise"):
        character.light_curves({27: 3.2e9}, tmp_path, 1.8)


def test_search_reads_a_late_band_again_for_longer_and_adds_the_offset(monkeypatch, tmp_path):
    runs = []

    def run(self, code, vtune, stop, start):
        runs.append((code, vtune, stop))
        if stop == character.vco.STOP and code == 48:
            raise MeasureError("amplitude still moving")
        return 3.2e9 - (code - 27) * 8e6 + 60e6 * (vtune - 0.9), 1.2, 2e-3, vtune + 1e-4

    monkeypatch.setattr(character.Search, "_run", run)
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: None)
    search = character.Search(tmp_path, 1.8, offset=20e6)
    assert search(48) == pytest.approx(3.2e9 - 21 * 8e6 + 20e6)
    assert search(48) == search(48) and search(27) == pytest.approx(3.22e9)
    assert runs == [(48, 0.9, character.vco.STOP), (48, 0.9, character.vco.LATE_STOP), (27, 0.9, character.vco.STOP)]
    assert search.points[27] == (pytest.approx(0.9001), pytest.approx(3.2e9))
    assert search.read(27, 0.95) == (pytest.approx(0.9501), pytest.approx(3.203e9))


def _light(self, code, vtune, stop, start):
    """The vco bench's deck as a stand-in: 12.5 MHz a code, 60 MHz/V, 3.2 GHz at band 29 and mid-rail."""
    return 3.2e9 - (code - 29) * 12.5e6 + 60e6 * (vtune - 0.9), 1.2, 2e-3, vtune


def _loaded(calls, lift=20e6):
    """The loaded deck as a stand-in: the light deck plus lift, 20 mV above the preset."""
    def loaded_points(requests, place, *arguments, begin=None):
        calls.append((list(requests), arguments, begin))
        return [dataclasses.replace(_point(), code=code, preset=preset, vctrl=preset + 0.02, common=1.0, tail=0.6,
                                    frequency=_light(None, code, preset + 0.02, 0, 0)[0] + lift)
                for code, preset in requests]
    return loaded_points


def test_first_search_shifts_the_deck_by_one_loaded_point(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(character, "loaded_points", _loaded(calls))
    monkeypatch.setattr(character.Search, "_run", _light)
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: None)
    search = character.Search(tmp_path, 1.8)
    start, chosen = character.first_search(search, tmp_path, 1.8, character.SCOPES["model"])
    assert calls == [([(32, pytest.approx(0.85))], (), None)]
    assert search.offset == pytest.approx(20e6) and start.code == 32
    assert chosen == {97.5e6: 37, 100e6: 31, 102.5e6: 24}


def test_reference_offsets_read_both_decks_where_the_loaded_point_settled(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(character, "loaded_points", _loaded(calls, lift=23e6))
    monkeypatch.setattr(character.Search, "_run", _light)
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: None)
    search = character.Search(tmp_path, 1.8, offset=20e6)
    points, offsets = character.reference_offsets(search, {97.5e6: 37, 100e6: 31}, tmp_path, 1.8, 100e6, (1.05, 0.6))
    assert offsets == pytest.approx({97.5e6: 23e6, 100e6: 23e6})
    requests = {call[0][0][0]: call for call in calls}
    assert requests[31][0] == [(31, pytest.approx(0.9 + 5e6 / 55e6 - 0.05))]
    assert requests[31][1][0] == character.POWER_STOP and requests[37][1] == ()
    assert requests[31][2] == (1.05, 0.6) and requests[37][2] == (1.05, 0.6)
    assert points[100e6].vctrl == pytest.approx(0.9 + 5e6 / 55e6 - 0.03)


def test_bands_in_use_take_the_offset_of_their_own_reference(monkeypatch, tmp_path):
    monkeypatch.setattr(character.Search, "_run", _light)
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: None)
    search = character.Search(tmp_path, 1.8)
    chosen, in_use = character.bands_in_use(search, {100e6: 20e6}, character.SCOPES["loop"])
    assert chosen == {100e6: 31} and in_use == {100e6: [31]}
    chosen, in_use = character.bands_in_use(search, {97.5e6: 20e6, 100e6: 31e6, 102.5e6: 20e6},
                                            character.SCOPES["model"])
    assert chosen[100e6] == 31 and in_use[100e6] == [31, 32]
    assert search.points[31] == (0.9, pytest.approx(3.2e9 - 2 * 12.5e6))


def test_check_search_needs_every_band_the_logic_may_race_or_choose():
    from model.parameters import Parameters

    case = Parameters.load(ROOT / "tests" / "cases" / "model_typical.json")
    character.check_search(case, [97.5e6, 100e6, 102.5e6])
    vctrls, hzs = list(case.band_vctrl), list(case.band_hz)
    vctrls[27], hzs[27] = [0.9], [float(case.frequency(27, 0.9))]
    with pytest.raises(MeasureError, match="may end on band 27, read at mid-rail only"):
        character.check_search(dataclasses.replace(case, band_vctrl=vctrls, band_hz=hzs), [100e6])
    kept = [code for code in case.band_codes if code != 28]
    missing = dataclasses.replace(case, band_codes=kept, band_vctrl=[case.band_vctrl[code] for code in kept],
                                  band_hz=[case.band_hz[code] for code in kept])
    with pytest.raises(MeasureError, match="band code 28 has no curve"):
        character.check_search(missing, [100e6])


# PUMP GAIN

class _Session:
    """Stands in for the pfdcp session: the pump delivers gain times the skew from 11 ps each cycle."""

    def __init__(self, gain, fail=False):
        self.gain, self.fail, self.name, self.skew, self.closed = gain, fail, "gain", 0.0, False

    def command(self, text):
        if "alterparam skew=" in text:
            self.skew = float(text.split("alterparam skew=")[1].split()[0])
        if "integ i(vmeter)" not in text or self.fail:
            return ""
        return f"pump_charge         =  {2 * self.gain * (self.skew - 11e-12):.12e} from=  2.5e-08 to=  4.5e-08"

    def close(self):
        self.closed = True


def test_charge_gain_integrates_the_pump_charge(monkeypatch, tmp_path):
    session = _Session(220e-6)
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: session)
    gain, shift = character.charge_gain(11e-12, 0.9, tmp_path, 4)
    assert gain == pytest.approx(220e-6, rel=1e-6) and shift == pytest.approx(0, abs=1e-15) and session.closed
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: _Session(110e-6))
    assert character.charge_gain(11e-12, 0.9, tmp_path, 4)[0] == pytest.approx(110e-6, rel=1e-6)


def test_charge_gain_gives_the_shift_of_its_own_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: _Session(220e-6))
    assert character.charge_gain(9e-12, 0.9, tmp_path, 4)[1] == pytest.approx(2e-12, rel=1e-6)
    assert character.charge_gain(14e-12, 0.9, tmp_path, 4)[1] == pytest.approx(-3e-12, rel=1e-6)


def test_charge_gain_refuses_a_dead_pump_and_a_failed_measure(monkeypatch, tmp_path):
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: _Session(0.0))
    with pytest.raises(MeasureError, match="no gain"):
        character.charge_gain(11e-12, 0.9, tmp_path, 4)
    session = _Session(220e-6, fail=True)
    monkeypatch.setattr(character.sim, "Session", lambda *arguments, **keywords: session)
    with pytest.raises(sim.SimulationError, match="pump_charge"):
        character.charge_gain(11e-12, 0.9, tmp_path, 4)
    assert session.closed


def _refining(zero, gain=220e-6, seen=None):
    """charge_gain of a pump whose charge is a line through zero, recording each guess, code and temperature."""
    def measure(guess, point, place, code, temperature=None):
        if seen is not None:
            seen.append((guess, code, temperature))
        return gain, zero - guess
    return measure


def test_gain_at_steps_to_its_own_zero(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(character, "charge_gain", _refining(23e-12, seen=seen))
    gain, zero = character.gain_at(1.2, 4e-12, tmp_path, 6, 100.0)
    assert gain == pytest.approx(220e-6) and zero == pytest.approx(23e-12)
    assert [guess for guess, _, _ in seen] == pytest.approx([4e-12, 23e-12])
    assert {(code, t) for _, code, t in seen} == {(6, 100.0)}
    monkeypatch.setattr(character, "charge_gain", _refining(-6e-12))
    assert character.gain_at(0.5, -5e-12, tmp_path, 4)[1] == pytest.approx(-6e-12)


def test_gain_at_gives_up_on_a_zero_it_never_reaches(monkeypatch, tmp_path):
    monkeypatch.setattr(character, "charge_gain", lambda guess, *arguments: (220e-6, 30e-12))
    with pytest.raises(MeasureError, match="no zero"):
        character.gain_at(0.9, 0.0, tmp_path, 4)


def test_gain_ratios_read_the_pump_tables_at_each_voltage():
    grid = [0.0, 0.5, 1.0, 1.5]
    up, down = [0.0, 300e-6, 320e-6, 100e-6], [10e-6, 302e-6, 318e-6, 300e-6]
    ratios = character.gain_ratios([0.5, 0.75, 1.25], [301e-6, 155e-6, 2 * 259.5e-6], grid, up, down)
    assert ratios == pytest.approx([1.0, 0.5, 2.0], rel=1e-6)
    with pytest.raises(MeasureError):
        character.gain_ratios([0.0], [10e-6], [0.0, 1.0], [0.0, 0.0], [0.0, 0.0])


def test_table_voltages_hold_the_window_and_every_lock_point():
    window = [0.5, 0.7, 0.9, 1.1, 1.3]
    assert character.table_voltages(window, [0.83, 1.302, 0.31]) == pytest.approx([0.31, 0.5, 0.7, 0.83, 0.9, 1.1, 1.3])
    assert character.table_voltages(window, [0.83, 0.832]) == pytest.approx([0.5, 0.7, 0.83, 0.9, 1.1, 1.3])


def test_temperature_line_and_the_crossed_ends():
    assert character.temperature_line(None) == ""
    assert character.temperature_line(-20.0) == "\n.temp -20"
    assert character.crossed_temperatures(27.0) == [-20.0, 100.0]
    assert character.crossed_temperatures(100.0) == [-20.0]
    assert character.crossed_temperatures(-20.0) == [100.0]


# POWERS AND SHORT BENCHES

def _point(**powers):
    return character.Point(27, 0.9, 0.93, 3.2e9, 1.2, 186e-12, powers)


def test_block_powers_add_the_benches_and_leave_out_the_divider_stand_in():
    powers = character.block_powers(_point(vco=4.5e-3, feedback_load=0.1e-3, lf=-1e-9), 0.19e-3, 1.1e-3, 10e-6, 37e-6)
    assert powers == pytest.approx({"vco": 4.5e-3, "lf": 0.0, "feedback_divider": 0.19e-3, "pfd_cp": 1.1e-3,
                                    "lock_win": 10e-6, "vwin": 37e-6})


def test_block_powers_refuse_a_supply_that_takes_power_back():
    with pytest.raises(MeasureError, match="vco"):
        character.block_powers(_point(vco=-2e-3), 0.19e-3, 1.1e-3, 10e-6, 37e-6)
    with pytest.raises(MeasureError, match="pfd_cp"):
        character.block_powers(_point(vco=4.5e-3), 0.19e-3, np.nan, 10e-6, 37e-6)


def test_pump_tables_zero_the_unreachable_rail_only():
    up, down = character.pump_tables([3e-4, 3.1e-4, -1.7e-8], [-1.7e-9, 3e-4, 3.1e-4])
    assert up == pytest.approx([3e-4, 3.1e-4, 0.0]) and down == pytest.approx([0.0, 3e-4, 3.1e-4])
    with pytest.raises(MeasureError, match="DN"):
        character.pump_tables([3e-4, 3e-4], [3e-4, -3e-4])
    with pytest.raises(MeasureError, match="UP"):
        character.pump_tables([np.nan, 3e-4], [3e-4, 3e-4])


def test_deck_figures_need_every_name(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run", lambda *arguments, **keywords: "threshold_ns = 0.52\ncell_uw = failed\n")
    with pytest.raises(sim.SimulationError, match="cell_uw"):
        character.deck_figures(character.LOCKWIN, ["lock_win"], tmp_path, ["threshold_ns", "cell_uw"])
    monkeypatch.setattr(sim, "run", lambda *arguments, **keywords: "threshold_ns = 0.52\ncell_uw = 10.4\n")
    assert character.deck_figures(character.LOCKWIN, ["lock_win"], tmp_path, ["threshold_ns", "cell_uw"]) == \
        {"threshold_ns": 0.52, "cell_uw": 10.4}


def test_lock_window_bisects_from_the_two_bounds():
    text = character.lock_window_control(halvings=4)
    assert text.startswith(".control") and text.endswith(".endc")
    assert text.count("repeat 4") == 1 and text.count("alterparam flat=$trial") == 1
    assert text.index("alterparam flat=1n") < text.index("alterparam flat=0.2n") < text.index("repeat 4")
    assert "from=7n to=27n" in text and "alterparam dn_on=1" in text


@pytest.mark.parametrize("log, error", [
    ("long_v = 1.0\nshort_v = 0.0\nthreshold_ns = 0.47\ncell_uw = 10.4\n", None),
    ("long_v = 1.0\nshort_v = 0.0\nthreshold_ns = 0.47\ncell_uw = failed\n", "cell_uw"),
    ("long_v = 0.02\nshort_v = 0.0\nthreshold_ns = 0.99\ncell_uw = 10.4\n", "not between"),
    ("long_v = 1.0\nshort_v = 0.98\nthreshold_ns = 0.21\ncell_uw = 10.4\n", "not between"),
])
def test_lock_window_needs_both_bounds_and_every_figure(monkeypatch, tmp_path, log, error):
    decks = []
    monkeypatch.setattr(sim, "run", lambda text, *arguments, **keywords: decks.append(text) or log)
    if error is None:
        assert character.lock_window(tmp_path) == {"threshold_ns": 0.47, "cell_uw": 10.4}
        assert decks[0].count(".control") == 1 and "xdut vdd_cell vss up dn clr wide lock_win" in decks[0]
    else:
        with pytest.raises((sim.SimulationError, MeasureError), match=error):
            character.lock_window(tmp_path)


def test_a_late_loaded_point_runs_again_longer(monkeypatch, tmp_path):
    calls = []

    def spread(requests, place, stop, start, periods, begin):
        calls.append((list(requests), stop))
        return [MeasureError("amplitude still moving") if stop == character.POINT_STOP and code == 58
                else _point(vco=4.5e-3) for code, _ in requests]

    monkeypatch.setattr(character, "_spread", spread)
    assert len(character.loaded_points([(57, 0.5), (58, 0.5)], tmp_path, begin=(1.0, 0.6))) == 2
    assert calls[-1][0] == [(58, 0.5)] and calls[-1][1] > character.POINT_STOP
    monkeypatch.setattr(character, "_spread", lambda requests, *rest: [MeasureError("no oscillation") for _ in requests])
    with pytest.raises(MeasureError, match="band 58"):
        character.loaded_points([(58, 0.5)], tmp_path)


def test_without_a_start_the_first_point_warms_up_alone_and_starts_the_rest(monkeypatch, tmp_path):
    calls = []

    def spread(requests, place, stop, start, periods, begin):
        calls.append((list(requests), begin))
        return [dataclasses.replace(_point(), code=code, preset=preset, tail=0.61, common=1.05) for code, preset in requests]

    monkeypatch.setattr(character, "_spread", spread)
    found = character.loaded_points([(45, 0.85), (45, 0.95), (46, 0.85)], tmp_path)
    assert [point.preset for point in found] == [0.85, 0.95, 0.85]
    assert calls == [([(45, 0.85)], None), ([(45, 0.95), (46, 0.85)], (1.05, 0.61))]
