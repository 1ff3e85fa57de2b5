# Model: the pump's current at the ramp's start

The per-period run moved VC by Icp(VC)·t/C_int with Icp read at the voltage where each
pulse began. Each pulse starts near the window's centre, where both paths are flattest,
so the model missed most of the pump's non-linearity: UP falls from 51.4 to 49.6 µA
between 0.32 and 0.50 V at tt, and DN from 52.0 to 48.8 µA between 0.32 and 0.14 V
(cp deck at ICP 20, scaled to k).

Fix: `Pump.ramp` integrates each path's measured Icp(VC) along its ramp. Between two
levels of the cp table the current is linear in VC, so it moves exponentially in time and
the ramp is solved in closed form segment by segment; beyond the table the current is
held flat. UP runs for its measured width and DN for M oscillator cycles. The table is
what the cp and bias benches measure at the corner, so a new pump or bias circuit reaches
the model without a change to it. A test checks the charge against the closed form of a
linear Icp(VC) to 1e-9.

The figures that move (loop model, `signoff sim signoff/pll.toml model --corner CORNER`,
with the measured offsets, now each at its own tap, which moved the linear sum by under
0.02 ps):

| corner | per-period jitter, worst settled fraction | worst fractional tone |
|---|---|---|
| tt | 2.70 → 3.03 ps | −32.1 → −29.7 dBc |
| ss | 3.33 → 4.36 ps | −30.6 → −29.5 dBc |
| ff | 2.42 → 2.57 ps | −30.9 → −31.4 dBc |

At ss the UP path falls from 47.6 µA at 0.32 V to 39.1 µA at 0.50 V, and the per-period
run now sits 1.4 ps above the linear sum (0.4 ps before). The jitter row misses at ss
with it (doc/attempts/jitter-1.md).

The first form of the integral called numpy for every segment and cost 68 µs a ramp,
which tripled the model's own run time (0.4 to 2.7 CPU minutes at tt). In plain floats
with `bisect` it costs 3.3 µs, gives the same VC to 1e-16 V, and the bench's figures came
out identical to the last digit at tt, ss and ff.
