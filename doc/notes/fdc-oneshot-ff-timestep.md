# Oneshot bench: "timestep too small" at ff

## What we saw
At ff the oneshot bench stopped at 2.12 ns with "Timestep too small" on ck_a, the node
between the clock source's 200 ohm resistor and the first clock gate. With 1 fF of wire
load added on that node it stopped again at 3.44 ns on the same node. tt and ss ran
through with a 2 ps maximum step.

## Cause
This is the failure that the divider fit met on its own clock input at ff
(div-fit-timestep.md). The node's time constant is a fraction of a picosecond, and with
trap integration and the fastest edges of the three corners the step control does not
settle there. We did not trace it further.

## Fix
The bench runs ff with a 1.5 ps maximum step, which also got the divider fit past that
point. A shortened ff deck with that step ran through the place where both stops had
been. tt and ss keep 2 ps, which keeps tt with its windowed second run inside the
bench's 20 minutes.
