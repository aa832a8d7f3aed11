import inspect
import json
import tomllib
from pathlib import Path

import pytest

from mercer import ROOT
from mercer.bench import character, loop, model, noise, pfdcp, spur
from mercer.logic import loop_codes, registers
from model import loop as loop_model
from model.edges import Loop
from model.parameters import Parameters

CASE = Parameters.load(Path(__file__).parent / "cases" / "model_typical.json")


def table_resets():
    table = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
    fields = next(register["field"] for register in table["register"] if register["name"] == "LOOP")
    return {field["name"]: field["reset"] for field in fields}


# ONE SOURCE

def test_codes_are_the_register_table_resets():
    resets = table_resets()
    assert (loop_codes.ICP_CODE, loop_codes.RSEL_CODE) == (resets["icp"], resets["rsel"])
    assert (registers.FIELDS["LOOP"]["icp"]["reset"], registers.FIELDS["LOOP"]["rsel"]["reset"]) == \
        (resets["icp"], resets["rsel"])
    for module in (character, loop, model):
        assert (module.ICP_CODE, module.RSEL_CODE) == (resets["icp"], resets["rsel"]), module.__name__


@pytest.mark.parametrize("function", [spur.lock, spur.spur_dbc, noise.estimate, noise.jitter, model.loop_figures])
def test_bench_defaults_are_the_register_table_resets(function):
    resets = table_resets()
    parameters = inspect.signature(function).parameters
    assert (parameters["icp"].default, parameters["rsel"].default) == (resets["icp"], resets["rsel"])


def test_the_model_has_no_code_of_its_own():
    with pytest.raises(TypeError):
        Loop(CASE, band=27)
    with pytest.raises(TypeError):
        Loop(CASE, 27, 3)


# CODES WRITTEN INTO DECKS

def test_codes_are_written_into_the_pump_deck():
    text = character.deck.body(pfdcp.DECK)
    coded = character.with_code(character.with_code(text, "i", 5), "r", 6)
    lines = set(coded.split("\n"))
    assert {"vi2 i2 0 {vdd}", "vi1 i1 0 0", "vi0 i0 0 {vdd}"} <= lines
    assert {"vr2 r2 0 {vdd}", "vr1 r1 0 {vdd}", "vr0 r0 0 0"} <= lines
    assert len(coded.split("\n")) == len(text.split("\n"))


class _DeadSession:
    """An ngspice session that keeps each deck it is given and answers nothing."""

    bodies = []
    name = "gain"

    def __init__(self, body, *arguments, **keywords):
        self.bodies.append(body)

    def command(self, text):
        return ""

    def close(self):
        pass


@pytest.mark.parametrize("icp", [loop_codes.ICP_CODE, 6, 1])
def test_charge_gain_runs_the_pump_at_its_code_and_the_filter_at_the_loop_code(monkeypatch, tmp_path, icp):
    _DeadSession.bodies = []
    monkeypatch.setattr(character.sim, "Session", _DeadSession)
    with pytest.raises(character.sim.SimulationError):
        character.charge_gain(11e-12, 0.9, tmp_path, icp)
    lines = set(_DeadSession.bodies[0].split("\n"))
    for prefix, code in (("i", icp), ("r", loop_codes.RSEL_CODE)):
        for bit in range(3):
            assert f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" in lines


@pytest.mark.parametrize("icp", [loop_codes.ICP_CODE, 6, 1])
def test_the_static_phase_search_runs_the_pump_at_its_code(monkeypatch, tmp_path, icp):
    _DeadSession.bodies = []
    monkeypatch.setattr(pfdcp.sim, "Session", _DeadSession)
    monkeypatch.setattr(pfdcp.sim, "corner", lambda: character.sim.corners()["tt"])
    with pytest.raises(character.sim.SimulationError):
        pfdcp.static_phase_error([0.9], folder=tmp_path, gain=True, serial=True, code=icp)
    assert _DeadSession.bodies[0].split("\n")[-1] == pfdcp.code_params(icp, loop_codes.RSEL_CODE)


def test_the_loaded_deck_runs_the_filter_at_the_loop_code():
    lines = set(character.loaded_deck([(27, 0.9)]).split("\n"))
    for bit in range(3):
        assert f"vr{bit} r{bit} 0 {'{vdd}' if loop_codes.RSEL_CODE >> bit & 1 else 0}" in lines


def test_the_impedance_deck_runs_the_pump_at_the_loop_code(monkeypatch, tmp_path):
    texts = []
    monkeypatch.setattr(character.sim, "run", lambda text, *arguments, **keywords: texts.append(text))
    with pytest.raises(character.measure.MeasureError):
        character.filter_impedance(tmp_path, 27, 0.9, [loop_codes.RSEL_CODE])
    lines = set(texts[0].split("\n"))
    for bit in range(3):
        assert f"vi{bit} i{bit} 0 {'{vdd}' if loop_codes.ICP_CODE >> bit & 1 else 0}" in lines


@pytest.mark.parametrize("text, code", [("vi1 i1 0 {vdd}\nvi0 i0 0 0", 3), ("vi2 i2 0 0\nvi1 i1 0 0\nvi0 i0 0 0", 8),
                                        ("", 3)])
def test_a_deck_without_the_code_sources_or_a_wide_code_raises(text, code):
    with pytest.raises(ValueError):
        character.with_code(text, "i", code)


# LOOP-CODE TABLE

DATASHEET_RUN = Path(__file__).parent / "cases" / "datasheet_run" / "model"
BOUNDS = (2e6, 6e6, 2.5)
WINDOW = [0.5, 0.9, 1.3]
TEMPERATURES = {"tt": 27, "ss_hot": 100, "ff_cold": -20}


def typed_codes(gains, crossed=None, filters=None, corner="tt", dc=None):
    """A codes file of corner with the charge gain (A) at each point of WINDOW for each icp code of gains, at the
    corner's own temperature and at the other end (crossed, default the same), DC currents of 75 uA x (icp + 1) on
    the typed folders' grid unless dc gives them, and filter fits at the window's ends and middle, the same at each
    (filters gives {temperature label: {rsel: fit}} where it differs)."""
    own = f"{TEMPERATURES[corner]:g}"
    other = "100" if own == "-20" else "-20"
    crossed = crossed or gains
    typical = {code: [15e3 + 5e3 * code, 1.025e-11, 1e-12, 0.4e6, 4e6] for code in range(8)}
    filters = {where: typical | (filters or {}).get(where, {}) for where in (own, other)}
    icp = {}
    for code in gains:
        current = (dc or {}).get(code, 75e-6 * (code + 1))
        icp[str(code)] = {"pump_up_a": [current] * 3, "pump_dn_a": [current] * 3,
                          "charge_gain_a": {own: list(gains[code]), other: list(crossed[code])}}
    return {"corner": corner, "temperature": TEMPERATURES[corner], "vdd": 1.8,
            "commit": "0123456789abcdef0123456789abcdef01234567", "window_v": WINDOW, "pump_vctrl": [0.0, 0.9, 1.8],
            "icp": icp, "filter_vctrl_v": WINDOW,
            "filters": {where: {str(code): fit if isinstance(fit[0], list) else [list(fit)] * 3
                                for code, fit in fits.items()} for where, fits in filters.items()}}


def codes_of(contents):
    return loop_codes.Codes.from_dict(json.loads(json.dumps(contents)))


def sloped_case(slope_hz_v=55e6):
    """The typed tt folder's parameters with its bands at slope_hz_v, and a point at each end of the window."""
    import dataclasses

    from mercer.bench.model import Point

    parameters = Parameters.load(DATASHEET_RUN / "tt" / "character" / "parameters.json")
    band_hz = [[3.2e9 + slope_hz_v * (vctrl - 0.9) for vctrl in curve] for curve in parameters.band_vctrl]
    parameters = dataclasses.replace(parameters, band_hz=band_hz)
    return parameters, [Point("window low", 27, 0.5, 100e6, False), Point("window high", 27, 1.3, 100e6, False)]


RESET_GAIN = [262.5e-6] * 3  # 0.7 of the typed 375 uA at icp 4
CROSSED_FILTERS = {"-20": {code: [16e3 + 5e3 * code, 1.1e-11, 1.1e-12, 0.4e6, 4e6] for code in range(8)}}


def test_a_pair_takes_the_gain_measured_at_its_own_code_at_both_temperatures():
    parameters, points = sloped_case()
    codes = codes_of(typed_codes({2: [100e-6, 150e-6, 200e-6], 4: RESET_GAIN},
                                 crossed={2: [90e-6, 140e-6, 260e-6], 4: RESET_GAIN}, filters=CROSSED_FILTERS))
    found = loop_codes.pair(parameters, points, codes, 2, 6, BOUNDS)
    expected = [loop_model.figures(icp_a, 55e6, 32, r, c1, c2, 100e6) for icp_a, (r, c1, c2) in
                [(100e-6, (45e3, 1.025e-11, 1e-12)), (200e-6, (45e3, 1.025e-11, 1e-12)),
                 (90e-6, (46e3, 1.1e-11, 1.1e-12)), (260e-6, (46e3, 1.1e-11, 1.1e-12))]]
    bandwidths = [figures["bandwidth_hz"] for figures in expected]
    assert found["bandwidth_hz"] == pytest.approx((min(bandwidths), max(bandwidths)), rel=1e-9)
    assert found["margin_deg"] == pytest.approx(min(figures["phase_margin_deg"] for figures in expected), rel=1e-9)
    assert found["peaking_db"] == pytest.approx(max(figures["peaking_db"] for figures in expected), rel=1e-9)
    assert found["where"]["lowest"] == "band 27 at 0.500 V at -20 C"
    assert found["where"]["highest"] == "band 27 at 1.300 V at -20 C"


def test_each_point_takes_the_filter_fitted_at_its_own_vctrl():
    from mercer.bench.model import Point

    parameters, points = sloped_case()
    peaked = [[30e3, 1e-11, 1e-12, 0.5e6, 5e6], [60e3, 1.2e-11, 0.8e-12, 0.2e6, 6e6], [30e3, 1e-11, 1e-12, 0.5e6, 5e6]]
    codes = codes_of(typed_codes({4: RESET_GAIN}, filters={"27": {5: peaked}}))
    middle = Point("lock 100 MHz", 27, 0.7, 100e6, True)
    found = loop_codes.pair(parameters, [middle], codes, 4, 5, (0, 1e9, 100))
    own = loop_model.figures(262.5e-6, 55e6, 32, 45e3, 1.1e-11, 0.9e-12, 100e6)
    crossed = loop_model.figures(262.5e-6, 55e6, 32, 40e3, 1.025e-11, 1e-12, 100e6)
    assert found["bandwidth_hz"] == pytest.approx(sorted([own["bandwidth_hz"], crossed["bandwidth_hz"]]), rel=1e-9)
    assert codes.filter("27", 5, 1.3) == pytest.approx((30e3, 1e-11, 1e-12))
    with pytest.raises(loop_codes.LoopCodeError, match="outside the filter fits"):
        loop_codes.pair(parameters, [Point("lock 100 MHz", 27, 1.35, 100e6, True)], codes, 4, 5, BOUNDS)


def test_the_parameters_at_a_code_carry_its_own_charge_gain_unscaled():
    parameters, _ = sloped_case()
    codes = codes_of(typed_codes({2: [100e-6, 150e-6, 200e-6], 4: RESET_GAIN}))
    own = loop_codes.at_code(parameters, codes, 2)
    assert own.icp_code_measured == 2 and own.pump_scale(2) == 1
    for vctrl, gain in zip(WINDOW, [100e-6, 150e-6, 200e-6]):
        assert own.loop_current(vctrl, 2) == pytest.approx(gain, rel=1e-12)
    assert own.loop_current(0.7, 2) == pytest.approx(125e-6, rel=1e-12)


def test_a_pair_whose_code_was_not_measured_is_rejected_and_never_scaled():
    parameters, points = sloped_case()
    codes = codes_of(typed_codes({4: RESET_GAIN, 6: [370e-6] * 3}))
    assert loop_codes.pair(parameters, points, codes, 4, 4, BOUNDS)["meets"]
    found = loop_codes.pair(parameters, points, codes, 5, 4, BOUNDS)
    assert found["failure"] == "charge gain not measured at icp 5"
    assert not found["measured"] and not found["meets"] and not found["meets_margin"] and "bandwidth_hz" not in found
    assert loop_codes.cell(found) == "not judged: charge gain not measured at icp 5"
    with pytest.raises(loop_codes.Unmeasured):
        loop_codes.at_code(parameters, codes, 5)
    judged = loop_codes.table({"tt": (parameters, points, codes)}, BOUNDS)
    assert {key for key, corners in judged.items() if corners["tt"]["measured"]} == \
        {(icp, rsel) for icp in (4, 6) for rsel in range(8)}
    assert (5, 4) not in loop_codes.meeting(judged) and (4, 4) in loop_codes.meeting(judged)


@pytest.mark.parametrize("swap", [False, True])
def test_a_pair_takes_the_worst_point_and_temperature_in_either_order(swap):
    parameters, points = sloped_case()
    low, high = [120e-6, 200e-6, 240e-6], [160e-6, 230e-6, 300e-6]
    own, other = (high, low) if swap else (low, high)
    codes = codes_of(typed_codes({3: own, 4: RESET_GAIN}, crossed={3: other, 4: RESET_GAIN}))
    forward = loop_codes.pair(parameters, points, codes, 3, 5, BOUNDS)
    backward = loop_codes.pair(parameters, points[::-1], codes, 3, 5, BOUNDS)
    assert {key: value for key, value in forward.items() if key != "where"} == \
        {key: value for key, value in backward.items() if key != "where"}
    assert forward["where"]["lowest"] == ("band 27 at 0.500 V at -20 C" if swap else "band 27 at 0.500 V")
    r, c1, c2 = 40e3, 1.025e-11, 1e-12
    assert forward["bandwidth_hz"][0] == pytest.approx(
        loop_model.figures(120e-6, 55e6, 32, r, c1, c2, 100e6)["bandwidth_hz"], rel=1e-9)
    assert forward["bandwidth_hz"][1] == pytest.approx(
        loop_model.figures(300e-6, 55e6, 32, r, c1, c2, 100e6)["bandwidth_hz"], rel=1e-9)


def test_the_margin_tightens_each_row_by_five_percent():
    assert loop_codes.tightened(BOUNDS) == pytest.approx((2.1e6, 5.7e6, 2.375))


def test_a_pair_meets_with_margin_only_five_percent_inside_both_rows():
    parameters, points = sloped_case()
    codes = codes_of(typed_codes({4: RESET_GAIN}))
    found = loop_codes.pair(parameters, points, codes, 4, 4, BOUNDS)
    low, high = found["bandwidth_hz"]
    peaking = found["peaking_db"]
    assert found["meets"]
    for bounds, meets, with_margin in [((low / 1.03, high * 1.03, peaking / 0.97), True, False),
                                       ((low / 1.06, high * 1.03, peaking / 0.94), True, False),
                                       ((low / 1.06, high * 1.06, peaking / 0.97), True, False),
                                       ((low / 1.06, high * 1.06, peaking / 0.94), True, True),
                                       ((low * 1.01, 6e6, 2.5), False, False),
                                       ((2e6, high * 0.99, 2.5), False, False),
                                       ((2e6, 6e6, peaking * 0.99), False, False)]:
        judged = loop_codes.pair(parameters, points, codes, 4, 4, bounds)
        assert (judged["meets"], judged["meets_margin"]) == (meets, with_margin), bounds
    verdicts = {(4, 4): {"tt": found}, (4, 5): {"tt": found | {"meets_margin": False}},
                (4, 6): {"tt": found | {"meets": False, "meets_margin": False}}}
    assert loop_codes.supported(verdicts) == ({(4, 4)} if found["meets_margin"] else set())
    assert loop_codes.meeting(verdicts) == {(4, 4), (4, 5)}


def test_an_unstable_pair_fails_with_its_reason():
    parameters, points = sloped_case(slope_hz_v=2e9)
    codes = codes_of(typed_codes({4: RESET_GAIN, 7: [540e-6] * 3}))
    found = loop_codes.pair(parameters, points, codes, 7, 0, BOUNDS)
    assert not found["meets"] and found["measured"] and "band 27" in found["failure"]
    assert loop_codes.cell(found).startswith("no figure: ")
    assert (7, 0) not in loop_codes.supported({(7, 0): {"tt": found}})


def test_the_reset_pair_is_named_with_its_verdict():
    entry = {"meets": True, "meets_margin": True}
    found = {(loop_codes.ICP_CODE, loop_codes.RSEL_CODE): {"tt": entry, "ss_hot": entry, "ff_cold": entry}}
    assert loop_codes.reset_words(found).endswith("meets the loop rows with 5 % of margin at every corner")
    found[loop_codes.ICP_CODE, loop_codes.RSEL_CODE]["ss_hot"] = {"meets": True, "meets_margin": False}
    assert loop_codes.reset_words(found).endswith("meets the loop rows at every corner, but not with 5 % of margin")
    found[loop_codes.ICP_CODE, loop_codes.RSEL_CODE]["ff_cold"] = {"meets": False, "meets_margin": False}
    assert loop_codes.reset_words(found) == "the reset pair, icp 4 with rsel 4, misses the loop rows"


def test_points_come_from_the_bench_log_at_its_own_temperature():
    text = (DATASHEET_RUN / "tt" / "command.log").read_text()
    points = loop_codes.points_from_log(text, 100e6)
    assert [(point.name, point.band, point.vctrl, point.reference_hz, point.lock) for point in points] == [
        ("lock 97.5 MHz", 28, 0.7, 97.5e6, True), ("lock 100 MHz", 27, 0.9, 100e6, True),
        ("window low", 27, 0.5, 100e6, False), ("window high", 27, 1.3, 100e6, False)]
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.points_from_log(text.replace("(lock", "(locked"), 100e6)


def test_window_points_of_every_band_take_their_own_reference():
    text = ("# band 19 at 1.3000 V (window high 97.5 MHz): charge gain 0.700, Icp 260.0 uA\n"
            "# band 11 at 0.5000 V (window low 102.5 MHz): charge gain 0.700, Icp 260.0 uA\n"
            "# band 14 at 0.9000 V (lock 100 MHz): charge gain 0.700, Icp 260.0 uA\n")
    points = loop_codes.points_from_log(text, 100e6)
    assert [(point.name, point.band, point.reference_hz, point.lock) for point in points] == [
        ("window high 97.5 MHz", 19, 97.5e6, False), ("window low 102.5 MHz", 11, 102.5e6, False),
        ("lock 100 MHz", 14, 100e6, True)]


# MISSING AND GARBLED INPUTS

def garble(change):
    contents = typed_codes({4: RESET_GAIN, 5: [300e-6] * 3})
    change(contents)
    return contents


GARBLED = {
    "no filters": lambda codes: codes.pop("filters"),
    "no window": lambda codes: codes.pop("window_v"),
    "falling window": lambda codes: codes.update(window_v=[1.3, 0.9, 0.5]),
    "short gain list": lambda codes: codes["icp"]["5"]["charge_gain_a"]["27"].pop(),
    "negative gain": lambda codes: codes["icp"]["5"]["charge_gain_a"]["-20"].__setitem__(1, -1e-6),
    "gain not a number": lambda codes: codes["icp"]["5"]["charge_gain_a"]["27"].__setitem__(0, "high"),
    "infinite gain": lambda codes: codes["icp"]["5"]["charge_gain_a"]["27"].__setitem__(0, float("inf")),
    "gain at one temperature only": lambda codes: codes["icp"]["5"]["charge_gain_a"].pop("-20"),
    "short DC table": lambda codes: codes["icp"]["5"]["pump_dn_a"].pop(),
    "DC current the wrong way": lambda codes: codes["icp"]["5"]["pump_up_a"].__setitem__(0, -1e-6),
    "an rsel code without a filter": lambda codes: codes["filters"]["-20"].pop("7"),
    "a filter of four numbers": lambda codes: codes["filters"]["-20"]["3"].__setitem__(1, [1e3, 1e-11, 1e-12, 4e5]),
    "a filter missing a voltage": lambda codes: codes["filters"]["27"]["3"].pop(),
    "no filter at the corner's own temperature": lambda codes: codes["filters"].pop("27"),
    "no filter at the other end": lambda codes: codes["filters"].pop("-20"),
    "a filter at a temperature without gains": lambda codes: codes["filters"].update({"100": codes["filters"]["-20"]}),
    "falling filter voltages": lambda codes: codes.update(filter_vctrl_v=[1.3, 0.9, 0.5]),
    "an icp code of 8": lambda codes: codes["icp"].update({"8": codes["icp"]["5"]}),
    "no icp code": lambda codes: codes.update(icp={}),
    "no corner": lambda codes: codes.pop("corner"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_a_garbled_codes_file_fails(tmp_path, name):
    path = tmp_path / loop_codes.CODES_FILE
    path.write_text(json.dumps(garble(GARBLED[name])))
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_codes(tmp_path)


def test_a_missing_or_torn_codes_file_fails(tmp_path):
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_codes(tmp_path)
    (tmp_path / loop_codes.CODES_FILE).write_text('{"corner": "tt", "icp": {')
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_codes(tmp_path)
    (tmp_path / loop_codes.CODES_FILE).write_text(json.dumps(garble(lambda codes: None)))
    assert sorted(loop_codes.read_codes(tmp_path).gains) == [4, 5]


def write_codes(folder, contents):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / loop_codes.CODES_FILE).write_text(json.dumps(contents))
    return folder


@pytest.mark.parametrize("contents, words", [
    (typed_codes({4: RESET_GAIN}, corner="ss_hot"), "is of ss_hot"),
    (typed_codes({5: RESET_GAIN}), "did not measure icp 4"),
    (typed_codes({4: RESET_GAIN}, dc={4: 375e-6 * 1.02}), "not of one design"),
    (typed_codes({4: RESET_GAIN}) | {"pump_vctrl": [0.0, 0.8, 1.8]}, "other voltages")])
def test_a_codes_run_that_does_not_go_with_the_model_run_fails(tmp_path, contents, words):
    with pytest.raises(loop_codes.LoopCodeError, match=words):
        loop_codes.read_case(DATASHEET_RUN / "tt", write_codes(tmp_path / "codes", contents))


def test_a_model_folder_without_its_codes_fails():
    with pytest.raises(loop_codes.LoopCodeError, match="no codes bench folder"):
        loop_codes.read_case(DATASHEET_RUN / "tt")


def test_a_missing_or_garbled_source_fails(tmp_path):
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_case(tmp_path / "absent.json")
    (tmp_path / "torn.json").write_text('{"parameters": {"corner": "tt"}, "points": []}')
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.read_case(tmp_path / "torn.json")
    with pytest.raises(loop_codes.LoopCodeError):
        loop_codes.limits(tmp_path / "absent.toml")


def test_codes_in_words():
    assert loop_codes.codes_text([2, 3, 4, 6]) == "2 to 4 or 6"
    assert loop_codes.codes_text([1, 3, 5]) == "1, 3 or 5"
    assert loop_codes.describe({(4, 5), (4, 4), (3, 3), (4, 6)}) == "icp 3 with rsel 3; icp 4 with rsel 4 to 6"
    assert loop_codes.describe(set()) == "none"


# COMMAND

@pytest.fixture
def runs(tmp_path):
    """The typed model folders with a codes folder each, and a document with an empty generated block."""
    folders = []
    for corner in loop_codes.CORNERS:
        contents = typed_codes({4: RESET_GAIN, 5: [315e-6] * 3}, corner=corner)
        folders.append(write_codes(tmp_path / "codes" / corner, contents))
    document = tmp_path / "logic.rst"
    document.write_text(f"Loop codes\n\n.. {loop_codes.BEGIN}\n.. {loop_codes.END}\n\nAfter\n")
    models = [str(DATASHEET_RUN / corner) for corner in loop_codes.CORNERS]
    return models, [str(folder) for folder in folders], document


def test_the_command_writes_the_table_and_the_cases(runs, tmp_path, monkeypatch, capsys):
    models, codes, document = runs
    monkeypatch.setattr(loop_codes, "CASES", tmp_path / "cases")
    (tmp_path / "cases").mkdir()
    assert loop_codes.main(models + ["--codes", *codes, "--document", str(document), "--name", "typed runs",
                                     "--write-cases", "made by a test"]) == 0
    text = document.read_text()
    assert "codes bench on commit 0123456789abcdef0123456789abcdef01234567" in text and text.endswith("After\n")
    assert "not judged: charge gain not measured at icp 3" in text
    assert "supported (meets the loop rows with 5 % of margin at every corner): " in capsys.readouterr().out
    cases = loop_codes.read_cases([tmp_path / "cases" / f"loop_codes_{corner}.json" for corner in loop_codes.CORNERS])
    assert loop_codes.made_by(cases["ss_hot"][0]).startswith("model bench at ss_hot on commit ")
    rebuilt = loop_codes.rst_table(loop_codes.table(cases, loop_codes.limits()), loop_codes.CORNERS, "heading")
    assert "\n".join(rebuilt[1:]) in text


@pytest.mark.parametrize("drop", [0, 2])
def test_the_command_without_every_codes_folder_writes_nothing(runs, drop):
    models, codes, document = runs
    before = document.read_text()
    assert loop_codes.main(models + ["--codes", *(codes[:drop] + codes[drop + 1:]), "--document", str(document)]) == 1
    assert loop_codes.main(models + ["--document", str(document)]) == 1
    assert document.read_text() == before


def test_the_command_refuses_codes_run_in_the_wrong_order(runs):
    models, codes, document = runs
    before = document.read_text()
    assert loop_codes.main(models + ["--codes", codes[1], codes[0], codes[2], "--document", str(document)]) == 1
    assert document.read_text() == before


# SUPPORTED PAIRS

CASE_FILES = [Path(__file__).parent / "cases" / f"loop_codes_{name}.json" for name in loop_codes.CORNERS]


@pytest.fixture(scope="module")
def characterised():
    return loop_codes.table(loop_codes.read_cases(CASE_FILES), loop_codes.limits())


def test_the_supported_pairs_are_those_the_characterised_cases_meet_with_margin(characterised):
    assert loop_codes.supported(characterised) == loop_codes.SUPPORTED


def test_only_the_measured_codes_are_judged(characterised):
    from mercer.bench.codes import CANDIDATES

    for (icp, rsel), corners in characterised.items():
        for entry in corners.values():
            assert entry["measured"] == (icp in CANDIDATES), (icp, rsel)


def test_the_register_description_names_the_supported_pairs_and_the_reset_verdict(characterised):
    words = [loop_codes.describe(loop_codes.SUPPORTED), loop_codes.reset_words(characterised)]
    table = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
    fields = next(register["field"] for register in table["register"] if register["name"] == "LOOP")
    for field in fields:
        for word in words:
            assert word in field["about"], field["name"]
    header = (ROOT / "sw" / "pll_ctrl_regs.h").read_text()
    text = (ROOT / "doc" / "logic.rst").read_text()
    for word in words:
        assert word in header and word in text


def test_the_logic_document_holds_the_table_of_the_cases(characterised):
    text = (ROOT / "doc" / "logic.rst").read_text()
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if loop_codes.BEGIN in line)
    stop = next(index for index, line in enumerate(lines) if loop_codes.END in line)
    body = loop_codes.rst_table(characterised, loop_codes.CORNERS, "heading")
    assert lines[start + 1:stop + 1] == body[1:]
