# DCO bench: slow code edges inside the measurement window

The first stepped sweep at tt measured 3.0 % overlap between bands 0 and 1, where the
neighbouring bands gave about 15 %. The frequency trace of the run showed the step of the
fine code taking effect some 250 ps after its source edge, while the window of the new
point opened 150 ps after the edge and dropped one period. The first periods of the
window were still on their way to the new frequency, so the far end of each band read
high and the span short.

Cause: one INVx1 drove all 64 fine inputs, about 80 fF of wire and gate load, and its edge
took about 300 ps. Each code group of the stepped run shares one driver, and the fine
group is by far the largest.

Fix: a group of more than eight code inputs is driven by the kit's INVx4, which moves the
fine code in about 100 ps, inside the 150 ps that each window leaves for the code edge.
The per-period trace of a check run at tt (PV 1, band 0 to band 1 and back) is flat from
the first period that the window keeps.

A second fault showed in the same check. A point whose window held too few periods runs
again with a longer dwell, and the rerun took its time step from the stretched dwell, so
it ran at 4 ps and read 0.3 % low. The time step now always follows the guessed frequency
(60 steps a period at most), and the dwell alone is stretched. The dwell itself was
half a period short of what the window needs in the worst phase of the first edge, which
is what sent the point to the rerun.
