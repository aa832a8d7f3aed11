# Feedback divider chain

The feedback divider takes the 1.6 GHz I clock from its cml2cmos converter down to the 100 MHz fb input of the PFD. It contains three cells, all of them TSPC logic of nfet_01v8 and pfet_01v8 at L = 0.15 um, on one supply.

| Cell | Clock | Function |
|---|---|---|
| tspc_div2 | 1.6 GHz | divide-by-two, q = inverse of the flop's x node |
| tspc_cnt8 | 800 MHz | four-stage self-correcting Johnson counter, q = q3 |
| retime_ff | 1.6 GHz | retimes the counter output on the rising clock edge |

## Design

We use the nine-transistor positive-edge TSPC flop. Its third-stage node x carries the inverse of the sampled input, so tspc_div2 feeds x straight back to its input. The reset of every flop cuts the precharge of the second stage (b) with a series pfet and pulls b low, which forces x high whatever the clock does.

- tspc_div2 drives its output from x through one inverter, so q rises on the fast edge of x, one stage after the clock. In reset q is low. After release the first rising clock edge that follows a low phase pulls x low and q high, and that is the counter's first clock edge.
- tspc_cnt8 has four flops, each followed by a minimum inverter that gives the state bit (q0 to q3). The reset state is 0000. The first flop computes (not q3) AND (q0 OR not q2) in its first stage, which equals not q3 in every counting state and returns every illegal state to the count (see the note on the Johnson reset). The output q is q3 through one inverter, high for four 800 MHz cycles and low for four.
- retime_ff is the same flop with an output inverter, clocked by the rising edge of the 1.6 GHz clock. The counter data reaches it near the middle of the 625 ps window at every corner, so fb rises one 1.6 GHz clock-to-q delay after a fixed clock edge, whatever the counter delay.

The whole chain divides by 16 from the 1.6 GHz clock. The first fb rising edge comes eight rising clock edges after the reset release at every corner, or nine when the release falls just before a clock edge (see below).

## Bench

`python -m mercer.bench.divider` runs four decks at the corner in MERCER_CORNER (or signoff's corner):

- the chain, clocked by the cml2cmos cell whose inputs are CML-level pulses (0.44 V, 40 ps edges) through 550 ohm, with rstb released at 3 ns and fb loaded by 5 fF of wire and two minimum inverters;
- one counter started in each of the eight illegal states through .ic, with reset held off;
- retime_ff alone with its data edge swept across one clock edge in 10 ps steps, for the setup and hold it needs;
- the chain again with the reset released at eight points across one clock period.

`measure(folder=None)` runs the first deck only and returns the chain figures (fb_delay_s in seconds, clk_per_fb as one count per fb cycle).

## Results

All figures are from the divider bench on the schematic (cells with junction areas and estimated wire loads). Margins run from the counter data edge to the sampling clock edge, worst over both data edges. The needed setup and hold come from the swept flop, where a capture counts as failed once its clock-to-q grows by 10 %.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clk_per_fb, each of six fb cycles | 16 | 16 | 16 |
| fb_duty_pct | 50.6 | 50.7 | 50.5 |
| fb_delay_ps (clock edge to fb rise) | 74 | 100 | 58 |
| fb_edge_ps (worst 10 to 90 %) | 59 | 74 | 50 |
| setup_margin_ps | 321 | 223 | 387 |
| setup_need_ps | 61 | 72 | 55 |
| hold_margin_ps | 245 | 324 | 192 |
| hold_need_ps | 15 | 7 | 11 |
| divider_power_mw | 0.19 | 0.18 | 0.21 |
| recovery_cycles (worst illegal state) | 4 | 4 | 4 |
| release_cycles_min, max | 8, 9 | 8, 9 | 8, 9 |

We also ran the bench once at two crossings of the corners, outside signoff: ss at 1.71 V and -20 C with high passives (ss_cold), and ff at 1.71 V and 100 C with low passives (ff_hot_low). Every fb cycle held 16 clock cycles in both.

| Figure | ss_cold | ff_hot_low |
|---|---|---|
| fb_duty_pct | 50.7 | 50.5 |
| fb_delay_ps | 94 | 74 |
| fb_edge_ps | 72 | 60 |
| setup_margin_ps, needed | 226, 85 | 336, 59 |
| hold_margin_ps, needed | 316, 8 | 235, 17 |
| divider_power_mw | 0.17 | 0.18 |
| recovery_cycles | 4 | 4 |

The bench clock is 1.6 GHz. At the top of the reference range (102.5 MHz, so 1.64 GHz) the period is 15 ps shorter. One run of the chain deck alone at 1.64 GHz and ss_hot gave 16 clock cycles in each fb cycle, 208 ps of setup margin and 325 ps of hold margin.

The chain draws about a seventh of its 1.4 mW budget, because every node is small and only tspc_div2 and retime_ff run at 1.6 GHz. The power of the cml2cmos converter is on its own supply and is not included.

## Reset release

The reset is asynchronous. When rstb rises shortly before a rising clock edge, b in tspc_div2 cannot precharge in time, that edge is skipped and the first fb edge comes nine clock edges after the release instead of eight (release_cycles_max). In the release sweep a release 62 ps before the edge gave nine and one 140 ps before it gave eight at tt (78 and 156 ps at ss_hot, 40 and 118 ps at ff_cold). Every fb edge still leaves retime_ff one clock-to-q delay after a rising edge of the same 1.6 GHz clock, so the phase of fb against the I clock is the same after every reset, and only the cycle in which the count starts moves.
