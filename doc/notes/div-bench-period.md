# Divider bench: a count short by one from a wrong input period

## What failed

The first full run of the divider bench at tt reported counts of 19, 30, 18 and 18 where
20, 31, 19 and 19 were set, while the DIV edges themselves were exactly 20, 31, 19 and 19
input periods apart.

## Cause

The bench took the input period from the first and the eleventh CKIN rising edge. The first
crossing is made by the kit inverter while VDD ramps up, 125 ps before the clock source
starts, so the period came out 3.6 % long and the rounded counts of long periods fell by one.

## Fix

The period is taken from the fifth to the 25th rising edge, well after the supply ramp.
