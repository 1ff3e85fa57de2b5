# ci_budget, attempt 1

What changed: the divider fitted at one modulus (D = 20), since its delay moves under
0.11 ps over D = 14..26, in one run instead of two; the model bench cut where it repeated
a shorter deck (doc/notes/model-bench-runtime.md). Tried and not taken, each on one bench
at one corner (doc/notes/loop-cpu-time.md): the settling run at ff on trap (it stops where
the 19 comparator tails fall from VDD together, doc/notes/loop-ff-stop.md), a maximum step
of 100 ps with the co-simulation delay at 120 ps (no saving, and the delay moves every
edge), a start at the blocks' idle state (no DC operating point, and the charge tolerance
is needed at the bridges' edges too), lock10 at 3 and 4 ps (stops in the divider's first
swallow).

Figure: the clean-clone CI run on commit cc0f4db took 93.1 minutes and 618 CPU-minutes on
8 cores (limit 75 minutes and 450 CPU-minutes), the settling run at ff 82 minutes (limit
45 a bench). The settling run cost 4.1, 5.0 and 9.6 s a simulated ns at tt, ss and ff
over its first 89.5 ns (target 3.8).

Run: `.ci/run` on a clean clone with an empty HOME, commit cc0f4db; the bench figures
from `signoff sim signoff/pll.toml loop --corner C --cycles 20`.
