# Divider: an extended-range 2/3 chain miscounts when B and T alternate

## What failed

The first plan was one extended-range chain of four 2/3 cells, programmed with B and with
T in turn by a toggle that flips at each chain output. A cycle-accurate model of the chain
(cell state Q1 <= !(Q1 | Q2), Q2 <= Q1 & M & P, M <= MODI & !Q1 & !Q2, with the usual
extension of MODI for the unused upper cells) counted wrong for 107 of the 156 pairs
B = 5..16, T = 3..15 when the programming switched at the output pulse, and for 72 to 145
pairs when it switched one to four input cycles later.

## Cause

A chain reads cell i's bit in the last 2^(i+1) or so input cycles of its period, and cell 0
reads its bit one cycle after the output pulse. So the bits of one sub-count are read on both
sides of the sub-count boundary, and no single switching instant serves sub-counts as short
as three cycles. Cells that the extension leaves idle also keep a free-running phase, so a
sub-count that needs more cells than the last one starts from an arbitrary state.

## Fix

One 2/3 cell runs at the input rate and a synchronous down counter runs on its output
(at most 3.5 GHz). A sub-count of k counter cycles lasts 2k input cycles plus one when the
cell swallows, which it does in the first counter cycle of a sub-count when the count is odd.
The counter and the swallow bit load together on the counter edge that ends the base, so T is
read once, at that edge, and every sub-count starts from the same state.
