# ref_edge_pairing, attempt 1

What changed: every cause of loss restarts the FDC, a pairing check of reference and
divider edges holds an unpaired period out of the filter and QNC and drops lock with cause
6, the reference watchdog's report holds the filter from the first edge back, the QNC
register takes each estimate while the filter holds for a restart, and failed restarts
fall back to band search (doc/notes/logic-loss-recovery.md).

Figures: on the logic bench's ss, tt and ff plants, every gap of one to three edges (back
on the grid, 0.37 or 0.87 of a period late) and every runt (0.5 to 3.5 ns) at 4.0 and
6.0 GHz dropped LOCK within two reference edges with cause 6 and locked again 70 periods
later, with no band step. The row misses at 4.0 GHz on ss only, on its check of no period
at a rail: 71 rail periods in 1537 after the 14 disturbances, against 21 in 512 in
undisturbed lock at the same point.

Also tried: leaving RERUN_SETTLE samples after the restart's first one out of the filter,
so that the FDC's own move from VMID to its settled trail is not slewed. Rail periods in
reference_lost_4.0ghz (12 returns from gaps of 12 to 400 periods):

| samples left out | ss | ff |
|---|---|---|
| 0 | 21 | 57 |
| 2 | 93 | |
| 4 | 107 and 135 (two band steps) | 1 and 29 |
| 8 | 196 | |
| 12 | 64 | |

At ss the ADC reads 5 to 7 (mid-window is 10) for 15 to 20 periods after a restart, so the
FDC's own loop is still ringing when any of these holds ends, and the filter then takes the
rest of the ring as phase. The hold was taken out.

Run: `make -C tb logic PLANTS=ss` and `PLANTS=ff` with LOGIC_TESTS set to the two cases, RTL
in Icarus around the loop model fed by each corner's block benches, plants regenerated
from the clean-clone CI run on 521426d, before main's a820e4e was merged (the figures after
the merge are in doc/notes/logic-loss-recovery.md).
