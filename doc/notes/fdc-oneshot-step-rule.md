# One-shot bench: a 3.3 ps step stops at tt

## What we saw
To cut the oneshot bench's run time we tried the maximum step of 50 steps a 6 GHz
cycle, 3.3 ps, in place of 2 ps. The sign-off schedule at tt (transistor schematic,
plain run without the window) stopped at 0.968 ns with "Timestep too small" on ck_a,
the node between the CKDCO source's 200 ohm and the first clock gate. The same deck with
2 ps ran through in 4.1 CPU-minutes.

## Cause
It is the stop that ff meets at 2 ps (fdc-oneshot-ff-timestep.md) and the divider fit
met on its own clock input (div-fit-timestep.md). The node's time constant is a fraction
of a picosecond, and the step control does not settle there with trap integration once
the largest step allows a long step across the clock edge.

## Fix
None taken. The bench keeps 2 ps at tt and ss and 1.5 ps at ff, and its run time was cut
by its schedule instead (block-sweeps.md).
