# Loop bench: Newton fails at edges through kit cells

## What we saw
The settling run with the oscillator and divider inside the logic's simulation stopped
with "Timestep too small" twice, each time with the step cut down by eighths to 5e-23 s,
so Newton itself had failed. We saved every node up to the stop and ranked the nodes by
how far they moved in the last few steps:
- at 2.106 ns the first reference edge was switching the up flip-flop of atc_pd, a kit
  DFFASRHQNx1, and its extracted sub-nodes moved together from 0.71 V to -0.015 V;
- with that flip-flop replaced, the run stopped at 6.94 ns, on the first rising edge of
  CKDCO from the kit INVx1 that the bench put after the bridge, at the one-shot's clock
  inputs.

## Cause
A kit cell's netlist carries its extracted network of sub-ohm resistors and
atto-farad capacitors. An edge through it gives the solver a stiff cluster of nodes, and
with the bridge's 15 ps ramp behind it Newton does not converge within the step limit.
The one-shot and the comparators, built of our own gates, took the same edges without
trouble.

## Fix
- The bench drives every analog input from a bridge through an inverter of our own
  (`loop_gate` in bench/loop.py, three fins a side like INVx1, 0.15 fF on its output), and
  loads the comparator outputs with the same gate.
- The kit cells inside atc_pd, atc_cp and atc_bias are replaced by own static gates
  (the phase detector's in fdc-pd-op-reset-loop.md and fdc-pd-reset-pulse.md).

With both, the first 33.5 ns of the settling run at tt finished in 156 s of CPU, about
4.7 s a simulated ns, where the earlier deck took 12 to 20 s a ns and stopped.
