# Divider: kit flip-flops made the bench too slow

## What failed

The first counter used nine kit DFFASRHQNx1 cells and about twenty kit gates. With the
kit's parasitic networks the deck ran 14 ns of transient in 686 s at tt (about 49 s per ns),
so the divider bench with its three passes would have taken over 25 minutes at each corner.

## Cause

Each kit flip-flop netlist carries a few hundred extracted resistors and capacitors, and the
simulator's time per step follows the node count, not the gate count.

## Fix

The counter is written at transistor level: transmission-gate master-slave flip-flops and
static gates, with estimated wire loads on every net. The whole divider is now about 360
devices and runs at about 13 s per ns at tt. Kit inverters remain only in the bench, where the
design rules put them.
