# agree, attempt 2

What changed: model/agree.py runs the model from the run's own start and over the run's
own edges. Its first divider edge trails its reference edge by the number of oscillator
cycles measured in the run (first_trail_cycles, 6.0 by construction in the model before),
and it runs as many reference edges from the step as the run has (81, where it ran 150),
so both take the settled phase as the mean of the same last 16 edges. The definition of
tau is unchanged and the same on both sides. The run is that of attempt 1.

Why: with B = 2, a first trail of 6.08 cycles at tt against the model's 6.00 moves the
second sample across a tap (the run read y = 0 where the model read y = −1), after which
the model led the run by about two periods. Over first trails of 5.9 to 6.2 cycles the
model's own tau at tt spans 32.7 to 41.1 ns. Over 150 edges the model's phase error
drifts from about 0.06 to 0.13 cycles between edge 30 and edge 150, so its settled value
was not that of the run's 81 edges.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
settling run, and the model fed with the run's oscillator fit, gains, k from the DN drop
and first trail:

| corner | first trail (cycles) | tau, run (ns) | tau, model (ns) | tau_err_pct |
|---|---|---|---|---|
| tt | 6.08 | 40.57 | 33.59 | +20.8 |
| ss | 6.27 | 55.55 | 45.97 | +20.9 |
| ff | 5.92 | 33.94 | 30.62 | +10.8 |

The row is met at ff and missed by 0.8 and 0.9 points at tt and ss. At ss the run and the model now
follow each other edge by edge to within about 0.05 cycles, and both settle
near 0.35 to 0.38 cycles, so tau rests on a fall of only 0.15 cycles, over which the
fine code's dither of a few hundredths of a cycle weighs.

Runs: `signoff sim signoff/pll.toml loop --corner tt` and `--corner ss` on this change. The
ff figure is the same analysis (bench/loop.py at this change) applied to the waves of the
ff run of attempt 1, whose transistor deck is the same.
