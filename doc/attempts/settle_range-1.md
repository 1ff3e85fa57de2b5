# settle_range, attempt 1: the range on the counter stand-in, 113 edges

## What changed
The settling run took the one-shot's counter into the behavioural stand-in (about three
times less CPU) and its + run grew from 97 to 113 reference edges after the step. We ran
`make loops JOBS=6` at tt on commit 294ad3984858: all six points side by side, each the
+100 ps run alone on gear at xtrtol 10, preset at its own fitted fine code. The start is
unchanged, so each point's first divider edge still falls where the stand-in's release
cycles put it (doc/notes/loop-range-start.md).

## Figures
Transistor schematic of the FDC's analog blocks, behavioural oscillator, divider and
one-shot counter fitted at tt (doc/loops_tt.md):

| N | 64-period / worst 16-period (ppm) | LOCK | least trail |
|---|---|---|---|
| 16.45 | +171.3 / 243.2 | never rises | 894 ps |
| 17.55 | +183.3 / 259.8 | never rises | 840 ps |
| 19.45 | +28.4 / 50.1 | cycle 63, holds | 783 ps |
| 20.55 | +48.5 / 83.2 | cycle 79, holds | 712 ps |
| 22.45 | −11.4 / 53.3 | cycle 63, holds | 652 ps |
| 23.55 | +107.4 / 172.9 | cycle 79, holds | 622 ps |

Each point took 14.1 to 14.7 CPU-minutes (fits and run), against about an hour before.

## Where it stands
Four of six points lock, and every point ran to its end. The two low points still carry
the swing of a start 1.0 to 1.6 cycles from the settled trail, and 16 more edges did not
let the integrator's slow tail settle: the worst window fell from 279 to 243 and 260 ppm.
The next attempt starts each point at the trail its fraction implies (the first divider
edge placed near the settled six cycles), so that the run measures the loop and not its
start.
