from .. import ROOT, sim
from . import deck

DECK = ROOT / "benches" / "lockwin.sp"
FIGURES = ["wide_long", "wide_short", "wide_dn_long", "wide_idle", "wide_both_short", "wide_both_long",
           "threshold_ns", "threshold_step_ns", "up_long_ns", "cell_uw"]


def main():
    numbers = sim.values(deck.run(DECK, ["lock_win"], "bias/lockwin"))
    missing = [name for name in FIGURES if name not in numbers]
    if missing:
        raise sim.SimulationError(f"lockwin: no figure {', '.join(missing)}")
    for name in FIGURES:
        sim.emit(name, numbers[name])

    # The bisection starts from a short pulse that must stay clear and a long one that must set.
    if not numbers["wide_short"] < 0.5 < numbers["wide_long"]:
        raise sim.SimulationError("lockwin: the 0.2 and 1 ns pulses do not bracket the threshold")


if __name__ == "__main__":
    main()
