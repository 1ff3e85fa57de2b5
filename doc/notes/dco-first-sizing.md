# DCO: first sizing missed the top of the range

The first cut was sized from a bare-ring estimate
and ran too slow at the top.

| | first cut | now |
|---|---|---|
| pad per ring node | 12 fF | 7.5 fF |
| coarse unit capacitor | 1.02 fF | 0.883 fF |
| fine top / shunt capacitor | 240 aF / 780 aF | 207 aF / 676 aF |
| band 0, FT=0 (tt, schematic) | 6.55 GHz | 7.70 GHz |
| band 63, FT=64 (tt, schematic) | 2.59 GHz | 3.05 GHz |

Cause: the estimate of 3.5 ps of period per fF on each node came from the bare ring. The
header and the plate resistance of the switched cells raise it to about 4.3 ps/fF with
the buffer attached, so every capacitor counted for more than planned and the fixed
load alone set the top band below 7.6 GHz.

Fix: the period was taken as linear in capacitance, with the slope and intercept
measured on the first cut (bands 0 and 63, FT=0 and 64). The pad, the coarse unit and
the fine top capacitor were solved for a top of 7.7 GHz, a bottom near 3.05 GHz and a
coarse step of 0.85 of the fine span. The fine shunt keeps each fine plate's total equal
to a coarse unit's, so the coarse-to-fine ratio holds over cfac and wfac.
