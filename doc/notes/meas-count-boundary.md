# Divider counts decided by rounding

## What happened

The first version of `counts` in the loop measurement took the boundary of each divider
period at the divider edge minus the caller's delay, and its test passed the divider's
exact delay (40 ps). The boundary then fell on the DCO edge that causes the divider edge,
and floating-point rounding put that edge in one period or the next. On the synthetic
ten-cycle run the count check reported three or four wrong periods where there were none.

## Cause

A count boundary placed exactly at, or within a picosecond of, a DCO edge has no defined
period. With a real divider the delay also moves by tens of picoseconds over supply,
corner and modulus, so a boundary near the nominal delay lands on both sides of the
causing edge.

## Fix

- `counts` fails when a DCO edge lies within a guard (1 ps by default) of a boundary, so
  an ambiguous placement stops the check instead of giving a figure.
- The delay is documented as a value a little below the divider's least delay. Any value
  between (actual delay - one DCO period) and the actual delay gives the same counts.
- A test spreads the divider delay over 20-60 ps and shows that a boundary at 10 ps gives
  the right counts and one at 42 ps does not.
