import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mercer import sim
from mercer.measure import read_vectors
from tables import lookup, report

DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}
LENGTHS = [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH = 5.0
STEP = 0.01
QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth"]
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_ghz", "vth"]
TARGETS = [8, 12, 16]
OUTPUT = report.OUTPUT


def deck(device, vdd):
    """One DC sweep of the gate across every length, drain at vdd/2."""
    kind = DEVICES[device]
    source = "0" if kind == "n" else "s"
    lines = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d{index} g {source} {source} sky130_fd_pr__{device} w={WIDTH} l={length}")
        lines.append(f"vd{index} d{index} 0 {vdd / 2}")
    if kind == "n":
        lines.append("vg g 0 0")
    else:
        lines += [f"vs s 0 {vdd}", "vgate s g 0"]
    sweep = "vg" if kind == "n" else "vgate"
    probes = [probe(device, index, name) for index in range(len(LENGTHS)) for name in QUANTITIES]
    lines += [".control", sim.WRDATA, "save " + " ".join(probes), f"dc {sweep} 0 {vdd} {STEP}",
              "wrdata sweep.dat " + " ".join(probes), "quit", ".endc"]
    return "\n".join(lines)


def probe(device, index, name):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{name}]"


def rows(device, vectors):
    """Table rows from the swept vectors, read by name, one set of QUANTITIES per length."""
    vgs = vectors["v-sweep"]
    table = []
    for index, length in enumerate(LENGTHS):
        current, gm, gds, cgg, cgso, cgdo, cgbo, vth = (np.abs(vectors[probe(device, index, name)]) for name in QUANTITIES)
        capacitance = cgg + cgso + cgdo + cgbo
        for point in range(len(vgs)):
            if current[point] <= 0 or gds[point] <= 0 or capacitance[point] <= 0:
                continue
            table.append([length, vgs[point], current[point] / WIDTH, gm[point] / current[point], gm[point] / gds[point],
                          gm[point] / (2 * np.pi * capacitance[point]) / 1e9, vth[point]])
    return np.array(table)


def sweep(device):
    corner = sim.corner()
    place = report.WORK / "gmid"
    (place / "sweep.dat").unlink(missing_ok=True)
    sim.run(deck(device, corner.vdd), device, place, title=f"gm/ID sweep of {device}", leaves=())
    names = [probe(device, index, name) for index in range(len(LENGTHS)) for name in QUANTITIES]
    return rows(device, read_vectors(place / "sweep.dat", names, scale="v-sweep"))


def write(device, table):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{device}.csv"
    lines = [",".join(COLUMNS)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def summary():
    lines = ["| device | L (um) | gm/ID (1/V) | VGS (V) | ID/W (uA/um) | gm/gds | fT (GHz) |", "|---|---|---|---|---|---|---|"]
    for device in DEVICES:
        lookup.load.cache_clear()
        for length in LENGTHS:
            for target in TARGETS:
                try:
                    point = lookup.lookup(device, length, target)
                except lookup.TableError:
                    lines.append(f"| {device} | {length:g} | {target} | beyond the peak | | | |")
                    continue
                lines.append(f"| {device} | {length:g} | {target} | {point['vgs']:.3f} | {point['id_per_w'] * 1e6:.3g} | "
                             f"{point['gm_gds']:.3g} | {point['ft_ghz']:.3g} |")
    return lines


def main():
    report.typical()
    for device in DEVICES:
        write(device, sweep(device))
    report.write_section("gmid", summary())
    print(f"gm/ID tables written to {OUTPUT}")


if __name__ == "__main__":
    main()
