# Comparator hysteresis from the set-reset latch

The first comparator fed LATP and LATN straight into a NAND set-reset latch. The load that
a NAND input presents depends on the latch state (the gate of the other stacked device and
the drain of the parallel PMOS sit at different voltages in the two states), so the side
that had lost the last decision discharged faster. With no mismatch at all the comparator
showed an input offset of -1.6 mV (tt, binary search of bench/sacomp_offset.py with every
shift zero, Q starting low), and in bench/sacomp it decided +10 mV wrongly after a -10 mV
cycle.

Fix: equal inverters (2/4 fins) buffer LATP and LATN and drive a NOR set-reset latch. In
precharge both inverter outputs are low whatever the latch holds, so the regenerative
nodes see the same load in both states. The offset with no mismatch is now -0.04 mV with Q
starting low and +0.04 mV with Q starting high, within the 0.08 mV resolution of the search.
