# One-shot: kit flip-flops set the loop's run time

The first one-shot counted six CKDCO periods with a chain of seven kit flip-flops
(DFFHQNx1 and DFFASRHQNx1), whose netlists carry their extracted parasitics. In the
settling run, a 12 ns window of the loop deck took 242 s with every block and 98 s with
the one-shot and the phase detector taken out; the ADC, idle before the FDC starts, cost
nothing measurable. The one-shot is clocked at the DCO rate, so it sets both the number
of time steps and most of the work in each.

Fix: own static master-slave flip-flops (transmission gates with clocked-inverter
keepers, so every node has a DC path) and a three-bit Johnson count that runs only while
DN is high and is cleared otherwise. The count's end state (c and not b) also ends the
two states outside the sequence, so a power-up state cannot hold DN. Both edges of DN
come from one flip-flop through the same inverters, and the output stage's pull-down is
sized so that the pulse is six periods at the port (6.005 periods at 5.0625 GHz at tt).
TSPC versions were tried first and dropped: their nodes have no DC path and the starting
point did not solve reliably (fdc-oneshot-tspc-dc.md).

The oneshot bench looked for DN's edges from a fixed 8.5 periods after start, where the
pulse of the first divider edge can still be ending with a slower DN path; it now takes
every edge from the second divider edge on.
