# DCO: temperature drift of a fixed code

The design review (DR-17) took the drift of a fixed code over −40 to 125 °C as at least
4 %. The transistor schematic drifts three to five times as much, and the ring
runs faster when cold at every corner and at 0.665 V.

| process, supply | PV | drift of band 4 (FT=0) or band 59 (FT=64), whichever is larger |
|---|---|---|
| tt, 0.70 V | 1 | 16.7 % |
| ss, 0.665 V | 3 | 12.6 % |
| ff, 0.735 V | 0 | 21.3 % |

Figures from the dco bench (schematic, ideal passives, estimated wire loads), which runs
both codes of the chosen PV at −40 and 125 °C with the corner's models, supply and
passives. The drift is the larger frequency over the smaller one, less one.

## Cause

At these supplies the ring runs above its temperature-inversion point: the drive falls
with mobility as the temperature rises faster than the lower threshold restores it. Of
the three, the least-driven setting (PV 0, chosen at ff) drifts most.

## Fix

A chip calibrated at one end of the range and locked while it moves to the other needs
that much spare beyond 4.0 and 6.0 GHz in bands 4 to 59, or the fine code reaches a rail
with no band left. An earlier sizing left 17.8 % below 4.0 GHz at tt against a drift of
15.6 % (doc/notes/dco-pvt-legs.md). The legs were resized so that each corner's chosen PV
centres 4.0 to 6.0 GHz in the window, and the dco bench prints spare_margin_pct, the
least spare less the drift, with its own row (at least 0).
