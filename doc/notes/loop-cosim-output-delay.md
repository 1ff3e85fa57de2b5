# Loop bench: outputs made inside the co-simulation

## What we saw
With the oscillator and divider moved into the logic's Icarus simulation, the logic now
makes outputs of its own (DIV, CKDCO) between its inputs. With the bridge's delay at
1 ps the run printed "time reversal in Icarus Shim VPI" nine times and "XSPICE time is
behind vtime" several times in its first 24 ns, each time after an analog step that had
already passed a new output was cut back. That run then stopped with "Timestep too
small" at 23.9 ns, a stop we did not examine further.

## Cause
d_cosim advances the co-simulation to the end of each analog step. An output that the
co-simulation makes inside that step is due before the step's end whenever the output
delay is shorter than the step, so the step must be cut back, and the co-simulation,
which cannot go back, is then ahead of the solver.

## Fix
The logic's d_cosim instance in the settling run has an output delay of 50 ps, above the
run's 40 ps maximum step, so every output is posted ahead of the solver and no step is
cut back. No such message has appeared in a settling run since. Every output, DIV and CKDCO among them, leaves 50 ps after the logic made it,
so their timing against each other is unchanged. The stand-in writes each oscillator edge
with the same 50 ps added, and the bench checks that every CKDCO edge reaching the
one-shot follows one of those edges by a single bridge and inverter delay.

A power-on pulse on the logic's reset (high from 70 to 150 ps, then low until release)
gives the asynchronous reset an edge at once. Without it the logic's outputs stayed
unknown until the first reference edge, and the bridges drove DIV and CKDCO at half the
supply until then.
