# Settling run at the low end: the start's phase offset outlasts the run

## What we saw
At N = 16.45 on gear (`make loops`, tt, the + run alone, fine code preset to the fitted
code 31, KDCO 1233 kHz, kp 122 and ki 23 held by the logic) the run went to its end, but
the loop had not settled. The mean frequency error over the last 64 periods was
+141 ppm, within the lock row, while its four 16-period windows read −175, +260, +279
and +200 ppm, and LOCK never rose. The least trail was 894 ps with no slip and VC stayed
between 0.18 and 0.45 V (transistor schematic of every FDC block, behavioural
oscillator and divider fitted at tt).

The phase error, counted from the reference edge before the step, jumped by the planted
step (+0.41 cycles at 4.11 GHz) and then fell steadily to −1.33 cycles by 45 cycles
after the step. It then crept back, still at about 0.004 cycles a period over the last
50 periods (about 240 ppm). The point at N = 23.55 on trap did the same with less:
+0.59 cycles at the step, −0.89 cycles at the bottom, and windows of −122, +122, +120 and
+175 ppm (LOCK rose at cycle 78 and held).

doc/lock_range_16.45_tt.png is that run's plot, as the bench drew it (commit 0d27358).
The frequency error fell to between −5600 and −7300 ppm in the first six periods after the step
as the proportional path pulled the phase down, and the integrator's charge from that
pull-in then decays slowly.

The earlier gear run at N = 16.45 with the fine code three codes off swung the phase by
1.4 cycles. With the fine code at the fitted code it still swings by 1.3 cycles, so the
preset is not what drives the swing.

## Cause
The loop starts away from the phase at which it settles. The first divider edge after
FDC-on trailed its reference edge by 4.54 oscillator cycles at N = 16.45, 5.82 at 23.55
and 6.11 at the sign-off point (N = 20.125). In the trap run at N = 16.45, before its stop,
the divider's edges settled between 5.1 and 7.2 cycles behind their reference edges,
about six on average. At the low end the loop must therefore pull in about 1.5 cycles of phase on top of the planted
step. A type-II loop takes up such an offset over the integrator's slow tail, whose time
constant is 8 kp/ki reference periods (about 42 here), so 97 cycles after the step the
phase is still moving. The model's cold starts from FDC-on near 4.1 GHz take up to
0.46 µs to come within 200 ppm, which is of the same order.

The first trail follows from the first period. The stand-in's first period after the
release counts Nint plus the release cycles of the divider fit, so the first edge trails
its reference edge by about Nint + release − N cycles plus the divider's delay:

| N | release cycles (divider fit) | Nint + release − N + delay | first trail in the run |
|---|---|---|---|
| 16.45 | 5 | 4.98 | 4.54 |
| 20.125 (sign-off) | 6 | 6.39 | 6.11 |
| 23.55 | 5 | 6.06 | 5.82 |

The remaining 0.2 to 0.4 cycles are the delays of the reference buffer and the bridges.
So at N = 16.45 the fraction takes 0.45 cycles off the start and the release a whole
cycle more. The release count is that of the divider's two-flop synchroniser. It comes
out at 5 or 6 depending on where the release falls in the clock cycle, which in the fit
changes with the clock period and in the chip with the oscillator's phase at the
reference edge. The product can therefore start up to about 1.5 cycles away from its
settled phase.

## Where it stands
Nothing is mended yet. A longer + run at the low end (about 160 cycles after the step)
would show whether the loop settles and LOCK rises. Alternatively the logic's first tail
could take α into account, which removes up to half a cycle of the offset but not the
synchroniser's cycle. Both wait, and the points stay pending (settle_range).
