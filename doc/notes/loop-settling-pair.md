# Settling run: a pair started off frequency, with the logic's LOCK

## What we saw
The settling run preset the fine code to the code of the stand-in's own table nearest
the target, within half a step (at most 143 ppm at tt). The model with kp = ki = 0
gives ±139 ppm over the last 64 periods from such a preset, so the lock rows passed with
the loop open. The lock row's 64-period mean could also hide a loop still swinging: a
run with the step at −100 ps met it at −20 ppm while its four 16-period windows read
+280, −158, −114 and −89 ppm.

## Fix
- The settling run writes a fine code three codes off the fitted code, towards the
  middle of the bank (22 against 19 at tt, 984 ppm slow on the stand-in's fit), inside the
  hop allowance. The lock rows are then met only by the loop's action.
- settle_top brings the logic's LOCK out through a bridge as a probe, as FDC_ON. The
  bench prints the reference cycle at which it rises, counted from the first edge that
  carries the step, and lock_held, 1 if it then holds to the end of the run. Row
  lock_held asks for 1 at every corner. The rise cycle has no row: the lock detector
  needs 64 periods inside its bound, so it cannot rise before about cycle 63, and
  nothing in the architecture bounds it from above within the run.
- The bench prints the mean frequency error of each 16-period window of the last 64
  periods and the largest magnitude among them (freq_err_16_ppm), judged by row
  lock_swing at 200 ppm beside the specification's 64-period row.
- The run is the + half of a pair (attempt agree-3) and runs 97 edges from the step,
  since the product's loop (kp 82, ki 15 at tt) is slower than the bench's own was; the
  lock rows judge its last 64.

## Figures
Transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads), settling pair
with behavioural oscillator and divider, `signoff sim signoff/pll.toml loop --corner C` on
the tree that landed it:

| figure | tt | ss | ff |
|---|---|---|---|
| fine code at the start, fitted code | 22, 19 | 31, 34 | 39, 42 |
| mean frequency error, last 64 periods | +127.2 ppm | −106.2 ppm | −85.2 ppm |
| 16-period windows, oldest first | +116.2, +185.1, +115.4, +92.1 ppm | −168.6, −149.0, −73.2, −34.2 ppm | −235.0, −51.9, −87.6, +33.7 ppm |
| worst 16-period window | 185.1 ppm | 168.6 ppm | 235.0 ppm |
| LOCK rises at cycle | 63 | 63 | 71 |
| LOCK held to the end | yes | yes | yes |
| least trail (both runs) | 814 ps | 796 ps | 803 ps |

An earlier run at tt, before the merge with the model's cold start, read +127.7 ppm and
windows of +118.3, +185.9, +114.7 and +92.1 ppm. The model on the same start (the run's
first trail, k and pump, fine code 984 ppm slow) gives windows of +147, +215, +79 and
+170 ppm for the + run at tt, a mean of +153 ppm. The integrator takes up the three codes
over the slow tail of the type-II loop, whose time constant is 8 kp/ki reference periods
(about 44 at tt), so the phase still rises by about 0.1 cycle over the last 64 periods in
the run and in the model. At ss the windows fall from first to last, and at ff the first
window still lies in that tail and misses the 16-period row (doc/attempts/lock_swing-1.md).
