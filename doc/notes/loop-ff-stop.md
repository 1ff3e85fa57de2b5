# Settling run at ff: "timestep too small" at fast edges through own gates

## What we saw
The settling run at ff stopped at 38.7768 ns with "Timestep too small; time =
3.87768e-08, timestep = 5e-23: cause unrecorded". The deck alone, rerun from the run
folder with its .spiceinit, stopped at the same instant, also with every node saved from
38.2 ns on and with `itl4=50`, so the stop is not the iteration limit.

At the stop the ADC clock had just risen (CKADC at 38.754 ns) and the tails of all 19
comparators were falling together, from 0.756 V to 0.32 V in the last 5 ps, with VC
kicked down by 17 mV. The kick was common to VC and the taps, and every comparator's
input was 3 to 39 mV from its tap, so no comparator was near balance. ngspice named no
node. At ff and −40 °C several stack and keeper nodes of our own gates sit up to 0.1 V
beyond the rails (xoneshot.xbnext.x at 0.81 V, xpd.xresetnand.x at −0.127 V, the
comparators' latch nodes at 0.85 V in precharge).

We bisected on copies of the deck run to 60 ns, with the clock pin of a set of
comparators tied to VSS in a copy of atc_adc:

| comparators clocked | method | result |
|---|---|---|
| none | trap | ran to 60 ns |
| 0 to 9 | trap | past 50 ns |
| 10 to 18 | trap | stopped at 25.70 ns, 23 ps after a rise of CKADC |
| 11 | trap | stopped at 27.20 ns |
| 18 | trap | stopped at 6.267 ns, in the phase detector's reset |
| all | gear | past 45.9 ns |
| 10 to 18 | gear | past 30.9 ns |
| 18 | gear | past 24.8 ns |

Before the stop with comparator 18 alone, the phase detector's RESETA and the up
flip-flop's keeper node alternated in sign from step to step, the ringing of the
trapezoidal rule on a node whose time constant is far below the step.

## Cause
Trapezoidal integration at fast edges through our own gates at −40 °C, where the edges
are fastest and the stack nodes all but float. The stop falls on whichever such edge
comes first (the comparators' decision in the whole deck, the phase detector's reset
with one comparator), which is why every change to the deck moved it and why the shunt
conductance only moved it from 22.6 ns to 38.8 ns (loop-cold-decks.md). No block was
changed.

## Fix
The settling run at −40 °C integrates with gear (`SETTLE_COLD_OPTIONS` in
bench/loop.py), which ran through every stop above. The shunt stays. lock10, tt and ss
keep the trapezoidal rule. Gear costs about half as much time again, 8.2 against 5.4 s a
simulated ns over the first 46 ns at ff.

The whole settling run at ff then ran to its end, 330 ns in 3512 s of ngspice while other
simulations ran on the machine (10.7 s a simulated ns), after 389 s of fits. From the
transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
`signoff sim signoff/pll.toml loop --corner ff`: frequency error −6.7 ppm over the last 64
of 81 reference periods, least trail 815 ps with no slip, VC between 0.205 and 0.473 V,
T_OC 5.997 to 5.998 periods. That is 65 minutes of the bench's 85, so the cold corner
leaves the settling run little room.
