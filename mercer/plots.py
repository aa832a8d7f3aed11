import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import ROOT, measure
from .bench import loop, loop_measure

RUNS = ROOT / "build" / "signoff" / "mercer_quad" / "spec"
OUTPUT = ROOT / "doc" / "plots"


def tuning(bands_csv, corner, vdd):
    rows = list(csv.DictReader(Path(bands_csv).open()))
    if not rows:
        raise measure.MeasureError(f"{bands_csv} holds no band")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for code in sorted({int(row["code"]) for row in rows}):
        points = [(float(row["vctrl_v"]), float(row["frequency_hz"])) for row in rows if int(row["code"]) == code]
        axes.plot(*np.array(points).T * [[1], [1e-9]], color="tab:blue", linewidth=0.6)
    axes.axhspan(3.12, 3.28, color="tab:green", alpha=0.15, label="3.12 to 3.28 GHz")
    axes.set(xlabel="vctrl (V)", ylabel="frequency (GHz)", title=f"Band curves, 64 codes, {corner} (vco bench, schematic)",
             xlim=(vdd / 2 - 0.42, vdd / 2 + 0.42))
    axes.legend(loc="upper right")
    return figure


def settling(settle_txt, corner, vdd):
    vectors = measure.read_vectors(settle_txt, ["v(ref)", "v(fb)", "v(vctrl)"])
    moments = vectors["time"]
    reference = measure.crossings(moments, vectors["v(ref)"], vdd / 2)
    feedback = measure.crossings(moments, vectors["v(fb)"], vdd / 2)
    reference, feedback = loop_measure.pair_edges(reference, feedback, 1 / loop.REFERENCE)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=90)
    upper.plot(reference * 1e6, (feedback - reference) * 1e12, marker=".", markersize=2, linewidth=0.8)
    upper.set(ylabel="fb - ref (ps)", title=f"Settling run from a 1 ns error, {corner} (transistor pfd, cp, lf, bias)")
    lower.plot(moments * 1e6, vectors["v(vctrl)"], linewidth=0.6)
    lower.set(xlabel="time (us)", ylabel="vctrl (V)")
    return figure


def step(plain_txt, step_txt, corner):
    plain, stepped = (measure.read_vectors(path, ["v(vctrl)"]) for path in (plain_txt, step_txt))
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    common = np.linspace(max(plain["time"][0], stepped["time"][0]), min(plain["time"][-1], stepped["time"][-1]), 4000)
    difference = (np.interp(common, stepped["time"], stepped["v(vctrl)"])
                  - np.interp(common, plain["time"], plain["v(vctrl)"]))

    # Both runs carry tank ripple on vctrl whose phase drifts apart after the step, so the
    # difference is averaged over 2.5 ns (eight oscillator periods) to show the loop's own move.
    window = max(1, int(round(2.5e-9 / (common[1] - common[0]))))
    averaged = np.convolve(difference, np.ones(window) / window, mode="same")
    axes.plot(common * 1e9, difference * 1e3, linewidth=0.3, color="0.75", label="difference")
    axes.plot(common * 1e9, averaged * 1e3, linewidth=1.2, label="mean over 2.5 ns")
    axes.legend(loc="lower left")
    axes.set(xlabel="time (ns)", ylabel="vctrl, stepped - plain (mV)",
             title=f"Whole transistor loop, 50 ps reference step, {corner}")
    return figure


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet from a signoff run's folders.")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    loop_folder = arguments.runs / "loop" / arguments.corner
    made = {
        "tuning": tuning(arguments.runs / "vco" / arguments.corner / "bands.csv", arguments.corner, arguments.vdd),
        "settling": settling(loop_folder / "settle" / "settle.txt", arguments.corner, arguments.vdd),
        "step": step(loop_folder / "plain" / "tran.txt", loop_folder / "step" / "tran.txt", arguments.corner),
    }
    for name, figure in made.items():
        figure.tight_layout()
        figure.savefig(OUTPUT / f"{name}_{arguments.corner}.png")
        print(f"wrote {OUTPUT / f'{name}_{arguments.corner}.png'}")


if __name__ == "__main__":
    main()
