# Model: hops preset from the table, not from code 32

The model preset fine code 32 after every hop, while the logic presets the entry's
settled code plus the drift since it was written. A settled code can lie anywhere that
re-centring leaves it, 4 to 60, and with the 62 MHz the table allows towards the nearer
rail the loop may have to step the band twice. The hop row therefore rested on the
easiest preset.

Fix: the hop study presets each code from 4 to 60 in steps of 4, with the preset error
that drives the code towards its nearer rail (both directions at 32), over the 10 % hops
up and down from N = 16.0 to 21.5, 384 hops a corner. The row's figure takes the
16-period (64 ns) mean of the frequency error, and the 32-period figure is printed beside
it for every hop.

Results (loop model, `signoff sim signoff/pll.toml model --corner CORNER`):

| corner | slowest, 16-period mean | slowest, 32-period mean | hops over 1 µs |
|---|---|---|---|
| tt | 0.788 µs | 0.800 µs | 0 |
| ss | 1.128 µs | 0.968 µs | 4 |
| ff | 1.028 µs | 1.052 µs | 1 |

Every hop over the limit is 4.4 to 4.0 GHz from a code near a rail: codes 4, 8, 56 and
60 at ss, code 60 at ff (by the 32-period mean too, 1.052 µs).
At 4.0 GHz the fine step is 1.01 MHz at ss and 1.06 MHz at ff, so 62 MHz is 58 to 61 codes against a band step of 54,
and the code needs two bands. Out of lock each band step is a restart one band over after
16 periods at the rail, with the integrator cleared, and the two restarts take most of
the time. The review measured 0.948 µs in the RTL for one such hop (32-period mean).

## Mend the logic needs

The rail restart (atc_seq's parameter RAIL_CYCLES, which gates atc_filter's reload)
should fire after 8 periods at the rail instead of 16. With the ss and ff models rebuilt
from the bench's printed figures (each reproduces the bench's slowest hop exactly) and the
twin's RAIL_CYCLES set to 8, the slowest of the 384 hops is 0.908 µs at ss and 0.840 µs
at ff by the 16-period mean (0.896 and 0.880 µs by 32), still with at most two band steps
and no wrap, and the cold starts at ss are unchanged (no wrap, 0.468 µs). tt was not
rerun, as it meets the row with one band step a hop. The change belongs
with the restart rule of DR-35 (count only periods with the ADC inside its window and the
watchdogs clear), and the twin in model/logic.py and the logic bench follow it. Until
then the model keeps 16 and the row stays pending.
