# Comparator offsets at one common mode

The offset bench measured every seed with both inputs about 0.42 V, the middle of the
window, while the comparators sit on ladder taps from VRL + Δ/4 to VRL + 19Δ/4: 0.348 to
0.492 V at tt (VRL 0.340 V, Δ 32.0 mV from the model bench's bias run). The input pair's
overdrive, and with it the weight of each device's threshold shift, moves with the common
mode, so one common mode could not stand for the ends of the ladder.

Fix: `sacomp_offset` runs its 20 seeds at the lowest, middle and highest tap of the
corner's ladder and the row takes the largest of the three sigmas. The taps come from the
model bench's vrl_v and delta_mv at each corner, kept as a table in the bench. The model
bench measures each of its 19 comparators at its own tap.

At tt (`signoff sim signoff/pll.toml sacomp_offset --corner tt`, transistors):

| tap | common mode | sigma | mean | largest |
|---|---|---|---|---|
| lowest | 0.348 V | 3.43 mV | +0.13 mV | 9.73 mV |
| middle | 0.420 V | 3.46 mV | +0.36 mV | 9.41 mV |
| highest | 0.492 V | 3.61 mV | +0.73 mV | 8.98 mV |

One seed's offset moves by up to 3.1 mV between the ends of the ladder, and the sigma
grows by 4 % towards the top tap, still under the row's 4 mV.

To stay within its CPU budget the bench runs the full search (±40 mV, ten halvings) at
the middle tap only, and searches ±4 mV about that offset at the end taps with six
halvings (0.125 mV), falling back to the full search when the flip lies outside. Neither
search spends runs on checking the span's ends: a flip at an end fails the seed. The
bench took 3.5 CPU minutes at tt against 1.8 to 2.0 before.

A first try ran each seed's whole search in one ngspice process, with `alter` on the
input sources between transients, to save the start-up of each run. After a few
transients the operating point failed with NaN on every node, because each transient
started its operating point from the last one's state. A run is also not start-up bound
(about 0.5 s a decision either way), so the bench keeps one process a decision.
