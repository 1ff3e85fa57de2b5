# Bias and pump benches: a uic start that was not the steady state

The bias and cp benches start from the bias block's periodic steady state
(bench/bias_start.py), because the switched-capacitor reference has no DC operating
point. They first did so with `uic`, and two gaps in that start showed up in the first
runs at tt.

## Capacitors to the supply
### What we saw
The pump gave almost no current for the first 16 ns. At time zero IBP read 0.89 V and the
reference amplifier's output (REFG) 1.04 V, above the 0.7 V supply.

### Cause
Under `uic`, ngspice starts each capacitor at the difference of its nodes' `.ic` values,
and a node that is not listed counts as 0 V. CREFG and CIBP hang from VDD, and the supply
node was not listed, so both started 0.7 V too high once VDD was applied.

### Fix
`bias_start.settle()` returns `vdd` with the other nodes, and a bench lists its own supply
nodes as well. The loop decks' start from the operating point of the bias and pump has
the same gap, since its list holds no supply node.

## Device nodes that .ic cannot reach
### What we saw
With the supply listed, VRH, VRL and VMID still rose by 12 mV in the first nanosecond
and took some 20 ns to come back, and the bias supply drew 0.21 A at time zero. k read
0.872, 0.901 and 0.887 at ICP = 20, 16 and 24, measured at 10, 18 and 26 ns. Giving the
comparators their idle state in `.ic` changed none of this.

### Cause
Each BSIM-CMG instance has internal drain, source and thermal nodes. `.ic` cannot name
them (ngspice ignores them as non-existent nodes), so under `uic` they start at zero and
every device settles them in the first step. The charge lands on the divider's
capacitors, and the reference loop takes tens of nanoseconds to follow VQUARTER back.

### Fix
The benches list the same nodes in `.ic` but run the transient without `uic`. ngspice then
solves an operating point with the listed nodes held, which sets every internal node,
and starts from it. The first 6 ns of the bias bench then stay within 0.3 mV on VRH, VRL
and REFG. The loop decks must use `uic` and keep this disturbance for their first
reference periods.
