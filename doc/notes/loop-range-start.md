# Settling run at the low end: the start's swing outlasts the run

## What we saw
At N = 16.45 on gear (`make loops`, tt, the + run alone, fine code preset to the fitted
code 31, KDCO 1233 kHz, kp 122 and ki 23 held by the logic) the run went to its end, but
the loop had not settled. The mean frequency error over the last 64 periods was
+141 ppm, within the lock row, while its four 16-period windows read −175, +260, +279
and +200 ppm, and LOCK never rose. The least trail was 894 ps with no slip and VC stayed
between 0.18 and 0.45 V (transistor schematic of every FDC block, behavioural
oscillator and divider fitted at tt). N = 17.55 on gear (fine code 39, KDCO 1409 kHz,
kp 106, ki 20) did the same: +130.3 ppm over 64 periods, windows of −252, +279, +278 and
+216 ppm, no LOCK, least trail 826 ps.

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

## What we know of the cause
The loop starts away from the trail at which it settles. At every point the divider's
edges end up about six oscillator cycles behind their reference edges (mean of the last
16 trails), but the first edge after FDC-on comes earlier, by up to 1.6 cycles at the
low end. The stand-in's first period counts Nint plus the release cycles of the divider
fit, and that count is 4, 5 or 6 by where the release falls in the fit's clock cycle:

| N | release cycles (divider fit) | first trail | settled trail | phase error, step and lowest | LOCK |
|---|---|---|---|---|---|
| 16.45 | 5 | 4.54 | 6.13 | +0.41, −1.33 | never rises |
| 17.55 | 4 | 5.18 | 6.09 | +0.44, −1.65 | never rises |
| 20.125 (sign-off) | 6 | 6.11 | | | cycle 63, holds |
| 22.45 | 6 | 6.29 | 5.98 | +0.56, 0.00 | cycle 63, holds |
| 23.55 | 5 | 5.82 | 6.03 | +0.59, −0.89 | cycle 78, holds |

N = 22.45 (gear), which starts within 0.3 cycles of its settled trail, settled with no
swing below its start: −6.8 ppm over 64 periods, worst window 58 ppm, LOCK at cycle 63.
The release count is that of the divider's two-flop synchroniser, so in the chip it
depends on the oscillator's phase at the reference edge, and the product can start a
cycle or more away from its settled trail. The swing does not follow the first trail
alone, though: N = 17.55 swings further than N = 16.45 from a smaller offset, and the
divider's modulus moves with the FDC's output, so the trail and the phase error are not
tied one to one. The integrator's slow tail, whose time constant is 8 kp/ki reference
periods (about 42 at every point here), then sets how long the run takes to settle. The
model's cold starts from FDC-on near 4.1 GHz take up to 0.46 µs to come within 200 ppm,
which is of the same order. We have not established more than this.

## Where it stands
Nothing is mended yet. A longer + run at the low end (about 160 cycles after the step)
would show whether the loop settles and LOCK rises, and the model run on the same start
(first trail, held gains, k) would show whether it predicts the swing. Both wait, and the
points stay pending (settle_range).
