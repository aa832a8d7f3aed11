from .. import ROOT, sim
from . import deck

DECK = ROOT / "benches" / "tail_start.sp"
LEAVES = ["bias", "coil", "vco", "lf", "cml_div2"]
FIGURES = ["tail_gate_final_v", "tail_gate_error_mv", "tail_gate_release_mv", "tank_swing_v"]


def main():
    numbers = sim.values(deck.run(DECK, LEAVES, "tailstart"))
    missing = [name for name in FIGURES if name not in numbers]
    if missing:
        raise sim.SimulationError(f"tailstart: no figure {', '.join(missing)}")
    for name in FIGURES:
        sim.emit(name, numbers[name])


if __name__ == "__main__":
    main()
