# lock_swing, attempt 1

What changed: the row came with the settling run on the product's gains. The + run starts
three fine codes off the fitted code and runs 97 reference edges after the +100 ps step,
and the row takes the largest magnitude of the four 16-period means over the last 64.

Figure, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
behavioural oscillator and divider fitted at the corner:

| corner | kp, ki held | fine start, fitted | 16-period windows, oldest first (ppm) | worst | LOCK rises at cycle |
|---|---|---|---|---|---|
| tt | 82, 15 | 22, 19 | +116.2, +185.1, +115.4, +92.1 | 185.1 | 63 |
| ss | 93, 17 | 31, 34 | −168.6, −149.0, −73.2, −34.2 | 168.6 | 63 |
| ff | 89, 17 | 39, 42 | −235.0, −51.9, −87.6, +33.7 | 235.0 | 71 |

The windows fall from the first to the last at ss, and the first window at ff (edges 34
to 49 after the step) is still in the tail of the three-code preset: the integrator takes
the preset up with a time constant of about 8 kp/ki reference periods (44 at tt), which
the row's window starts less than one time constant after. The 64-period means (127.2,
106.2 and 85.2 ppm) meet the lock row.

The cure within the row's meaning is a longer + run, so that the window starts after the
tail: about 16 more edges (64 ns) a corner, 10 to 15 CPU-minutes a corner, which waits for
room in CI (signoff/pending, ci_budget).

Run: `signoff sim signoff/pll.toml loop --corner tt` (and `ss`, `ff`) on the tree that
landed the product's loop; the cold run with xtrtol 10.
