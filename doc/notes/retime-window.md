# Retiming window of retime_ff

## What failed

In the first cut tspc_div2 drove the counter clock through two inverters from its x node. The counter data then reached retime_ff between 456 and 538 ps after the sampling clock edge at ss_hot, which left 87 ps from the late data edge to the next rising edge (divider bench, ss_hot, schematic, inverter-pair clock driver). The flop needs about 60 ps of setup, so almost nothing was left. At ff_cold the same path took 268 to 315 ps.

## Cause

The x node of a TSPC flop falls one stage after the clock (the third stage discharges at once when b stays high) but rises two stages after it (b must discharge first). With two inverters the counter clock rose on the slow edge of x, and the buffer added two more gate delays. The divided data path was about 100 ps longer than it had to be, and its spread over the corners grew with it.

## Fix

- The output of tspc_div2 is a single inverter on x, so the counter clock rises on the fast edge of x. The reset still holds x high, so q is low in reset and the first counter edge comes one 1.6 GHz cycle after the divider's first toggle, never within the reset release.
- The rising edge of the 1.6 GHz clock stays the sampling edge. The data now arrives in the middle of the 625 ps window at every corner (table below). The falling edge (the inverted clock) lies 312 ps after the rising edge, where the data still changes at ss_hot.
- The two first-stage pfets of retime_ff went from 1.0 to 1.5 um to cut the setup that a falling d needs.

The table gives the raw margins (data edge to clock edge, worst over both data edges) and what the flop needs, from the divider bench (schematic, cml2cmos clock driver).

| Corner | Setup margin (ps) | Setup needed (ps) | Hold margin (ps) | Hold needed (ps) |
|---|---|---|---|---|
| tt | 321 | 61 | 245 | 15 |
| ss_hot | 223 | 72 | 324 | 7 |
| ff_cold | 387 | 55 | 192 | 11 |
