# Kickback turned differential by unequal input impedances

When CK rises the tail falls and the input pair forms its channel, drawing 0.5 to 0.8 fC
from each input. VIN is a capacitor with no resistive path during the sample, while a
ladder tap is a resistive node. With the first bench (INP behind 10 kohm and 19 fF, INN
behind 2.5 kohm and 20 fF) the tap recovered during the decision and the comparator
decided 1 mV inputs wrongly (tt, bench/sacomp.sp). The same happened with 19 fF on INP and
15.8 fF on INN, because the share of VC on INP then included the comparator's own input.

Fix, in three parts:
- Each tap reaches its comparator through a 20 kohm, 15.8 fF filter in atc_ladder. 15.8 fF
  is the share of the 300 fF on VC for one of 19 comparators, so the kick is the same on
  both inputs, and 0.4 ns is long against the 30 ps decision and short against the 4 ns
  period. Both capacitors scale with cfac.
- TAIL is precharged to VDD. Left floating it charged back toward VIN - Vth over
  nanoseconds, so the charge returned to VIN by the next edge depended on history. The
  peak kick grows (46 mV on the 15.8 fF share, tt) but is common mode, and every cycle
  starts from the same tail voltage.
- bench/sacomp.sp first drove INP like VC (100 kohm, 15.8 fF) and INN like a mid tap
  (22.5 kohm, 15.8 fF). At ss (125 C) the input leakage of about 11 nA through 100 kohm
  moved INP by 1.3 mV and the -1 mV cycles read high. Both inputs now sit behind 22.5 kohm
  and 15.8 fF, and the VC case is left to bench/adc.sp, whose VIN has 300 fF behind 10 kohm.
