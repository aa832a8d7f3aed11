import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mercer import sim
from mercer.measure import crossings, read_vectors
from tables import report

INVERTER_WIDTHS = [0.42, 0.84, 1.68]
TSPC_WIDTH = 0.84
CLOCK_GHZ = 1.6
STOP_NS = 6.0
SETTLE_NS = 2.0
EXTENT = 0.29


def fet(name, drain, gate, source, kind, width, length=0.15):
    """One kit transistor with its junction areas."""
    body = "vss" if kind == "n" else "vdd"
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8 w={width:g} l={length:g} "
            f"ad={width * EXTENT:.4g} as={width * EXTENT:.4g} pd={2 * (width + EXTENT):.4g} ps={2 * (width + EXTENT):.4g}")


def inverter(name, output, gate, width):
    return [fet(f"{name}n", output, gate, "vss", "n", width), fet(f"{name}p", output, gate, "vdd", "p", 2 * width)]


def inverter_chain(tag, width):
    """Real-edge driver, device under test, four loads each loaded once more."""
    lines = inverter(f"drv{tag}", f"a{tag}", "clk", width)
    lines += inverter(f"dut{tag}", f"y{tag}", f"a{tag}", width)
    for load in range(4):
        lines += inverter(f"ld{tag}_{load}", f"z{tag}_{load}", f"y{tag}", width)
        lines += inverter(f"lz{tag}_{load}", f"w{tag}_{load}", f"z{tag}_{load}", width)
    return lines


def tspc(width):
    """Positive-edge TSPC flop wired as a divide-by-two, with an output inverter loaded by four of its size."""
    wide = 1.5 * width
    lines = [fet("t1", "t_n1", "t_d", "vdd", "p", wide), fet("t2", "t_a", "ck", "t_n1", "p", wide), fet("t3", "t_a", "t_d", "vss", "n", width),
             fet("t4", "t_b", "ck", "vdd", "p", wide), fet("t5", "t_b", "t_a", "t_n2", "n", width), fet("t6", "t_n2", "ck", "vss", "n", width),
             fet("t7", "t_d", "t_b", "vdd", "p", wide), fet("t8", "t_d", "ck", "t_n3", "n", width), fet("t9", "t_n3", "t_b", "vss", "n", width)]
    lines += inverter("tq", "q", "t_d", width)
    for load in range(4):
        lines += inverter(f"tl{load}", f"tz{load}", "q", width)
    return lines


def deck(vdd):
    period = 1 / CLOCK_GHZ
    lines = [f"vsup vdd 0 {vdd}", "vgnd vss 0 0",
             f"vclk src 0 pulse(0 {vdd} 0.1n 30p 30p {period / 2 - 0.03:.4f}n {period:.4f}n)",
             "rsrc src clk 200"]
    lines += inverter("ckb", "ckbar", "clk", 1.68) + inverter("ckd", "ck", "ckbar", 1.68)
    for index, width in enumerate(INVERTER_WIDTHS):
        lines += inverter_chain(str(index), width)
    lines += tspc(TSPC_WIDTH)
    nodes = [f"v(a{index}) v(y{index})" for index in range(len(INVERTER_WIDTHS))] + ["v(ck) v(q)"]
    lines += [".options method=trap", ".control", sim.WRDATA, f"tran 1p {STOP_NS}n", "wrdata delay.dat " + " ".join(nodes), "quit", ".endc"]
    return "\n".join(lines)


def delays(time, before, after, level):
    """Mean delay from each crossing of before to the next crossing of after, by output edge."""
    found = {}
    for edge, other in (("fall", "rise"), ("rise", "fall")):
        inputs, outputs = crossings(time, before, level, other), crossings(time, after, level, edge)
        gaps = [outputs[outputs > moment][0] - moment for moment in inputs if np.any(outputs > moment)]
        found[edge] = float(np.mean(gaps))
    return found


def clock_to_output(time, clock, output, level):
    rises = crossings(time, clock, level, "rise")
    found = {}
    for edge in ("rise", "fall"):
        outputs = crossings(time, output, level, edge)
        gaps = [moment - rises[rises < moment][-1] for moment in outputs if np.any(rises < moment)]
        found[edge] = float(np.mean(gaps))
    return found


def measure():
    corner = sim.corner()
    place = report.WORK / "delay"
    (place / "delay.dat").unlink(missing_ok=True)
    sim.run(deck(corner.vdd), "delay", place, title="inverter FO4 and TSPC clock-to-output delays", leaves=())
    names = [f"v({kind}{index})" for index in range(len(INVERTER_WIDTHS)) for kind in "ay"] + ["v(ck)", "v(q)"]
    vectors = read_vectors(place / "delay.dat", names)
    keep = vectors["time"] >= SETTLE_NS * 1e-9
    time = vectors["time"][keep]
    rows = []
    for index, width in enumerate(INVERTER_WIDTHS):
        found = delays(time, vectors[f"v(a{index})"][keep], vectors[f"v(y{index})"][keep], corner.vdd / 2)
        rows += [("inverter_fo4", width, edge, found[edge] * 1e12) for edge in ("rise", "fall")]
    found = clock_to_output(time, vectors["v(ck)"][keep], vectors["v(q)"][keep], corner.vdd / 2)
    rows += [("tspc_clk_to_q", TSPC_WIDTH, edge, found[edge] * 1e12) for edge in ("rise", "fall")]
    return rows


def main():
    report.typical()
    rows = measure()
    report.OUTPUT.mkdir(parents=True, exist_ok=True)
    lines = ["cell,wn_um,edge,delay_ps"] + [f"{cell},{width:g},{edge},{delay:.2f}" for cell, width, edge, delay in rows]
    (report.OUTPUT / "delay.csv").write_text("\n".join(lines) + "\n")
    table = ["| cell | Wn (um) | output edge | delay (ps) |", "|---|---|---|---|"]
    table += [f"| {cell} | {width:g} | {edge} | {delay:.1f} |" for cell, width, edge, delay in rows]
    report.write_section("delay", table)
    print(f"delay table written to {report.OUTPUT / 'delay.csv'}")


if __name__ == "__main__":
    main()
