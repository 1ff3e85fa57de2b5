# Loop wrappers: register set-up cut by the power-on pulse

## Failure

The loop wrappers now write entry 0 and a RUN command through the bus on a clock of their
own before the first reference edge (RUN from an entry, HOLD_CYCLES = START_CYCLES,
BIAS_CYCLES = 0, re-centring off). The first cut started the set-up at the first rise of
`rst_n`. The decks raise `rst_n` from 70 to 150 ps as a power-on pulse before the reset
proper, so the set-up began on registers that had never been reset and was cut short by
the pulse's fall, which reset them again.

## Fix

The set-up waits for a fall of `rst_n` and starts at every later rise, and a set-up still
running at the first reference edge stops the simulation. settle_tb runs settle_top with
the stand-in and a fixed ADC sequence: the divider release (1000 ps), FDC on and PRE low
(6107.223 ps) and the first twelve divider edges and counts are those of the wrapper
with a start input, and every analog-bound output has the same value at every time from
150 ps on. Before 150 ps both leave their outputs unknown.
