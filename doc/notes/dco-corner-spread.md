# DCO: the band plan does not cover 4.0-6.0 GHz at ss and ff

At tt the oscillator meets every row (schematic, bench `dco`, tt: 3.054-7.702 GHz,
least overlap 14.6 %, fine step 2.03 MHz at 6 GHz). The same circuit misses the range
at both extreme corners, measured with the bench's own sweep at the ss and ff corners
of the limits file (vdd, temperature, models, rfac and cfac as there):

| corner | band 0, FT=0 | band 63, FT=64 | ring current, band 0 |
|---|---|---|---|
| tt (0.7 V, 25 C) | 7.70 GHz | 3.05 GHz | 445 uA |
| ss (0.665 V, 125 C, cfac 1.1) | 4.97 GHz | 1.84 GHz | 272 uA at band 63 |
| ff (0.735 V, -40 C, cfac 0.9) | 11.95 GHz | 5.17 GHz | 737 uA |

So range_high fails at ss (4.97 GHz against 6.0) and range_low fails at ff (5.17 GHz
against 4.0). A full signoff run at ss was stopped after 61 of 132 points once band 0
was known. Band 0 at ss spans 149 MHz, which puts the fine step near 3.5 MHz at 6 GHz,
above the specification's 2.8 MHz.

## Cause

The plan's range (3.1-7.6 GHz at tt, DR-9) allows only for cfac. The ring's own speed
moves by 0.645x at ss and 1.55-1.69x at ff, because an inverter ring at 0.665-0.735 V runs
its devices near threshold. Other threshold flavours of the ring devices barely help:
band 0 at ss against tt is 0.645 (rvt), 0.662 (lvt) and 0.674 (slvt).

Covering both corners with this spread would need about 2.4-9.3 GHz at tt. With 64
bands and 10 % overlap, the coarse step at ss would then force a fine step near 4.8 MHz
at 6 GHz. The three rows can hold together only if the ratio of ff to ss speed drops
from about 2.6 to 1.7 or less.

## Fix

The ring now carries a PVT bank of gate-switched legs, PV[1:0], chosen once at
calibration, with the 64 bands and 64 fine units under it (doc/notes/dco-pvt-legs.md).
The other candidates were not taken. A capacitance-tracking starve current needs a bias
input that the port list does not have, a regulated rail needs its own reference, and a
seventh coarse bit changes the ports and the band search.
