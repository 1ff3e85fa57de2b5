# ci_budget, attempt 4

What changed: the settling run took the one-shot's counter into the logic's simulation
with the oscillator and divider, fitted at the corner to the transistor one-shot and
driving its output stages on transistors, and ran 113 edges after the step at a 20 ps
maximum step (doc/notes/loop-oneshot-standin.md, loop-quiet-edge-stop.md). The block
benches were cut to the cases that set their rows, with the former sweeps kept as make
targets outside CI (doc/notes/block-bench-budget.md, block-sweeps.md). The model bench
shares its decks and brackets its offset search (doc/notes/model-bench-runtime.md), and
lock10's start was measured for what it costs (doc/notes/lock10-start.md).

Figure, the clean-clone run of `.ci/run` on commit 521426d with an empty HOME, 8 cores:
33.8 minutes in all, 32.8 in the spec check, 238.8 CPU-minutes by `make cpu-table`
(target 75 minutes and 450 CPU-minutes). The longest bench is lock10 at ff, 26.2 minutes
(limit 45). The settling pair took 1.19, 1.11 and 1.72 CPU-s a simulated ns at tt, ss and
ff (target 3.8).

| part | budget | CPU-minutes |
|---|---:|---:|
| lock10 | 190 | 86.7 |
| settling pair | 110 | 47.3 |
| model | 36 | 27.1 |
| block benches | 110 | 70.0 |
| logic and reset | 25 | 7.7 |
| spur, power, flow, four faults | 105 | not built, about 140 expected |

Every limit of the row is met by the run as it stands. The row stays pending because the
reference spur, power, the logic's flow and the four faults do not run yet. With their
estimates the parts sum to 379 CPU-minutes, about 52 minutes at this run's use of the
cores (7.3 of 8), so the budget is expected to hold, and it will be judged on the run
that carries them.

Run: `.ci/run` on a clean clone of commit 521426d (HOME empty), then
`python3 bench/cpu_table.py build/signoff/pll` in that clone.
