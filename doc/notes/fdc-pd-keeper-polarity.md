# Phase detector: a keeper of the wrong polarity on the armed node

## What we saw
The first transistor-level atc_pd (edge cells with a dynamic armed node X) gave no UP
pulse in the pd bench at tt. X fell to 0.47 V as soon as REF rose, and UPN never fell.

## Cause
X was held by a weak inverter from the cell's own output node UPN. The armed state
(X = 1) and the state after a reset (X = 0) both have UPN = 1, so X is not a function of
UPN, and the keeper pulled the armed X low on every clock edge.

## Fix
X is now a static latch of its own: X = not(RESET or (V and CLK)), with V = not X. It is
1 while the clock is low, RESET clears it, and V holds it low until the clock falls, so
a cell sets at most once per clock-high phase. Only the output node keeps a weak
feedback inverter, whose state it does follow. The pd bench at tt then gave a reset
delay (UP width minus the REF-to-DIV delay) of 0.75 ps, with UP falling 36 ps after DIV (42 devices, 12 s in place of 46 s).

## Outcome
The draft, which had no operating point in the oneshot bench, stayed out of
ip/atc_pd.sp. The phase detector now uses a different own-gate cell, with RESET taken
from the slave nodes of its two cells (fdc-pd-op-reset-loop.md, fdc-pd-reset-pulse.md),
and its operating point at -40 °C needs a shunt conductance (fdc-op-cold.md).
