# ci_budget, attempt 3

What changed: the cold settling run on the trapezoidal rule, with the comparator's tail
precharge left out (on a side branch, not taken), so that the costliest corner would run
at trap's rate. The −100 ps partner ran its 137.5 ns on trap; the +100 ps run stopped at
70.70 ns in the phase detector's reset release, every Newton attempt of the next step
returning NaN. A stronger reset driver moved the stop to 22.56 ns, and a charge tolerance
of 1e-17 carried trap past it at more CPU than gear (doc/notes/loop-ff-stop.md, "The
product's loop on trap").

Figure, transistor schematic, copies of that run's decks, one ngspice thread, other runs
on the machine: the partner on trap 6.8 s a simulated ns against 10.2 on gear; the +100 ps
run on gear 10.5 s a ns to its end, on trap 7.6 to 8.6 s a ns up to its stop (target
3.8). Even a cure would leave the cold run near 7 s a ns.

Run: `signoff sim signoff/pll.toml loop --corner ff` on the side branch, then copies of
its decks with `/usr/bin/time ngspice -b`.
