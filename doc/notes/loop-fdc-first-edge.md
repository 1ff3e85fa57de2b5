# Loop benches: the FDC's first divider edge left out

The lock10 run at tt in the whole sign-off run printed one slip and a least trail of
-1e6 ps, although every reference period of its waves held a divider edge 0.9 to 1.5 ns
after the reference edge.

Cause: the benches took the divider edges after FDC_ON rose. FDC_ON comes from a
flip-flop on the divider edge that starts the FDC, so it rises a little after that edge,
and the first FDC period was left without its divider edge. The count check started one
period late for the same reason, with y[n-1] = 0 paired to the wrong period.

Fix: the benches take the last divider edge at or before FDC_ON as the first FDC edge
(first_fdc_edge in bench/loop.py, with its own tests). Recomputed from that run's waves:
least trail 910 ps, no slip, no count error in ten periods, 106 % of the planted offset
removed.
