# One-shot: DN width and CKADC placement

## What we saw
- With a kit INVx2 driving DN, the pulse was 5.985-5.987 DCO periods in the oneshot
  bench at tt, outside 6 +- 0.01.
- With four delay inverters and 1 fF loads in the CKADC path, CKADC rose 187 ps after
  DIV. At 6 GHz DN rose 173 ps after DIV, so the comparators would sample while the
  pump was already sinking.

## Cause
- The DN flip-flop's QN rises faster than it falls. After the inverter this takes about
  2.6 ps off the DN pulse.
- The delay line was sized before the phase detector's UP timing was known. After
  the phase detector fix (fdc-pd-reset-path.md), UP falls 90 ps after DIV.

## Fix
- DN is driven by an inverter of our own, 4 fins up and 3 down. The slower fall makes up
  for the flip-flop. The pulse is 5.997 periods at 5.0625 and 6 GHz (tt).
- The delay line is two inverters with no added capacitance. CKADC now rises 149 ps
  after DIV and 60 ps after UP falls. At 6 GHz it is 19 ps ahead of DN. That margin
  depends on the divider's clock-to-DIV delay, which the bench takes as a kit
  flip-flop and an INVx2.

These figures were taken with kit flip-flops in the one-shot and in the phase detector.
Both are now built of our own static gates (fdc-oneshot-static-flops.md,
fdc-pd-op-reset-loop.md). From the transistor schematics at tt, UP now falls 43.5 ps
after DIV in the pd bench, and the oneshot bench gives d1 of 139.7 ps, CKADC 96.9 ps
after UP falls (50.0 ps with the kit-cell phase detector) and a DN pulse of
6.006 periods.
