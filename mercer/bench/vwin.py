from .. import ROOT, sim
from . import deck

DECK = ROOT / "benches" / "vwin.sp"
FIGURES = ["above_on_v", "above_off_v", "below_off_v", "below_on_v", "above_on_err_mv", "above_off_err_mv",
           "below_off_err_mv", "below_on_err_mv", "worst_err_mv", "supply_ua", "power_uw", "input_na"]


def main():
    numbers = sim.values(deck.run(DECK, ["vwin"], "bias/vwin"))
    for name in FIGURES:
        sim.emit(name, numbers[name])


if __name__ == "__main__":
    main()
