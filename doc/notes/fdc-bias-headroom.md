# Bias: reference current loop out of headroom

## What we saw
The first atc_bias gave 32 uA at ICP = 20 in place of 55 uA (k = 0.55 in the bias
bench at tt). RREF carried 0.20 V in place of 0.34 V.

## Cause
The amplifier drove an NMOS follower onto RREF, with the PMOS master diode above it.
The master's VSG (about 0.42 V at 2.77 uA per unit), the follower's drain-source
voltage and 0.34 V on RREF do not fit in 0.7 V. The amplifier's output reached the
top of its range and the loop opened.

## Fix
The amplifier now drives the gate of the PMOS master directly, and the master's drain
is RREF's top. RREF carries 0.17 V from a new divider tap (VQUARTER), with 7.49 kohm
for 8 units. The DAC devices share the amplifier's output as their gate line, and
their unit was doubled to 4 fins to lower VSG. The bias bench at tt now gives
55.1 uA at ICP = 20 and k = 0.944.
