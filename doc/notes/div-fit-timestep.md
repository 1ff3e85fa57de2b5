# Divider fit: "timestep too small" on the clock input at ff

## What we saw
The settling run's divider fit (bench/fits.py: the transistor divider clocked at
5.03 GHz through 200 ohm and two kit inverters, 2 ps maximum step) stopped in its first
pass at 2.165 ns at ff with "Timestep too small" on node ckin_a, with both the sparse
solver and KLU. tt and ss ran through.

## Cause
With the default charge tolerance the truncation-error control cannot settle the clock
driver's edge at ff, where the edges are fastest. We did not trace it further.

## Fix
The fit runs with the loop deck's options, `.option method=trap chgtol=1e-16`. A 1 or
1.5 ps step, or gear integration, also got past that point. KLU is left out: it gave the
same figures and no reliable saving.

With that, the fit gave a delay from CKIN to DIV that moves by under 0.11 ps over
D = 14..26 at every corner (100.1 ps at tt, 138.7 ps at ss, 74.4 ps at ff, B = 11),
because DIV always comes from the same prescaler edge through one flop and two gates.
