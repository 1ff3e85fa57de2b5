# DCO at the crossings

The dco bench was run once, outside CI, at the crossings of the specification's ranges:
ss at −40 °C (0.665 V, slow passives), ff at 125 °C and 0.665 V (fast passives), and the
passives against the transistors at the ss and ff corners. The runs were

```
signoff sim signoff/pll.toml dco --corner ss --at temp=-40
signoff sim signoff/pll.toml dco --corner ff --at temp=125 --at vdd=0.665
signoff sim signoff/pll.toml dco --corner ss --at cfac=0.9 --at rfac=0.85
signoff sim signoff/pll.toml dco --corner ff --at cfac=1.1 --at rfac=1.15
```

All figures are from the transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated
wire loads). fmin and fmax are taken over bands 4 to 59 of the PV setting that the bench's
calibration picks, and the drift runs the same codes at −40 and 125 °C at the crossing's
process and supply.

| figure | ss, −40 °C | ff, 125 °C, 0.665 V | ss, fast passives | ff, slow passives | limit |
|---|---|---|---|---|---|
| chosen PV | 2 | 1 | 2 | 0 | |
| fmin, bands 4-59 | 2.870 GHz | 3.338 GHz | 3.002 GHz | 2.592 GHz | ≤ 4.0 GHz |
| fmax, bands 4-59 | 7.544 GHz | 8.119 GHz | 7.087 GHz | 7.656 GHz | ≥ 6.0 GHz |
| least band overlap | 13.9 % | 12.7 % | 13.0 % | 13.3 % | ≥ 10 % |
| fine step at 6 GHz | 2.57 MHz | 2.09 MHz | 2.23 MHz | **3.04 MHz** | ≤ 2.8 MHz |
| spare below 4.0 GHz | 39.4 % | 19.8 % | 33.2 % | 54.3 % | |
| spare above 6.0 GHz | 25.7 % | 35.3 % | 18.1 % | 27.6 % | |
| drift, −40 to 125 °C | 13.3 % | 14.6 % | 13.4 % | 21.3 % | |
| spare less drift | 12.5 % | 5.2 % | 4.8 % | 6.3 % | ≥ 0 |

Every row holds at the temperature crossings and at ss with fast passives. At ff with
slow passives (cfac 1.1, rfac 1.15, −40 °C, 0.735 V) the fine step at 6 GHz is 3.04 MHz,
above the 2.8 MHz limit. This case is not mended.

## Fine step at ff with slow passives

The fine step at 6 GHz is f² times the period that one fine unit adds, and that period is
the unit's capacitance over the ring's drive. With ff devices the calibration picks PV 0,
the least drive, and cfac 1.1 makes every unit 22 % larger than at the ff corner itself,
where the step is 2.43 MHz. The band window also widens with cfac, so PV 0 still centres
best (27.6 % above 6.0 GHz, 54.3 % below 4.0 GHz) and no faster setting fits: PV 1
reaches only 3.95 GHz at band 59.

Cutting the fine capacitor alone cannot cure it, because the overlap (13 % at the corners)
would fall below 10 % before the step fell by 8 %. By our estimate, scaling the coarse and
fine capacitors down together by 10 % brings the step near 2.75 MHz, but band 59 then
runs about 6 % faster, and the fast-hot crossing has only 5.2 % of spare beyond its
drift below 4.0 GHz. A third PV bit, or a fine unit switched with PV so that it tracks
the drive, would keep both. Neither was tried.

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
