# Loop decks at the cold corner

## What we saw
With the PVT bank in, the oscillator fit found a band at ff for the first time, and both
loop benches then stopped with "Timestep too small, cause unrecorded": the settling run
at 22.6 ns and lock10 at 1.93 ns, just after the first reference edge released the
divider. A 21.5 ns copy of the settling run had run through, so the stop was not at
start-up.

## Cause
Two known failures of the −40 °C corner. Nodes between two off devices all but float
there, as the operating points of the phase detector and the bias showed
(fdc-op-cold.md), and the fastest clock edges of the three corners need a step shorter
than 2 ps, as the divider fit and the oneshot bench showed on their clock inputs
(div-fit-timestep.md, fdc-oneshot-ff-timestep.md). We did not trace the node further.

## Fix, in part
Decks whose header sets a temperature below 0 °C add `rshunt=1e10` to their options, and
lock10 runs there with a 1.5 ps maximum step. On a copy of its deck, lock10 with the
shorter step went past 4 ns with and without the shunt. The shunt puts 40 pA on VC
against a pump current of about 50 µA. tt and ss keep their options.

The shunt does not cure the settling run: in the whole run at ff it moved the stop from
22.6 ns to 38.8 ns, still "cause unrecorded". That stop and its cure, gear integration for
the cold settling run, are in loop-ff-stop.md.
