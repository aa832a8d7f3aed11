# Transistor run: a start that is already in lock

## What failed

The first transistor run started the whole deck from its operating point with a 0.2 V differential kick on the tank and a 29 ns pre-roll. Its plain run drifted -10.5 ps a cycle at tt and -20.3 ps at ff_cold. To see why, we ran the loop bench's transistor deck free for 150 ns at tt with pfd_en low and the first cut's start (band 27, vctrl preset to 0.906 V, schematic):

| Window | Oscillator | vctrl | Bank plate bias | Bottom plate of bit 5 |
|---|---|---|---|---|
| operating point | | 0.906 V | 0.999 V | 0.999 V |
| 10 to 15 ns | 3.1978 GHz | 0.951 V | 1.095 V | 1.230 V |
| 40 to 45 ns | 3.2010 GHz | 0.924 V | 1.077 V | 1.168 V |
| 140 to 145 ns | 3.2095 GHz | 0.912 V | 1.038 V | 1.076 V |

The oscillator was still rising by 0.06 MHz a nanosecond at 150 ns.

## Cause

The slow nodes of the oscillator and the divider are biased through resistors that carry no dc current (the tail gate filter, the bank plate bias and the bottom plates, the divider's clock bias, C1). Their operating point is therefore already their steady state. The start kicked them away from it through capacitors:

- The tank's common mode is about 0.9 V at the operating point and 1.15 V while oscillating. Through the bank capacitors the jump lifted the bottom plates by up to 0.25 V and the plate bias by 0.1 V, which then relax over more than 100 ns through 56 kohm and the plate divider.
- The vco tail node rises from 0.19 V to 0.55 V as the tank starts, and the tail device's gate capacitance lifted the filtered gate by 12 mV. That current error relaxes with the 56 ns filter.
- The varactors push 25 to 45 mV onto the C2 side of the filter as the tank grows. C2 then shares it with C1 through R, with a time constant near 25 ns.

## Fix

The loop bench now finds a start from which nothing moves:

- A 10 ns warm-up from the operating point gives the running tank common mode and tail voltage. It runs at the characterised lock point before the settling run, whose deck holds its tank at the same common mode.
- Each 15 ns pre-roll starts ta and tb 10 mV either side of the running common mode and the tail at its running voltage, so the growing tank kicks no bias. C1 is preset to the tuning voltage, and vctrl and the varactor wells lower by the push.
- The frequency over the pre-roll's last 10 ns sets the next tuning voltage by a secant against the mean vctrl there. The vctrl - C1 offset at time 0, extrapolated from the second half of the run, sets the next push by a second secant.
- The search stops when the oscillator is within 0.2 MHz of 3.2 GHz and the offset is under 5 mV. The two transistor runs then start from exactly that pre-roll's initial conditions, with the first reference edge on its first fb edge after 5 ns.

The loop bench (`signoff sim signoff/mercer_quad.toml loop --corner NAME`, schematic) then gives:

| Corner | Pre-rolls | Oscillator in the accepted pre-roll | Push | Plain run drift |
|---|---|---|---|---|
| tt | 5 | 3.20003 GHz | 32.2 mV | -0.05 ps a cycle |
| ss_hot | 3 | 3.20012 GHz | 22.1 mV | -0.16 ps a cycle |
| ff_cold | 3 | 3.20014 GHz | 39.8 mV | -0.89 ps a cycle |

## Band curves read after a kick

A bench that reads its frequency a few nanoseconds after a large kick sees the kicked plates and tail, and reads low. With band curves read that way the settling run settled at 0.906 V, while the transistor oscillator in steady state needed 0.658 V (band 27, tt). The plain run then drifted -1.0 ps a cycle towards the static phase error of the lower voltage. With curves read from the same quiet start, the settling run and the transistor oscillator agree within 12 mV (band 29, tt).
