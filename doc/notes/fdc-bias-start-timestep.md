# Bias start: timestep too small on the reference input

## What we saw
The transient of bias_start stopped with "timestep too small, trouble with node refin"
at ss after 13 ns, with a maximum step of 40 ps. With 10 ps it ran. At ff it stopped at
the first time point. A scratch deck with the clock-phase gates driven
by one 8-fin inverter through 200 ohm failed the same way at tt after 1 ns with 20 ps
steps, and ran with 2 or 5 ps steps or with no step limit (ngspice then limits the step
to the print step).

## Cause
Not found. The failing node is always the reference's input, and the step collapses to
the solver's minimum a few picoseconds after an edge, so we take it for the Newton
failures after edges that the loop decks show (tool notes). At ff it is the cold
operating point (doc/notes/fdc-op-cold.md).

## Fix
bias_start steps at most 10 ps and tries again with 4 ps if ngspice still stops, and
sets `rshunt=1e10` like the other cold-corner decks. The bias and cp benches step at most
2 ps. Note that the settling run limits its step to 40 ps, and REF now clocks atc_bias's
phase gates there too.
