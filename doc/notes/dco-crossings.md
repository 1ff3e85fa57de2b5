# DCO at the crossings

The dco bench was run once, outside CI, at the two crossings of the specification's ranges
that move the ring furthest from its corner: ss at −40 °C (0.665 V, slow passives) and
ff at 125 °C and 0.665 V (fast passives). The runs were

```
signoff sim signoff/pll.toml dco --corner ss --at temp=-40
signoff sim signoff/pll.toml dco --corner ff --at temp=125 --at vdd=0.665
```

All figures are from the transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated
wire loads). fmin and fmax are taken over bands 4 to 59 of the PV setting that the bench's
calibration picks, and the drift runs the same codes at −40 and 125 °C at the crossing's
process and supply.

| figure | ss, −40 °C | ff, 125 °C, 0.665 V | limit |
|---|---|---|---|
| chosen PV | 2 | 1 | |
| fmin, bands 4-59 | 2.870 GHz | 3.338 GHz | ≤ 4.0 GHz |
| fmax, bands 4-59 | 7.544 GHz | 8.119 GHz | ≥ 6.0 GHz |
| least band overlap | 13.9 % | 12.7 % | ≥ 10 % |
| fine step at 6 GHz | 2.57 MHz | 2.09 MHz | ≤ 2.8 MHz |
| spare below 4.0 GHz | 39.4 % | 19.8 % | |
| spare above 6.0 GHz | 25.7 % | 35.3 % | |
| drift, −40 to 125 °C | 13.3 % | 14.6 % | |
| spare less drift | 12.5 % | 5.2 % | ≥ 0 |

Every row holds at both crossings.

## Miss on the way

With the small legs at 13 fins the fast-hot crossing took PV 1 and left 9.9 % below
4.0 GHz against a drift of 13.9 %, so spare_margin_pct read −4.1 %. The range, overlap and
fine-step rows held there. PV 0 reaches only 5.65 GHz at band 4 at that crossing, so the
step from PV 0 to PV 1 was too coarse for it. The small legs were cut to 10 fins, which
lowered PV 1 by about 6 % and moved tt's spare from 31 % to 24 % above 6.0 GHz, still
7.2 % above its drift (doc/notes/dco-pvt-legs.md).

The fine step at 6 GHz is largest where the chosen setting has the least spare above
6.0 GHz, because a slower setting adds more period per fine unit. That is the slow-cold
crossing (2.57 MHz) and tt (2.56 MHz), each about 25 % above 6.0 GHz, against the
limit of 2.8 MHz.
