# Loop logic: the sequencer read a table entry before its own write

## Failure

In normal mode a calibration copies the N register into the active entry and then checks
and searches that entry's N. The sequencer's table strobes are registered, so the copy
lands one edge after it is issued, while the sequencer had already moved to CAL and read
the entry. seq_tb wrote N = 16 − 26/256, commanded CAL, and saw a band search start on
the previous N (20.0) instead of error 5. The next case in the bench then reported
error 5 for a valid N, left over from the N of the case before.

The same latency would give a hop back to the entry just written back its old codes.

## Fix

CAL and PRESET wait one cycle while a table write is in flight (`tbl_we_n` or
`tbl_we_codes`), and the write port has its own index (`wr_index`) so that a write can
land while the read index has already moved on. seq_tb covers N below 16.0, above 24.0
and Nint 25 − 0.5.
