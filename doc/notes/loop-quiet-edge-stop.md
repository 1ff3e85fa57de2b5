# Settling run: "timestep too small" at an edge after a quiet stretch

## What we saw
With the one-shot's counter in the logic's simulation (loop-oneshot-standin.md), the
settling run stopped with "Timestep too small; timestep = 5e-23: cause unrecorded" where
the deck with the transistor counter had run through:

| run | method, xtrtol, maximum step | stop | the edge |
|---|---|---|---|
| ss, + run of `signoff sim signoff/pll.toml loop --corner ss` | trap, 7, 40 ps | 280.055 ns | DN falling at the end of a count |
| ff, 40 ns copy | gear, 10, 40 ps | 16.053 ns | DN falling |
| ff, 40 ns copy, FIREB and DNQ from gates sized like the counter's outputs | gear, 10, 40 ps | 11.680 ns | DN falling |
| ff, 40 ns copy | trap, 10, 40 ps | 32.436 ns | DIV falling |

In each case the steps before the stop had grown to the 40 ps limit, were cut to 3 to 4
ps at the bridge's breakpoint, and doubled once or twice into the edge, after which
Newton failed at every step down to the minimum. At the stops in DN's fall DN was still
within 2 mV of VDD.

## Cause
The DNQ fall at the eighth DCO edge after the divider edge and the fall of DIV eleven
edges after its rise come after more than a nanosecond in which no edge reaches the
transistors. In the deck with the transistor counter, CKDCO's window ran through both, so
the step there was a few picoseconds, but now the history ahead of them is the maximum
step. The failure then is the one of loop-ff-stop.md: a step that grows across a fast
edge of a small node leaves a NaN iterate from which no shorter step recovers. We did not
find the node.

## Fix
The settling run's maximum step is 20 ps. The + run of the ss deck above ran through all
461.5 ns on trap at 20 ps, in 546.6 s of CPU (1.18 s a simulated ns) on a machine with
eight other runs. On gear it ran through 377 ns at 40 ps and 335 ns at 20 ps before we
stopped them. The edges of the 40 ns copies at 20 ps against 40 ps are in
loop-oneshot-standin.md.
