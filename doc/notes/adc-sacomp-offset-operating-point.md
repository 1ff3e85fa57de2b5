# sacomp_offset: an operating point that does not converge at ff

With the offsets measured at the ladder's lowest, middle and highest tap, the bench
stopped at ff in the clean-clone sign-off run on commit c034b13: seed 7 at the middle tap
(0.442 V) with +10 mV across the inputs gave "Timestep too small; initial timepoint:
trouble with node vdd", so the transient never started and the row had no value at ff.
The old bench, at one common mode of 0.42 V, had never met that draw at that bias.

Cause: ngspice's operating point with the latch's `.ic` and this seed's threshold shifts
does not converge. More gmin and source steps (`gminsteps=20 srcsteps=20`) did not help
(it then stopped on the clock's input node). The same deck started from the initial
conditions (`tran ... uic`) reads q = 0.735 V, qb = 0, a clean decision, because the
clock's first 0.3 ns low precharge the latch before the first rising edge.

Fix: a run whose operating point fails is run once more with `uic`, and the bench fails
as before if that run gives no reading too. Every other run still starts from the
operating point, so the tt figures are unchanged. `signoff sim signoff/pll.toml
sacomp_offset --corner ff` and `--corner ss` were run after the change (figures in the
review's DR-31 row).
