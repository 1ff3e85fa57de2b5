# Loop bench: run time

The closed loop on transistors does not fit 30 minutes at the typical corner, and neither,
so far, does the settling run with the behavioural oscillator and divider.

We timed the settling deck (behavioural oscillator and divider, every other block on
transistors) on the first 12 to 46 ns of its run, one ngspice thread each, at tt:

| deck | options | result |
|---|---|---|
| kit one-shot and PD | trap, default tolerances | 15 s a simulated ns; stopped at 19.3 ns, "timestep too small", at the first comparator decision |
| kit one-shot and PD | trap, reltol 1e-4, chgtol 1e-16 | over 50 minutes for 46.5 ns, every node saved; not finished |
| kit one-shot and PD | trap, chgtol 1e-16, trtol kept at 7 | 19 s a ns; stopped at 19.6 ns |
| kit one-shot and PD | gear, default or chgtol 1e-16 | stopped at 0.36 ns and at 19.9 ns |
| own static one-shot | trap, chgtol 1e-16, trtol kept at 7 | 46.5 ns in 9.5 minutes, 12 s a ns; finished |

Over a 12 ns window before the FDC starts, the deck took 242 s with every block, 240 s
without the ADC and 98 s without the one-shot and the phase detector
(fdc-oneshot-static-flops.md). Each BSIM-CMG device costs about 7 us an iteration, and the
kit cells bring their extracted parasitics.

The settling run needs some 90 reference periods after the FDC starts (about 16 to settle,
then the 64 that the frequency error is averaged over), so at 12 s a ns it takes over an
hour, which is more than its sign-off entry allows. Two things stand in the way of a
shorter run:
- The bias takes about 60 ns to settle from power-up (IBP, from a run of atc_bias and
  atc_cp alone), so a run that ramps its supply reaches the FDC's start with the pump at a
  fraction of its current and VC stuck at its preset for several periods.
- The whole deck has no DC operating point at full supply (ngspice's source stepping and
  transient fallback both fail), so the supply is ramped.

Fix so far: the run starts at full supply with `uic` from the DC operating point of the
bias block and the pump alone (PRE on, the corner's ICP code), which solves in a fraction
of a second; every other node starts at zero. In a 30 ns run at tt started this way, VC
swung between 0.20 and 0.42 V from the first period after the FDC started, the samples
read y = 0, -1, 0 and the divider edges trailed by 5.8, 5.1 and 7.0 DCO cycles, at about
20 s of CPU a simulated ns. The kit phase detector is the next cost to remove.

In the whole sign-off run of this tree (every bench at three corners on eight cores), the
settling run at tt stopped at 33.5 ns with "timestep too small", after four FDC periods
that behaved as above (trails of 5.1, 7.0 and 6.0 DCO cycles). Tighter tolerances
(reltol 1e-4) carry a run past such points but make it about three times slower.

## Now

The settling run fits its 85 minutes. We moved the oscillator, its buffer and the
divider into the logic's simulation (doc/notes/loop-two-cosim-simulators.md), so no
6 GHz node toggles in the analog solver, and CKDCO is bridged into the one-shot only
from the edge that ends a divider period until ten edges after it. Every FDC block runs
on our own gates (doc/notes/loop-newton-kit-cells.md). At tt the run now takes about
500 time points a reference period, some 60 % of them at the windowed CKDCO edges, and
1658 s for 330 ns (5.0 s a simulated ns) in `signoff sim` while other simulations ran on the machine.
A window from three edges before the divider edge cost 8 % more on a 40 ns deck with the
same figures, so it starts at the edge that ends the period. KLU saved 7 % on the same
deck and stays off, as it has reported singular matrices at the devices' internal nodes.
The default charge tolerance still stops the run in its first nanoseconds.
