# mercer-quad

mercer-quad is a 3.2 GHz integer-N LC charge-pump PLL on SKY130 at 1.8 V (+-5 %, -20 to 100 C).
It multiplies a 100 MHz reference (97.5 to 102.5 MHz) by 32 and hands four quadrature phases at 1.6 GHz to the quarter-rate samplers of a four-lane receiver, each phase driving 250 fF of lane spine.
A replica amplifier in the charge pump keeps UP and DN equal across the tuning window, and a flop clocked at 1.6 GHz retimes the divided clock, so the output phase against the reference is the same after every power-up and calibration.

```
 ref ─►┌─────┐up,dn┌────┐   ┌────┐vctrl┌─────────────┐3.2G┌──────────┐ I,Q ┌────────────┐ ph0 ph90 ph180 ph270
 fb ──►│ pfd │────►│ cp │──►│ lf │────►│ vco + coil  │───►│ cml_div2 │────►│ cml2cmos×6 │──► 4 × 250 fF spine
  ▲    └─────┘     └────┘   └────┘     └─────────────┘    └──────────┘     └─────┬──────┘
  │ 100 MHz  ┌───────────┐     ┌───────────┐ 800 MHz ┌───────────┐ 1.6 GHz (I)  │
  └──────────│ retime_ff │◄────│ tspc_cnt8 │◄────────│ tspc_div2 │◄─────────────┘
             └───────────┘     └───────────┘         └───────────┘
```

Every leaf block is a hand-written SPICE subcircuit of kit devices in `cells/`, with the reason for each size beside the device.
`cells/pll.sp` wires them with the coil model, the six converters and the spine loads.
The benches are plain ngspice decks in `benches/` and Python command benches in `mercer/bench/`.

## Results

All figures are from schematics with junction areas and estimated wire loads, in the sign-off run that `.ci/run` made on a clean clone of commit fada15d (`signoff run signoff/mercer_quad.toml`, 41 minutes in all on 8 cores), at the corners tt, ss_hot and ff_cold. The loop model is not built yet, so no figure comes from it.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| lowest frequency reached | at most 3.12 GHz | 3.054 GHz | ff_cold | vco |
| highest frequency reached | at least 3.28 GHz | 3.363 GHz | ss_hot | vco |
| overlap of adjacent bands | at least 0.333 step | 2.31 steps | ss_hot | vco |
| static phase error | at most 50 ps | 22.6 ps | ss_hot | pfdcp |
| static phase error, 10 mismatch samples | at most 50 ps | 29.9 ps | tt sample 5 | pfdcp |
| static phase error across the window | at most 25 ps | 17.4 ps | ff_cold | pfdcp |
| quadrature, 20 mismatch samples | at most 4 deg | 2.01 deg | tt sample 4 | quad |
| duty cycle, 20 mismatch samples | 47 to 53 % | 49.35 % | tt sample 1 | quad |
| quadrature, nominal | at most 4 deg | 0.31 deg | ss_hot | quad |
| duty cycle, nominal | 47 to 53 % | 49.41 % | ss_hot | quad |
| lock on transistors, typical | locked | locked | tt | loop |
| lock on transistors, every corner | locked | locked | all three | loop |
| oscillator cycles per divided cycle | 32 | 32 in all 22 cycles | all three | loop |

The model rows (lock time, bandwidth, peaking, jitter, spur, summed power, model agreement) and the logic rows are not measured yet and stand in `signoff/pending`.
The last line of that run is `SIGNOFF OPEN`, so the design is not signed off.

## Set-up and use

The machine needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command.
`signoff run` holds the project to the specification's locked rows, and only a run whose last line is `SIGNOFF PASS` is signed off.
Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

Two commands do the whole set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | creates the Python environment, generates the sizing tables, and runs the vco, pfdcp, quad and loop benches at the typical corner, printing their figures |
| `make test` | runs the unit tests and then `signoff run signoff/mercer_quad.toml` at every corner, and prints `signoff/pending` |

`.ci/run` calls `make test`.
While working, one bench at one corner runs as `signoff sim signoff/mercer_quad.toml loop --corner tt`.

## Documents

- `doc/datasheet.rst` gives every figure with its source run.
- `doc/design_review.rst` keeps the faults found in the plan and the test that covers each.
- `doc/notes/` holds one short note for each design failure met, with its cause and fix.
- `tables/summary.md` summarises the gm/ID and delay tables that `tables/` generates from the kit.
