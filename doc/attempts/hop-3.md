# hop, attempt 3

What changed: the model's hops preset a settled table code, 4 to 60 in steps of 4, with
the 62 MHz preset error in the direction that drives the code towards its nearer rail
(both directions at 32), instead of code 32 with either sign. The row's figure now takes
a 16-period (64 ns) mean of the frequency error; the 32-period figure is printed beside
it. The pump's current is integrated along each ramp (doc/notes/model-pump-ramp.md).

Figures (loop model, `signoff sim signoff/pll.toml model --corner CORNER`, 384 hops a
corner): 0.788 µs at tt, 1.128 µs at ss, 1.028 µs at ff (limit 1 µs). By the 32-period
mean 0.800, 0.968 and 1.052 µs. Four hops miss at ss and one at ff, all 4.4 to 4.0 GHz
from codes near a rail (4, 8, 56, 60 at ss, 60 at ff): there 62 MHz is 58 to 61 codes and
a band 54, so the loop restarts one band over twice, each after 16 periods at the rail.

Trial outside the product: the same ss and ff models (rebuilt from the bench's printed
figures) with the rail restart after 8 periods instead of 16 give 0.908 µs at ss and
0.840 µs at ff for the slowest of the 384 hops by the 16-period mean (0.896 and 0.880 µs
by 32), with at most two band steps and no wrap. The model's twin follows the logic, so the model keeps 16 until the
logic changes (doc/notes/model-hop-table-presets.md).
