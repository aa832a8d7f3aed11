import importlib.util

import pytest

from mercer import ROOT
from mercer.logic import apb, registers

spec = importlib.util.spec_from_file_location("register_generator", ROOT / "scripts" / "registers.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

TABLE = """
block = "pll_ctrl"
address_bits = 4
data_bits = 8

[[register]]
name = "LOOP"
address = 2
about = "Loop settings"

[[register.field]]
name = "icp"
lsb = 0
width = 3
access = "rw"
reset = 3
about = "Pump current code"

[[register.field]]
name = "rsel"
lsb = 3
width = 3
access = "rw"
reset = 5
about = "Filter resistor code"
"""


def table(tmp_path, text=TABLE):
    path = tmp_path / "registers.toml"
    path.write_text(text)
    return generator.load(path)


# GENERATED FILES

def test_committed_headers_match_the_table():
    assert generator.main(["--check"]) == 0


def test_headers_carry_positions_masks_and_resets(tmp_path):
    texts = generator.generate(table(tmp_path))
    assert "localparam logic [3:0] ADDR_LOOP = 4'd2;" in texts["svh"]
    assert "localparam int LOOP_RSEL_LSB = 3;" in texts["svh"]
    assert "localparam logic [2:0] LOOP_RSEL_RESET = 3'd5;" in texts["svh"]
    assert "localparam logic [2:0] LOOP_ICP_RESET = 3'd3;" in texts["svh"]
    assert "#define PLL_CTRL_LOOP_RSEL_RESET 0x5u" in texts["c"]
    assert "#define PLL_CTRL_LOOP_RSEL_MASK 0x38u" in texts["c"]
    assert "#define PLL_CTRL_LOOP_ICP_MASK 0x07u" in texts["c"]
    assert '"rsel": {"lsb": 3, "width": 3' in texts["python"]
    assert all(generator.NOTICE in text for text in texts.values())


def test_the_c_header_carries_each_field_description(tmp_path):
    text = generator.generate(table(tmp_path))["c"]
    assert "/* LOOP.rsel: Filter resistor code */\n#define PLL_CTRL_LOOP_RSEL_SHIFT 3u" in text
    with pytest.raises(generator.TableError, match="C comment"):
        table(tmp_path, TABLE.replace('"Filter resistor code"', '"Filter resistor code */ int x;"'))


def test_generated_module_follows_the_architecture():
    assert registers.ADDRESS == {"CTRL": 0, "BAND": 1, "LOOP": 2, "STATUS": 3, "BAND_FOUND": 4, "COUNT": 5}
    assert registers.FIELDS["LOOP"]["icp"]["reset"] == 4 and registers.FIELDS["LOOP"]["rsel"]["reset"] == 4
    assert registers.FIELDS["STATUS"]["lol"]["access"] == "w1c"


# FAULTY TABLES

@pytest.mark.parametrize("change, message", [
    (("lsb = 3", "lsb = 2"), "overlaps"),
    (("reset = 5\nabout = \"Filter", "reset = 9\nabout = \"Filter"), "wider than the field"),
    (("access = \"rw\"\nreset = 3\nabout = \"Pump", "access = \"rx\"\nreset = 3\nabout = \"Pump"), "access"),
    (("lsb = 3", "lsb = 6"), "does not fit"),
    (("address = 2", "address = 16"), "outside the address space"),
    (("name = \"icp\"\n", ""), "has no name"),
    (("[[register]]", "[[register"), "can't read"),
])
def test_faulty_tables_raise(tmp_path, change, message):
    with pytest.raises(generator.TableError, match=message):
        table(tmp_path, TABLE.replace(*change, 1))


def test_a_repeated_address_raises(tmp_path):
    twice = TABLE + TABLE.split("\n", 4)[4].replace('name = "LOOP"', 'name = "LOOP2"', 1)
    with pytest.raises(generator.TableError, match="repeats"):
        table(tmp_path, twice)


def test_a_missing_table_raises(tmp_path):
    with pytest.raises(generator.TableError):
        generator.load(tmp_path / "none.toml")


# FIELD PACKING

def test_fields_pack_and_unpack():
    word = apb.encode("LOOP", icp=4, rsel=2)
    assert word == 0x14
    assert apb.field("LOOP", "icp", word) == 4 and apb.field("LOOP", "rsel", word) == 2


def test_count_reads_signed():
    assert apb.field("COUNT", "value", 0xFD) == -3
    assert apb.field("COUNT", "value", 0x03) == 3
    assert apb.field("COUNT", "value", 0x80) == -128


def test_a_value_too_wide_raises():
    with pytest.raises(ValueError):
        apb.encode("LOOP", icp=8)
    with pytest.raises(KeyError):
        apb.encode("LOOP", gain=1)
