# lock_tt, attempt 3

What changed: the run starts at full supply with `uic` from the DC operating point of the
bias block and the pump, solved alone at the corner.

Figure: none yet for the row. In 30 ns the FDC worked from its first period (VC between
0.20 and 0.42 V, y = 0, -1, 0, trails of 5.8, 5.1 and 7.0 DCO cycles), at about 20 s of CPU
a simulated ns, so the 360 ns that the row needs do not fit the bench's 42 minutes.

Run: the loop deck at tt, by hand, 30 ns; in the whole sign-off run the bench stopped at
33.5 ns with "timestep too small"
(doc/notes/loop-runtime.md).
