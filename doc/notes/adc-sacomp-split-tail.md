# Split tail: low kickback, high offset

To cut kickback we moved the clocked tail above the input pair (one switch per side,
24 fins, between the pair's drain and the regenerative node), so that the pair's sources
stay at VSS and its channel charge is held through precharge. Kickback on a 19 fF input
fell from 28 mV to 1.6 mV, but the offset went up. A planted 5 mV threshold shift moved the
input offset by 58 mV on a switch, 11 mV on a latch NMOS and 13 mV on a drain precharge
PMOS (tt, bench/sacomp_offset.py search, one device shifted at a time). The pair starts
in deep triode with its drain at VSS, where its gate barely controls the current and the
switch sets it. The first seed already gave an offset beyond 40 mV.

A CK-driven dummy device on each input, half the pair's size, was tried next to cancel the
classic tail's kick. Its channel vanishes as CK passes VIN - Vth, about 10 ps before the
pair turns on, so the two kicks did not overlap: the input saw +11 mV then -24 mV, and the
dummy added 1.7 fF to each input.

Fix: the classic single tail, whose offset is set by the pair (a 5 mV shift on NINP moves
the offset by 4.9 mV, on a latch NMOS by 1.1 mV, measured with 48 and 6 fins before the
tail precharge was added). The kick is made common mode instead, by
giving every tap the same capacitance as the comparator's share of VC (see
adc-kickback.md).
