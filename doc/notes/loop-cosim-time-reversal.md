# Loop bench: time reversal in the Icarus shim

ngspice printed "Error: time reversal (t1->t0) in Icarus Shim VPI!" a few times in every
settling run (nine times in 46.5 ns), each time by less than 1 ps: the analog solver
rejected a time step after the logic's Icarus simulation, which cannot go back, had been
advanced to it. The runs went on to their end.

Some of these steps lie within a few picoseconds of a reference edge, which clocks the
filter. Whether the logic then acted on a value from the rejected step was not checked.
The loop bench lets exactly this message pass, so that a run is judged on its figures, and
fails on any other line that starts with "Error"; the open question stands in
signoff/pending (cosim_time_reversal).
