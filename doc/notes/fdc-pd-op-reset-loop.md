# Phase detector: own-gate draft settles inside the reset loop

## What we saw
The first atc_pd of own gates copied the one-shot's static flip-flop with asynchronous
reset (atc_oneshot_dffr, D tied high, Q = NOR(S, R)), with a NAND and three inverters as
the reset delay and UP = Q(up) and not Q(div). In a copy of the pd bench at tt it gave a
reset delay of 4.2 ps and UP falling 47 ps after DIV. An `op` of atc_pd alone (tt, 0.7 V,
REF and DIV held by sources) found the cleared state with both inputs high. With both
inputs low it converged after dynamic gmin stepping, but to a point inside the reset
loop: Q(up) 0.60 V, Q(div) 0.35 V and RESET 0.34 V. At ss it gave 0.39, 0.39 and 0.34 V.

## Cause
With both clocks low the slaves are closed, and the reset path (Q, NAND, three
inverters, RESET, back to Q) is an odd ring closed by the two slave latches. The solver
starts every node at 0. In that cell the slave node S is 0 when the cell is set, so the
search began with both cells set, inside the ring, and gmin stepping ended on the ring's
balance point. Any circuit with latches has such points. What matters is where the
search starts.

## Fix
The cell (atc_pd_edge) now reads 0 in both storage nodes when cleared. A PMOS arms the
master to 1 while CK is low, the master keeper clears it under reset, MX = NOR(MB, R)
feeds the slave, and the slave node S is 1 once set. RESET comes from the two slave nodes
and clears them directly. A start with every node at 0 is then a consistent cleared state.

`op` of atc_pd alone now gives the cleared state at tt and ss with REF and DIV both high
and both low: UP, both Q and RESET within 0.1 mV of ground, the masters cleared with the
clocks high and armed with the clocks low. The new cell also takes one stage out of each
clock-to-UP path. In the pd bench (transistors with estimated wire loads) the reset delay
is 4.67, 6.94 and 3.16 ps and UP falls 43.5, 61.8 and 31.4 ps after DIV at tt, ss and ff.
With the kit cells these figures were 8.5, 12.5 and 6.2 ps and 90, 129 and 64 ps.
