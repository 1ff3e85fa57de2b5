# Divider: the operating point of a TSPC cell does not converge

## What failed

A deck with atc_div23 and a supply held at 0.7 V from time zero stopped with "Transient op
failed, timestep too small" after gmin and source stepping both failed.

## Cause

The dynamic nodes and the feedback through Q1B and Q2B give the cell several DC solutions
and some nodes that are high-impedance at DC, so Newton iteration finds no operating point.

## Fix

The divider bench ramps VDD from 0 to its value over the first 100 ps. The operating point is
then all nodes at ground, and the cell settles into its count from its first input edges,
long before RSTN is released.
