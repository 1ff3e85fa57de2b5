# agree, attempt 3

What changed: the settling run is a pair. Two runs of the same start go side by side,
one with every reference edge from edge 2 on 100 ps late and one with them 100 ps early,
the early one stopping after its fit window (32 edges). Half the difference of their
phase errors is the loop's answer to the step alone, since the FDC's start, the preset's
frequency error and the pump's UP/DN mismatch move both runs alike and cancel. tau is a
least-squares fit of A exp(−t/tau) to that half difference over the first 30 reference
edges from the step, with the settled value held at 0, and its standard error comes from
the fit's covariance. The model (model/agree.py) runs the same pair from the run's
measured first trail, with the gains the logic held, k from the DN drop and the pump's
UP and DN currents over VC from the cp bench's deck at the corner, scaled to that k at
the window's centre, and is fitted the same way. The run now also closes the product's
loop (kp and ki from atc_gainnorm, doc/notes/loop-product-gains.md) and starts three
fine codes off the fitted code.

Before, tau was the time for one run's phase error to fall to 1/e of its value at the
step less the mean of its last 16 edges. The settled value was set by the first FDC
edge's trail and the preset, so the figure measured the start-up as much as the step:
over a ±0.7 MHz preset error and first trails of 5.9 to 6.3 cycles the model's own tau
at tt spanned 29.6 to 54.7 ns.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
settling pair at tt, behavioural oscillator and divider fitted at the corner (PV 1,
band 20, KDCO 1821 kHz, fine code 22 against the fitted 19), kp 82 and ki 15 as held by
the logic, k 0.955 from the DN drop, first trail 6.105 cycles in both runs, pump UP 2.97 %
below DN at the window's centre:

| corner | tau, run (ns) | tau, model (ns) | tau_err_pct | standard error (points) |
|---|---|---|---|---|
| tt | 34.64 ± 2.09 | 34.61 ± 2.19 | +0.10 | 8.7 |

On the tree that landed the product's loop, with the other corners (kp and ki 93 and 17
at ss, 89 and 17 at ff; pump UP 8.9 % and 1.2 % below DN):

| corner | tau, run (ns) | tau, model (ns) | tau_err_pct | standard error (points) |
|---|---|---|---|---|
| tt | 34.48 ± 2.13 | 34.61 ± 2.19 | −0.36 | 8.8 |
| ss | 33.21 ± 2.13 | 34.23 ± 2.18 | −2.98 | 8.8 |
| ff | 33.98 ± 2.22 | 33.91 ± 2.15 | +0.23 | 9.1 |

The row is met at every corner and reads the magnitude of the error.

The standard errors are those of the exponential fit. The response of the type-II loop
is not an exponential (it overshoots and has a slow tail), so they measure how well one
exponential describes 30 edges, which is alike for the run and the model, rather than
noise in the run.

Run: `signoff sim signoff/pll.toml loop --corner tt` on this change (51.2 minutes,
69.4 CPU-minutes with its fits, while other simulations shared the machine). ss and ff
followed with `signoff sim signoff/pll.toml loop --corner ss` and `--corner ff`.
