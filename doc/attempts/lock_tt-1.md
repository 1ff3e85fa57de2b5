# lock_tt, attempt 1

What changed: first settling run: behavioural oscillator (d_osc fitted to five fine codes
of the transistor DCO at the band nearest the test point) and divider (Verilator model
fitted to the transistor divider's delay and release cycles), every other block on
transistors with the kit-cell phase detector and one-shot, logic through d_cosim, supply
ramped from zero.

Figure: none. The run stopped with "timestep too small" at 19.3 ns, at the first
comparator decision (default tolerances), or took over 50 minutes for 46.5 ns with
reltol 1e-4.

Run: the loop deck of `bench/loop.py loop` at tt, run by hand for 46.5 ns
(doc/notes/loop-runtime.md, doc/notes/loop-comparator-timestep.md).
