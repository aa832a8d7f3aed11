import pytest

from mercer import netlist

FINGER = "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.25"


def cell(*lines):
    return "\n".join([".subckt conv vdd vss ib tail"] + list(lines) + [".ends conv"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def parameters(parts):
    return {name: float(value) for name, value in (item.split("=") for item in parts[6:])}


def test_parallel_fingers_become_one_device():
    text = cell(f"X1 tail ib vss vss {FINGER}", f"X2 tail ib vss vss {FINGER}", f"X3 tail ib vss vss {FINGER}")
    [device] = devices(netlist.merge_fingers(text))
    assert device[1:6] == ["tail", "ib", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert parameters(device) == pytest.approx({"w": 15, "l": 0.25, "nf": 3, "ad": 2.175, "as": 4.35, "pd": 15.87,
                                               "ps": 31.74})


def test_swapped_finger_brings_its_areas_to_the_right_terminal():
    drain_first = "sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.25"
    text = cell(f"X1 tail ib vss vss {drain_first}", f"X2 vss ib tail vss {drain_first}")
    [device] = devices(netlist.merge_fingers(text))
    assert device[1] == "tail" and device[3] == "vss"
    assert parameters(device)["ad"] == pytest.approx(3) and parameters(device)["as"] == pytest.approx(3)
    assert parameters(device)["pd"] == pytest.approx(8) and parameters(device)["ps"] == pytest.approx(8)

    text = cell(f"X1 vss ib tail vss {drain_first}", f"X2 vss ib tail vss {drain_first}")
    [device] = devices(netlist.merge_fingers(text))
    assert device[1] == "vss" and parameters(device)["ad"] == pytest.approx(2) and parameters(device)["as"] == pytest.approx(4)


def test_fingers_on_other_nets_or_sizes_stay_apart():
    text = cell(f"X1 tail ib vss vss {FINGER}", f"X2 tail vdd vss vss {FINGER}",
                f"X3 tail ib vss vss {FINGER.replace('l=0.25', 'l=0.15')}",
                f"X4 tail ib vss vss {FINGER.replace('w=5', 'w=2')}",
                f"X5 tail ib vss vss {FINGER.replace('nfet', 'pfet')}")
    assert len(devices(netlist.merge_fingers(text))) == 5


def test_other_elements_and_continuations_are_kept():
    text = cell("X1 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45", "+ ps=10.58 w=5 l=0.25",
                "X2 ib vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "Cw0 ib tail 1.2e-15")
    merged = netlist.merge_fingers(text)
    assert "X2 ib vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in merged and "Cw0 ib tail 1.2e-15" in merged
    assert parameters(devices(merged)[0])["ps"] == pytest.approx(10.58)
    assert merged.splitlines()[0] == ".subckt conv vdd vss ib tail" and merged.splitlines()[-1] == ".ends conv"


@pytest.mark.parametrize("text", [
    cell("X1 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.2 as=1.4 ps=10.5 w=5"),
    cell("X1 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.2 as=1.4 ps=10.5 w=five l=0.25"),
    cell("X1 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.2 as=1.4 ps=10.5 w=5 l=0.25 m=2"),
    cell("X1 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.2 as=1.4 ps=10.5 w=0 l=0.25"),
    ".subckt conv vdd vss\nX1 tail ib vss vss " + FINGER + "\n",
    "X1 tail ib vss vss " + FINGER + "\n",
    "+ w=5\n",
    "",
    "* an empty extraction\n",
    ".subckt conv vdd vss\nCw0 vdd vss 1e-15\n.ends conv\n",
])
def test_garbled_netlist_raises(text):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(text)
