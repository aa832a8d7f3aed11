import dataclasses
import re
from pathlib import Path

import pytest

from mercer import measure, sim
from mercer.bench import character
from mercer.bench import model as bench
from mercer.logic import run
from model import loop
from model.parameters import Parameters

CASE = Parameters.load(Path(__file__).parent / "cases" / "model_typical.json")
HOME = 27  # 3.2 GHz at mid-rail


def _figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


# LOOP FIGURES

def test_loop_figures_take_the_pump_gain():
    point = bench.Point("lock 100 MHz", HOME, 0.9, 100e6, True)
    found = bench.loop_figures(dataclasses.replace(CASE, pump_gain=0.7), point, icp=3, rsel=3)
    assert found["icp_a"] == pytest.approx(0.7 * 299e-6, rel=1e-4)
    assert found["kvco_hz_v"] == pytest.approx(55e6, rel=0.02)
    expected = loop.figures(0.7 * 299e-6, float(CASE.kvco(HOME, 0.9)), 32, 30e3, 10e-12, 0.7e-12, 100e6)
    assert found["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=1e-9)
    assert found["peaking_db"] == pytest.approx(expected["peaking_db"], rel=1e-9)
    doubled = bench.loop_figures(dataclasses.replace(CASE, pump_gain=1.4), point, icp=3, rsel=3)
    assert doubled["crossover_hz"] > 1.6 * found["crossover_hz"]


def test_loop_figures_take_the_gain_measured_at_the_point():
    table = dataclasses.replace(CASE, pump_gain=[0.5, 1.0], pump_gain_vctrl=[0.7, 1.1])
    for vctrl, gain in ((0.6, 0.5), (0.9, 0.75), (1.2, 1.0)):
        point = bench.Point("window", HOME, vctrl, 100e6, False)
        found = bench.loop_figures(table, point, icp=3, rsel=3)
        flat = bench.loop_figures(dataclasses.replace(CASE, pump_gain=gain), point, icp=3, rsel=3)
        assert found["pump_gain"] == pytest.approx(gain) and found["icp_a"] == pytest.approx(flat["icp_a"], rel=1e-9)
        assert found["bandwidth_hz"] == pytest.approx(flat["bandwidth_hz"], rel=1e-9)
    assert "charge gain 0.750" in bench.describe(bench.Point("window", HOME, 0.9, 100e6, False),
                                                 bench.loop_figures(table, bench.Point("w", HOME, 0.9, 100e6, False)))


def test_crossed_parameters_take_a_gain_table():
    found = {"filter": (33e3, 11e-12, 0.9e-12, 0.44e6, 5.6e6), "pump_gain": [0.6, 0.9], "pump_gain_vctrl": [0.5, 1.3]}
    other = bench.crossed(dataclasses.replace(CASE, pump_gain=0.7), -20.0, found)
    assert other.gain(0.9) == pytest.approx(0.75) and other.gain(0.4) == pytest.approx(0.6)


def test_loop_figures_take_each_code_in_its_place():
    point = bench.Point("lock 100 MHz", HOME, 0.9, 100e6, True)
    found = bench.loop_figures(dataclasses.replace(CASE, pump_gain=0.7), point, icp=1, rsel=6)
    assert found["icp_a"] == pytest.approx(0.7 * 299e-6 / 2, rel=1e-4)
    expected = loop.figures(0.7 * 299e-6 / 2, float(CASE.kvco(HOME, 0.9)), 32, 45e3, 10e-12, 0.7e-12, 100e6)
    assert found["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=1e-9)
    reset = bench.loop_figures(CASE, point)
    assert reset["icp_a"] == pytest.approx(299e-6 * (bench.ICP_CODE + 1) / 4, rel=1e-4)
    expected = loop.figures(reset["icp_a"], reset["kvco_hz_v"], 32, 15e3 + 5e3 * bench.RSEL_CODE, 10e-12, 0.7e-12, 100e6)
    assert reset["peaking_db"] == pytest.approx(expected["peaking_db"], rel=1e-9)


def test_loop_figures_use_the_reference_of_the_point():
    slow = bench.loop_figures(CASE, bench.Point("lock", HOME, 0.9, 50e6, True))
    fast = bench.loop_figures(CASE, bench.Point("lock", HOME, 0.9, 100e6, True))
    assert slow["bandwidth_hz"] > fast["bandwidth_hz"]


def test_lock_points_sit_on_each_target():
    in_use = {reference: [character.choose_band(lambda code: CASE.frequency(code, 0.9), 32 * reference)[0]]
              for reference in bench.REFERENCES}
    points = bench.loop_points(CASE, in_use)
    assert [point.band for point in points] == [in_use[reference][0] for reference in bench.REFERENCES]
    for point in points:
        assert CASE.frequency(point.band, point.vctrl) == pytest.approx(32 * point.reference_hz, rel=1e-9)
        assert point.lock
    assert points[1].band == HOME and points[1].vctrl == pytest.approx(0.9, abs=1e-3)


def test_a_lock_point_on_a_band_read_at_one_point_raises():
    vctrls, hzs = list(CASE.band_vctrl), list(CASE.band_hz)
    vctrls[HOME], hzs[HOME] = [0.9], [3.2e9]
    searched = dataclasses.replace(CASE, band_vctrl=vctrls, band_hz=hzs)
    with pytest.raises(measure.MeasureError, match="rising tuning voltages"):
        bench.loop_points(searched, {97.5e6: [], 100e6: [HOME], 102.5e6: []})


def test_window_points_span_the_window_on_every_band_in_use():
    in_use = {97.5e6: [33, 34], 100e6: [HOME], 102.5e6: [20]}
    points = bench.window_points(CASE, in_use)
    assert len(points) == 3 * 4 and not any(point.lock for point in points)
    for reference, bands in in_use.items():
        for band in bands:
            mine = [point for point in points if point.band == band and point.reference_hz == reference]
            assert [point.vctrl for point in mine] == pytest.approx([0.5, 0.9, 1.3])
            assert [point.name for point in mine] == [f"window {end} {reference / 1e6:g} MHz"
                                                      for end in ("low", "middle", "high")]


def _flat_top(parameters, band, above=1.0, slope=0.3):
    """The parameters with one band's curve flattened above a tuning voltage to slope of its own gain."""
    vctrls, hzs = list(parameters.band_vctrl), list(parameters.band_hz)
    index = parameters.band_codes.index(band)
    vctrl, hz = list(vctrls[index]), list(hzs[index])
    knee = float(parameters.frequency(band, above))
    gain = float(parameters.kvco(band, above))
    hzs[index] = [value if voltage <= above else knee + slope * gain * (voltage - above)
                  for voltage, value in zip(vctrl, hz)]
    return dataclasses.replace(parameters, band_hz=hzs)


@pytest.mark.parametrize("order", [(33, HOME), (HOME, 33)])
def test_worst_window_end_is_found_on_a_band_other_than_the_one_chosen_at_100_mhz(order):
    flat = _flat_top(CASE, 33)
    in_use = {97.5e6: [33], 100e6: [HOME], 102.5e6: []}
    points = bench.window_points(flat, {97.5e6: [order[0]], 100e6: [order[1]], 102.5e6: []})
    found = [(point, bench.loop_figures(flat, point)) for point in points]
    worst_point, worst = min(found, key=lambda item: item[1]["bandwidth_hz"])
    assert worst_point.band == 33 and worst_point.vctrl == pytest.approx(1.3)
    chosen_only = [figures["bandwidth_hz"] for point, figures in found if point.band == HOME]
    assert worst["bandwidth_hz"] < 0.8 * min(chosen_only)
    gains = bench.window_gains(flat, bench.window_points(flat, in_use))
    assert gains[33][2] < 0.5 * gains[33][0] and gains[HOME][2] > 0.5 * gains[HOME][0]


def test_crossed_parameters_take_the_filter_and_gain_of_the_other_temperature():
    found = {"filter": (33e3, 11e-12, 0.9e-12, 0.44e6, 5.6e6), "pump_gain": 0.8}
    other = bench.crossed(dataclasses.replace(CASE, pump_gain=0.7), 100.0, found)
    assert other.filter(bench.RSEL_CODE) == (33e3, 11e-12, 0.9e-12)
    assert other.loop_current(0.9, 3) == pytest.approx(0.8 * 299e-6, rel=1e-4)
    assert other.kvco(HOME, 0.9) == CASE.kvco(HOME, 0.9)
    assert "100 C" in other.corner
    with pytest.raises(ValueError, match=f"rsel code {bench.RSEL_CODE ^ 1}"):
        other.filter(bench.RSEL_CODE ^ 1)


# BENCH

class _Run:
    """Stand-ins for the simulations of the bench, with a record of what ran."""

    def __init__(self, corner="tt", fail=None, outcomes=(True, True)):
        self.corner, self.fail, self.ran, self.outcomes = corner, fail, [], outcomes

    def characterise(self, place, scope, figures):
        self.ran.append(("characterise", scope))
        if self.fail == "characterise":
            raise measure.MeasureError("no oscillation")
        Path(place).mkdir(parents=True, exist_ok=True)
        parameters = dataclasses.replace(CASE, pump_gain=0.7, powers_w={"vco": 4e-3, "spine_converters": 13e-3})
        parameters.save(Path(place) / "parameters.json")
        figures.update({"chosen": {97.5e6: 33, 100e6: HOME, 102.5e6: 20},
                        "in_use": {97.5e6: [33], 100e6: [HOME], 102.5e6: [20, 21]},
                        "crossed": {-20.0: {"filter": (28e3, 10e-12, 0.7e-12, 0, 0), "pump_gain": 0.75},
                                    100.0: {"filter": (32e3, 10e-12, 0.7e-12, 0, 0), "pump_gain": 0.65}}})
        return parameters

    def lock_time(self, parameters_json, reference, place):
        self.ran.append(("lock_time", reference))
        if self.fail == "lock_time":
            raise run.BenchError("no lock at 97.50 MHz")
        return 30e-6 + reference * 1e-13

    def failure_cases(self, parameters_json, place):
        self.ran.append(("failure_cases", Path(parameters_json).name))
        if self.fail == "failure_cases":
            raise run.BenchError("case dead_pump_above did not run")
        return [{"case": f"case_{index}", "passed": passed, "note": ""} for index, passed in enumerate(self.outcomes)]

    def jitter(self, parameters, place):
        self.ran.append(("jitter", parameters.pump_gain))
        return HOME, 0.9, "estimate", 1.0


def _main(monkeypatch, tmp_path, stand_in):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sim, "corner", lambda: sim.Corner(stand_in.corner, "tt", 1.8, 27.0))
    monkeypatch.setattr(character, "characterise", stand_in.characterise)
    monkeypatch.setattr(character, "report", lambda parameters, figures: None)
    monkeypatch.setattr(run, "lock_time", stand_in.lock_time)
    monkeypatch.setattr(run, "failure_cases", stand_in.failure_cases)
    monkeypatch.setattr(bench.spur, "spur_dbc", lambda *arguments: -81.5)
    monkeypatch.setattr(bench, "jitter", stand_in.jitter)
    monkeypatch.setattr(bench.noise, "report", lambda result, wall: sim.emit("jitter_ps", 1.25))
    monkeypatch.setattr(bench.noise, "write_phase_noise",
                        lambda result, path: stand_in.ran.append(("phase_noise", result, Path(path).relative_to(tmp_path))))
    return bench.main()


def test_bench_prints_every_row_figure(monkeypatch, tmp_path, capsys):
    stand_in = _Run()
    assert _main(monkeypatch, tmp_path, stand_in) == 0
    found = _figures(capsys.readouterr().out)
    assert len(found["bandwidth_mhz"]) == len(found["peaking_db"]) == 4 + 3 * 4
    assert len(found["kvco_lock_mhz_v"]) == 4 and min(found["kvco_lock_mhz_v"]) > 40
    assert len(found["kvco_window_low_mhz_v"]) == len(found["kvco_window_high_mhz_v"]) == 4
    assert len(found["crossed_bandwidth_mhz"]) == len(found["crossed_peaking_db"]) == 2 * 16
    assert found["lock_time_us"] == pytest.approx([39.75, 40.0, 40.25])
    assert found["spur_dbc"] == [-81.5]
    assert found["power_mw"] == pytest.approx([17.0])
    assert found["power_vco_mw"] == pytest.approx([4.0])
    assert found["jitter_ps"] == [1.25]
    assert found["failure_case_misses"] == [0]
    assert ("failure_cases", "parameters.json") in stand_in.ran


@pytest.mark.parametrize("outcomes", [(True, False, True), (False, True, True), (False, False, True)])
def test_failure_case_misses_count_every_failed_case(monkeypatch, tmp_path, capsys, outcomes):
    assert _main(monkeypatch, tmp_path, _Run(outcomes=outcomes)) == 0
    out = capsys.readouterr().out
    assert _figures(out)["failure_case_misses"] == [outcomes.count(False)]
    assert out.count("# failure case") == 3 and "FAIL" in out
    # 2 x 0.5 ns over 1023 cycles at 100 MHz
    assert "under 312.8 kHz at 100 MHz" in out


def test_bench_names_its_commit(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench.sweeps, "tree", lambda: "0123456789abcdef0123456789abcdef01234567")
    assert _main(monkeypatch, tmp_path, _Run()) == 0
    assert capsys.readouterr().out.startswith("# commit: 0123456789abcdef0123456789abcdef01234567\n")


def test_crossed_figures_follow_the_crossed_gain(monkeypatch, tmp_path, capsys):
    assert _main(monkeypatch, tmp_path, _Run()) == 0
    found = _figures(capsys.readouterr().out)
    cold, hot = found["crossed_bandwidth_mhz"][:16], found["crossed_bandwidth_mhz"][16:]
    assert all(first > second for first, second in zip(cold, hot))
    assert all(low < middle for low, middle in zip(hot, found["bandwidth_mhz"]))


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bench_estimates_jitter_at_every_corner(monkeypatch, tmp_path, capsys, corner):
    stand_in = _Run(corner=corner)
    assert _main(monkeypatch, tmp_path, stand_in) == 0
    out = capsys.readouterr().out
    assert _figures(out)["jitter_ps"] == [1.25]
    assert "not computed" not in out
    assert ("jitter", 0.7) in stand_in.ran
    assert ("phase_noise", "estimate", Path("noise/phase_noise.csv")) in stand_in.ran


@pytest.mark.parametrize("fail", ["characterise", "lock_time", "failure_cases"])
def test_bench_fails_when_a_part_fails(monkeypatch, tmp_path, capsys, fail):
    assert _main(monkeypatch, tmp_path, _Run(fail=fail)) == 1
    out = capsys.readouterr()
    assert "model bench failed" in out.err and "power_mw" not in out.out


def test_jitter_folds_the_pump_gain_into_the_tables(monkeypatch, tmp_path):
    seen = {}

    def estimate(parameters, band, vctrl, place, icp, rsel):
        seen.update(pump_gain=parameters.pump_gain, up=float(parameters.pump(0.9, 3)[0]), band=band, codes=(icp, rsel))
        return "result"

    monkeypatch.setattr(bench.noise, "estimate", estimate)
    band, vctrl, result, _ = bench.jitter(dataclasses.replace(CASE, pump_gain=0.7), tmp_path)
    assert seen == {"pump_gain": 1.0, "up": pytest.approx(210e-6, rel=1e-4), "band": HOME,
                    "codes": (bench.ICP_CODE, bench.RSEL_CODE)}
    assert band == HOME and vctrl == pytest.approx(0.9, abs=1e-3) and result == "result"
