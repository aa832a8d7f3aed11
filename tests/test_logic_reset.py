import shutil

import pytest

from mercer.logic import reset, run

UNRESET_BAND = "      band <= BAND_CODE_RESET;\n"


def copy_rtl(tmp_path):
    target = tmp_path / "rtl"
    shutil.copytree(run.RTL, target)
    return target


def test_every_output_is_known_after_reset(tmp_path):
    unknowns, cycles = reset.unknowns(tmp_path / "work")
    assert unknowns == 0
    assert cycles > 2000


def test_an_unreset_output_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    source = rtl / "pll_ctrl_ref.sv"
    text = source.read_text()
    assert text.count(UNRESET_BAND) == 1
    source.write_text(text.replace(UNRESET_BAND, ""))
    unknowns, _ = reset.unknowns(tmp_path / "work", rtl)
    # six band bits stay unknown from power-up until the first trial band
    assert unknowns >= 6 * 100


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "pll_ctrl.sv").write_text("module pll_ctrl (\n")
    with pytest.raises(run.BenchError, match="iverilog"):
        reset.unknowns(tmp_path / "work", rtl)


def test_parse_reads_the_count():
    assert reset.parse("reset_cycles = 2132\nreset_unknowns = 7\n") == (7, 2132)


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "reset_cycles = 10\nreset_unknowns = x\n",
                                  "reset_cycles = 0\nreset_unknowns = 0\n",
                                  "reset_cycles = 5\nreset_unknowns = 0\nreset_unknowns = 3\n"])
def test_parse_rejects_missing_or_garbled_counts(text):
    with pytest.raises(run.BenchError):
        reset.parse(text)
