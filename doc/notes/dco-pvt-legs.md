# DCO: sizing the PVT bank

The PVT bank adds two legs to every ring stage. Each leg drives its ring node directly and
is switched at its gates: pass gates carry the stage input to the leg's gates when its PV
bit is set, and small devices hold the gates at the rails when it is clear. PV[0] enables
the smaller leg and PV[1] the larger. Calibration probes bands 4 and 59 at fine code 32
for every setting and keeps the one that maximises min(f(4)/6.0 GHz, 4.0 GHz/f(59)).

Five sizings missed before the present one. All figures below are from the transistor
schematic with the dco bench's stepped runs at fine code 32.

| sizing | tt, PV 3 / PV 0 at band 4 | ss, PV 3: band 4, band 59 | ff, PV 0: band 4, band 59 |
|---|---|---|---|
| 32-fin main, legs 16 and 32 at 2x Lmin, 7.5 fF pads | 1.48 | 5.02, 2.53 GHz | 8.13, 3.91 GHz |
| 20-fin main, legs 16 and 36 at Lmin, no pads, 64-fin header | 2.34 | 7.64, 3.36 GHz | 7.47, 2.97 GHz |
| as above, 128-fin header, 5 % larger bank capacitors | 2.52 | 8.41, 3.70 GHz | 7.63, 2.96 GHz |
| 21-fin main, legs 17 and 33 | 2.39 | not run | not run |
| 21-fin main, legs 13 and 25 | 2.15 | 7.55, 3.15 GHz | 8.09, 3.12 GHz |
| 21-fin main, legs 10 and 25 (present) | 2.10 | 7.39, 3.03 GHz | 8.12, 3.12 GHz |

## Cause

- An enabled leg loads the stage before it with its own gates. At 2x Lmin that load took
  back most of what the leg added in drive, and the fixed pads diluted the switched bank
  further, so PV 3 could not lift band 4 at ss to 6.0 GHz.
- With Lmin legs the 64-fin header starved PV 3 (0.6 mA at tt). Widening it to 128 fins
  raised PV 3 at ss by 10 % although the bank capacitors grew by 5 %.
- After that, PV 3 ran so fast at ss that band 59 stayed above 4.0 GHz by less than the
  drift, and with legs of 17 and 33 fins PV 1 at tt reached 18 % below 4.0 GHz but 41 %
  above 6.0 GHz. The legs were too strong for the corners to centre.
- With legs of 13 and 25 fins every row held at tt, ss and ff, but at the fast-hot
  crossing (ff, 125 °C, 0.665 V) PV 1 left 9.9 % below 4.0 GHz against a drift of 13.9 %,
  and PV 0 does not reach 6.0 GHz there. The step from PV 0 to PV 1 was too large for a
  corner that falls between them.

## Fix

The speed of each setting was fitted as f = D/(C + aD) in the enabled drive D at bands 4
and 59, and the main stage and the legs were sized so that ff centres on PV 0, tt and the
fast-hot crossing on PV 1, the slow-cold crossing on PV 2 and ss on PV 3:
- main stage 21 fins at 2x Lmin, legs 10 and 25 fins at Lmin, pass gates about a quarter
  of their leg, header 128 fins,
- no fixed pads, coarse unit 0.93 fF and fine top capacitor 218 aF (shunt 712 aF).

The legs use Lmin although the ring's main stage keeps 2x Lmin for flicker. At ss, where
the jitter row applies, PV 3 runs with both legs, so their flicker is part of the slow
corner's noise budget.
