# lock_swing, attempt 2

What changed: the + run of the settling pair runs 113 reference edges after the +100 ps
step instead of 97, so the row's window (the last 64 periods, four means of 16) starts 50
edges after the step, past the tail of the three-code preset that attempt 1 found in its
first window at ff. The preset stays three codes off. The deck is the one with the
one-shot's counter in the logic's simulation (doc/notes/loop-oneshot-standin.md), which
made the 16 more edges cheap: about 64 ns of the + run, some 2 CPU-minutes at ff.

We did not run the other cure, a preset one code off. The fitted code is rounded from
where the target lies between the fit's points, so a preset one code off leaves an open
loop error of 0.5 to 1.5 fine steps, and half a step (160 to 180 ppm over the corners)
lies under the row's 200 ppm. The row could then be met with the loop open, against
the rule that only the loop's action meets it.

Figure, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads) with
the behavioural oscillator, divider and one-shot counter fitted at the corner, the
product's gains:

| corner | kp, ki held | fine start, fitted | 16-period windows, oldest first (ppm) | worst | 64-period mean | LOCK rises at cycle |
|---|---|---|---|---|---|---|
| tt | 78, 13 | 22, 19 | +139.8, +160.7, +97.4, +72.4 | 160.7 | +117.6 | 63 |
| ss | 88, 14 | 31, 34 | −134.7, −147.0, +3.8, −69.0 | 147.0 | −86.7 | 63 |
| ff | 84, 14 | 39, 42 | −94.5, −52.4, −10.4, −7.1 | 94.5 | −41.1 | 79 |

The row is met at every corner, at ff by 105 ppm. LOCK rises and holds at every corner.

Run: `signoff sim signoff/pll.toml loop --corner tt` (and `ss`, `ff`) on the tree that
took the counter's stand-in and the 113 edges, the cold run on gear at xtrtol 7, every
corner at a maximum step of 20 ps.
