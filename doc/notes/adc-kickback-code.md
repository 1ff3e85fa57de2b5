# ADC thresholds spread by a kick that follows the code

## What we saw
The adc bench gave a worst threshold error of 4.75 mV at ff (3.05 at tt, 1.88 at ss),
growing nearly linearly with the tap index. At ff the printed errors ran from -2.75 mV at
T0 to +4.75 mV at T18, so the thresholds were spread about 5 % wider than the ladder.

The printed errors move in 2 mV jumps (-2.75 to -2.35 for T0 to T5, then -0.27 to +0.06,
and so on). The ramp climbs 2 mV a cycle and every threshold is the midpoint of its 2 mV
bracket, so each figure carries +-1 mV of its own. To see the error under that, we held
VIN at DC and found the level at which comparator j first reads high at the first clock
edge, by bisection to 0.06 mV (same circuit and sources as bench/adc.sp, taken against
the ladder position from the VRH and VRL pins). At ff this gave -2.68, +0.06 and +4.18 mV
at T0, T9 and T18, which agrees with the ramp within its resolution.

## Causes ruled out
- Ladder current against comparator input current. With CK low the taps stand within
  0.3 mV of their ladder position (ff), and the shift is the same for every tap.
- The ramp's source impedance. The 10 kohm and 300 fF on VIN leave part of each kick at
  the next edge, and the input leakage puts VIN 0.8 mV above its source (ff). The bench
  reads VIN at the clock edge, so neither enters the thresholds.
- Kickback on the taps. The tap filter gives each tap the comparator's share of VC, so its
  own kick is common mode (adc-kickback.md).
- The bench's measurement. The DC search above agrees with the ramp within +-1 mV.

## Cause
When CK rises, the drain of the winning side falls first, and its gate-drain capacitance
draws charge from its input. In a single comparator of the old sizes at ff, with both
inputs on ideal sources, one held at 0.42 V and the other 40 mV away, the first input draws
0.15 fC more in the first 5 ps when its side wins than when it loses. The difference is gone by 20 ps, but by then a comparator near
its threshold has made its choice.

A tap feeds one comparator, while VC feeds all 19. While comparator j decides, the others
are already steered: j of them have VIN as the winning input and 18 - j as the losing one.
VIN therefore takes an extra kick of about (j - 9) x 0.15 fC on its 320 fF that tap j does
not take. At high codes VIN falls further than the tap and the threshold moves up, and at
low codes it moves down. The real VC is a capacitor with no resistive path, so the loop
sees the same spread, which changes the ADC's level spacing and with it the FDC gain.

## Fix
Each input of atc_sacomp is coupled to the opposite drain by a neutralisation capacitor
(CNEUTP from INP to DRAINN, CNEUTN from INN to DRAINP) of about the pair's gate-drain
capacitance. An input then sees the sum of both drain swings, whichever side wins. With
the 56-fin pair, 0.44 fF removes the linear part at every corner (DC search):

| corner | T0 (mV) | T9 (mV) | T18 (mV) |
|---|---|---|---|
| ff | +1.57 | -0.19 | +1.56 |
| tt | +1.45 | +0.06 | +1.06 |
| ss | +0.95 | +0.06 | +0.68 |

What is left is a bow of 0.8 mV (ss) to 1.8 mV (ff) between the middle and both ends.
It grows with the neutralisation capacitance. At ff with a 64-fin pair the bow was 1.0 mV
with no capacitor, 1.6 mV with 0.4 fF and 2.1 mV with 0.6 fF, and 0.6 fF already turned
the slope over (+2.95 mV at T0, +0.93 mV at T18). We have not found the cause of the bow.
One candidate is the late part of the kick: around 15 ps the winning input draws slightly
less charge than the losing one, once both drains swing, and the capacitor does not
cancel that.

The capacitors add 0.44 fF to each input while CK is low, which counts on VC
(comp_offset-1.md gives the total). The ramp of bench/adc.sp now gives a worst error of
1.95 mV at tt, 2.00 mV at ss and 2.00 mV at ff, with no missing threshold.
