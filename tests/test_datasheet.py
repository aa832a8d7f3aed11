import shutil
from pathlib import Path

import pytest

from mercer import datasheet
from mercer.logic import loop_codes

RUN = Path(__file__).parent / "cases" / "datasheet_run"


@pytest.fixture
def run(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def rows_of(text, first):
    """The cells of the list-table row that starts with first."""
    lines = text.split("\n")
    start = lines.index(f"   * - {first}")
    cells = [first]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


# KNOWN OUTPUT

def test_the_fixture_run_gives_its_typed_figures():
    text, readme = datasheet.build(RUN, "the fixture run")
    assert "commit 0123456, 89abcde" in text and "the fixture run" in text
    assert rows_of(text, "window low")[1:] == ["27", "0.500 V", "0.700", "262.5 uA", "55.0 MHz/V", "60.3 deg",
                                               "3.300 MHz", "1.30 dB"]
    assert "0.666" in text and "2.077 MHz" in text  # ss_hot's own window low
    assert "1.100 MHz" not in text and "40.0 deg" not in text  # the lines at the other temperature stay out
    assert rows_of(text, "bias") == ["bias", "0.799 ps", "0.625 ps"]
    assert rows_of(text, "total, rms") == ["total, rms", "0.980 ps", "0.800 ps"]
    assert "At ff_cold it is not computed." in text
    assert rows_of(text, "vco_core") == ["vco_core", "4.07 mW", "3.50 mW", "4.07 mW"]
    assert rows_of(text, "four spine converters")[1] == "13.81 mW"
    assert rows_of(text, "sum of the analog blocks") == ["sum of the analog blocks", "19.29 mW", "18.72 mW", "19.29 mW"]
    assert "reset release to lock at 97.5, 100 and 102.5 MHz" in text and "36.1, 35.0, 37.1 us" in text
    assert any("start error (DR-23) | at most 6 % | 17.168 % | tt | missed" in line for line in readme)
    assert rows_of(text, "Lowest frequency reached, lowest band, tuning window")[1:3] == ["vco", "at most 3.12 GHz"]


def test_mismatch_rows_say_where_their_samples_ran():
    text, _ = datasheet.build(RUN, "the fixture run")
    assert rows_of(text, "static_phase_error_mismatch")[2:] == ["3.1 to 21.43 over 3 samples", "not run", "not run"]
    assert rows_of(text, "static_phase_error_mismatch_slow")[2:] == ["not run", "18.2 to 32.93 over 2 samples",
                                                                      "not run"]
    assert rows_of(text, "loop_bandwidth")[2:] == ["3.084 to 5.091", "2.077 to 4.735", "3.165"]


def test_a_row_at_a_crossing_has_a_table_of_its_own():
    text, readme = datasheet.build(RUN, "the fixture run")
    assert rows_of(text, "slow_cold_peaking") == ["slow_cold_peaking", "dB", "ss_hot temp=-20.0", "1.434 to 2.437"]
    assert any("| 2.437 dB | ss_hot temp=-20.0 | met on the schematic |" in line for line in readme)


def test_a_crossing_that_no_row_names_fails(run):
    values = run / "values.csv"
    values.write_text(values.read_text() + "loop_bandwidth,ss_hot temp=-20.0,5.81,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(run, "the fixture run")


def test_the_loop_code_table_is_that_of_the_loop_code_cases():
    text, _ = datasheet.build(RUN, "the fixture run")
    found, made = datasheet.loop_code_table(loop_codes.limits(), loop_codes.CASES)
    body = loop_codes.rst_table(found, datasheet.CORNERS, "heading")
    assert "\n".join(body[2:-2]) in text and made in text
    for parameters, _, _ in loop_codes.read_cases().values():
        assert loop_codes.made_by(parameters) in made


def test_flow_figures_stand_beside_the_analog_total(run):
    text, _ = datasheet.build(run, "the fixture run")
    assert "not in this run" in text
    (run / "flow" / "tt").mkdir(parents=True)
    (run / "flow" / "tt" / "command.log").write_text("# commit: 0123456789abcdef0123456789abcdef01234567\n"
                                                     "logic_power_slow_mw = 1.89\nlogic_power_fast_mw = 2.75\n"
                                                     "logic_cell_area_um2 = 11989\nlogic_die_area_um2 = 25819.7\n")
    text, _ = datasheet.build(run, "the fixture run")
    assert "1.89 mW at the slow corner and 2.75 mW at the fast one, 11989 um2 of cells on a 25820 um2 die" in text and "not in this run" not in text


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("damage", [
    lambda run: (run / "model" / "ss_hot" / "command.log").unlink(),
    lambda run: (run / "values.csv").unlink(),
    lambda run: (run / "table.md").write_text("| Row | Limit |\n|---|---|\n| torn |\n"),
    lambda run: (run / "values.csv").write_text((run / "values.csv").read_text().replace("tt sample 2", "tt/2")),
    lambda run: (run / "values.csv").write_text((run / "values.csv").read_text().replace("ff_cold,3.0638", "fast,3.0638")),
    lambda run: (run / "values.csv").write_text((run / "values.csv").read_text().replace("temp=-20.0,2.437", "temp=cold,2.437")),
])
def test_a_missing_or_garbled_file_fails(run, damage):
    damage(run)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(run, "the fixture run")


@pytest.mark.parametrize("damage", [lambda cases: (cases / "loop_codes_ss_hot.json").unlink(),
                                    lambda cases: (cases / "loop_codes_tt.json").write_text('{"parameters": {')])
def test_missing_or_garbled_loop_code_cases_fail(tmp_path, monkeypatch, damage):
    shutil.copytree(loop_codes.CASES, tmp_path / "cases")
    damage(tmp_path / "cases")
    monkeypatch.setattr(loop_codes, "CASES", tmp_path / "cases")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(RUN, "the fixture run")


@pytest.mark.parametrize("old, new", [
    ("margin 60.3 deg", "margin sixty deg"),
    ("# commit: 0123456789abcdef0123456789abcdef01234567\n", ""),
    ("# commit: 0123456789abcdef0123456789abcdef01234567", "# commit: unknown (git rev-parse failed)"),
    ("# power of vco_core: 4.070 mW", "# power of vco_core: 9.070 mW"),
    ("# estimate, bias: 0.799 ps rms (66.5 % of the variance)\n", ""),
    ("lock_time_us = 37.12\n", ""),
    ("reset_width_ps = 210\n", "reset_width_ps = 210\nreset_width_ps = 211\n"),
    ("spur_dbc = -85\n", "spur_dbc = -85\n# random jitter estimate not computed at tt: a line that contradicts it\n"),
])
def test_a_garbled_model_log_fails(run, old, new):
    log = run / "model" / "tt" / "command.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(run, "the fixture run")


def test_a_given_commit_stands_in_and_says_so(run):
    log = run / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("# commit: 0123456789abcdef0123456789abcdef01234567\n", ""))
    text, _ = datasheet.build(run, "the fixture run", assumed="fedcba9")
    assert "fedcba9 (given when the datasheet was made, not printed by the run)" in text


def test_a_flow_log_without_its_figures_fails(run):
    (run / "flow" / "tt").mkdir(parents=True)
    (run / "flow" / "tt" / "command.log").write_text("# commit: 0123456789abcdef0123456789abcdef01234567\n"
                                                     "setup_slack_ns = 0.2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(run, "the fixture run")


@pytest.mark.parametrize("template", ["a\n.. generated:: results\n", "a\n.. generated:: unknown\n" + "".join(
    f".. generated:: {name}\n" for name in datasheet.SECTIONS)])
def test_a_template_that_misses_or_invents_a_section_fails(run, tmp_path, template):
    path = tmp_path / "template.rst"
    path.write_text(template)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(run, "the fixture run", template=path)


def test_a_row_that_no_configuration_names_fails(run):
    table = run / "table.md"
    table.write_text(table.read_text().replace("Lowest frequency reached", "Least frequency reached"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(run, "the fixture run")


def test_a_run_is_named_by_its_commits_by_default():
    text, _ = datasheet.build(RUN)
    assert f"the run in {RUN}, whose model benches ran on commit 0123456, 89abcde" in text


def test_a_failing_run_writes_no_file(run, tmp_path):
    (run / "model" / "ff_cold" / "command.log").unlink()
    out, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    readme.write_text("before\n<!-- results table, generated -->\n<!-- end of generated table -->\n")
    assert datasheet.main([str(run), "--out", str(out), "--readme", str(readme)]) == 1
    assert not out.exists() and "before" in readme.read_text() and "Row" not in readme.read_text()


def test_a_good_run_writes_both_files(tmp_path):
    out, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    readme.write_text("before\n<!-- results table, generated -->\n<!-- end of generated table -->\nafter\n")
    assert datasheet.main([str(RUN), "--name", "the fixture run", "--out", str(out), "--readme", str(readme)]) == 0
    assert out.read_text().startswith("mercer-quad datasheet\n")
    assert "| Row | Limit | Worst | Where | Status |" in readme.read_text() and readme.read_text().endswith("after\n")


def test_the_loop_codes_name_the_supported_pairs_and_the_reset_verdict():
    text, _ = datasheet.build(RUN, "the fixture run")
    found, _ = datasheet.loop_code_table(loop_codes.limits(), loop_codes.CASES)
    assert f"Supported pairs: {loop_codes.describe(loop_codes.SUPPORTED)}; {loop_codes.reset_words(found)}." in text
