# jitter, attempt 1

What changed: the model takes the row's figure at the 99th percentile of 200 seeded
comparator-offset draws (nearest rank of the linear sum, then the per-period run at the
worst settled fraction), measures each comparator's offset at its own tap, and integrates
the pump's current along each ramp (doc/notes/model-offset-draws.md,
doc/notes/model-pump-ramp.md). No circuit changed.

Figures at ss (loop model, `signoff sim signoff/pll.toml model --corner ss`): 5.21 ps at the
99th-percentile draw (limit 5 ps), 4.60 ps at the median draw, 4.36 ps with the measured
offsets (3.33 ps before the ramp integral, Icp taken at each ramp's start). The linear sum
is 2.95 ps with the measured offsets and 3.27 ps at the 99th-percentile draw.

What it needs: the pump's UP current falls by 18 % between 0.32 and 0.50 V at ss, and the
per-period run rises by 1.0 ps when that is integrated. The pump and bias changes of DR-30
(drain regulator, shared cascode bias) change the table the model reads, and a
per-comparator offset trim (DR-31) would take the tail to the median. The row stays
pending until one lands and the model is rerun.
