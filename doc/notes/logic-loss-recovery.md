# Logic: every loss recovers, and a missing or extra reference edge is held out

Before this change a reference that missed one or two edges, or carried one runt edge, could
leave the loop closed and lost for good (DR-40): loss by end codes did not restart the FDC,
neither watchdog reaches a gap shorter than four edges, and the first returning edges fed
samples taken without their reference edge into the filter (DR-44). Loss by the rail was
judged on one period (DR-46).

## Design

- Every cause of loss restarts the FDC through the RERUN path the watchdogs already used:
  end codes, phase, rail, the new pairing check and both watchdogs. atc_lockdet gives a
  one-cycle `loss` for the causes it judges in lock, and atc_seq treats it as a watchdog
  report. Band, fine code and integrator are kept, so the restart holds the frequency.
- A pairing check (rtl/atc_pairing.sv) counts divider edges in each reference period. The
  divider counts its own edges in three Gray bits while the FDC is on, and every reference
  edge reads the count against the one it read at the edge before. Any count other than
  one, in lock and with the divider running, flags the period: the filter and the QNC
  register hold at that very edge, and lock falls with cause 6.
- From the first reference edge back after a gap of four edges or more, the reference
  watchdog's own report (`ref_lost_div`, steady since the gap) holds the filter and QNC,
  two edges before the synchronised report reaches the sequencer.
- While the filter holds for a restart, the QNC register takes each sample's estimate, so
  the first difference after the restart is between two samples of the new start
  (doc/notes/logic-qnc-restart-kick.md).
- A restart that has not locked 512 reference cycles after it counts as failed and
  restarts again. After two failed restarts the entry in use is searched again at the PV
  in use, with gain normalisation, and preset and run as after a calibration. A failed
  search raises error 11, and two more failed restarts after it raise error 12. Both open
  the loop. The constants and their reasons are in doc/registers.md.
- Loss by the rail needs the PI output at a rail with no band left for 16 periods running.

## Choices

- We discard the sample of an unpaired period rather than skip its DN. DN is started by the
  one-shot from the divider's own state in the CKDCO domain, and the logic learns of a
  missing reference edge only at the next reference edge, after DN has run. A missing edge
  also leaves VC about six levels low (no UP, one DN), so the FDC must restart in any case.
- Every unpaired period in lock is a loss, runts included. From the counts alone a runt
  before DIV (which leaves the pump alone) and a runt after DIV (which sets UP again until
  the next DIV) look the same, one edge apart, and the second puts up to 15 cycles of
  extra charge on VC. A restart costs 70 periods of LOCK low, and it never integrates a
  wrong sample.
- The count is read without a synchroniser. In lock the divider edge falls at least one
  trail (150 ps) after a reference edge and its flops settle about a nanosecond before the
  next, as for the comparator latches, so the decision is made at the edge whose sample it
  holds out. Only a fault edge can meet the divider's flop in transition, and either value
  then still flags that period or its neighbour. DIV itself is never sampled: the trail at
  4.0 GHz reaches 3 ns, past mid-period.
- Three bits, because a gap of three edges returning after the trail gives five divider
  edges, which two bits read as one. Gaps of four or more are the reference watchdog's.
- Pairing is judged only in lock with the divider running, because a wrap while acquiring
  is no fault and a divider held by STOP or CAL has cleared its count
  (doc/notes/logic-pairing-after-stop.md).
- The fallback searches the whole band range with atc_bandsearch as it is (binary search
  between bands 0 and 63 at the PV in use), not outwards from the stored band. The count on
  RUN (DR-53), built at the same time and now merged, moves the band from the stored one by
  the measured band step in one pass, and would make the shorter fallback. It is not used
  for it yet.

## Results

RTL in Icarus around the loop model fed by each corner's block benches, on the plants
regenerated from the clean-clone CI run on 521426d, with main merged at a820e4e (the count
on RUN, the search watchdog, refused writes and error clearing), `make -C tb logic`, one
plant a run. Each disturbance is made in lock after 512 undisturbed periods, and the
reference into the plant carries the same edges as the logic's clock (tb/logic_top.sv
inverts it briefly for a runt). A gap returns on the grid, 0.37 or 0.87 of a period late.
A runt is one more rising edge 0.5, 1.05, 1.5, 2.5 or 3.5 ns after a normal one.

| figure | ss | tt | ff |
|---|---|---|---|
| LOCK low after the returning or runt edge (bound 2 edges) | 1 or 2 | 1 or 2 | 1 or 2 |
| cause | 6 in all 28 | 6 in all 28 | 6 in all 28 |
| lock again after LOCK low (bound 256 periods) | 70 | 70 | 70 |
| band steps | 0 | 0 | 0 |
| periods at a rail, 4.0 GHz, 14 disturbances | 48 in 1537 | 0 in 1538 | 0 in 1537 |
| periods at a rail, undisturbed lock at 4.0 GHz | 17 in 512 | 0 in 512 | 0 in 512 |
| periods at a rail, 6.0 GHz | 0 | 0 | 0 |
| rail ripple at an end band, 2 codes inside, 1024 periods: touches, longest run, periods LOCK low | 167, 2, 0 | 12, 1, 0 | 132, 1, 0 |
| rail held at an end band: periods at the rail to LOCK low, cause | 17, 3 | 17, 3 | 17, 3 |
| band search after the loss, error | 1550 periods, 11 | 1550 periods, 11 | 1550 periods, 11 |
| CPU seconds of these cases | 16.6 | 16.9 | 19.1 |

LOCK falls at the flagged edge: the returning edge of a gap, the runt itself when it comes
before DIV, and the next normal edge when it comes after DIV (at 6.0 GHz from 1.05 ns on,
or 1.5 ns on ss; at 4.0 GHz from 2.5 ns on). No gap here fired the reference watchdog
first. The end-band rail cases run at PV 0 with the oscillator scaled (by 1.08 on ss, 1.00
on tt, 1.37 on ff) so that band 0 or 63 holds a point in 4.0-6.0 GHz, since the PV that
calibration picks keeps both end bands outside that range.

The cases add 16.6, 16.9 and 19.1 CPU-seconds on ss, tt and ff, 0.88 CPU-minutes over the
three plants, most of it the calibration of the two points. Run side by side on tt on this
shared machine, main at a820e4e took 3.94 CPU-minutes for its 34 cases and this tree 4.34
for 52. The whole bench took 4.50, 4.34 and 5.00 CPU-minutes on ss, tt and ff here.

## Miss: the rail at 4.0 GHz on ss

On the ss plant every disturbance case at 4.0 GHz fails its check of no period at a rail,
and they stay in as listed misses (tb/logic_run.py). The settled fine code there is 5 in
band 37 (59 in band 36), and with the proportional gain at that point a quarter cycle of
phase moves the code by about 5, so undisturbed lock already touches code 0 in 17 of 512
periods (3.3 %). Over the 14 disturbances the rate was 48 in 1537 periods (3.1 %), the
same within the count, with LOCK, cause, relock and band met in every one (before main was
merged: 21 in 512 and 71 in 1537). The cure lies outside this change: a band plan whose
overlap keeps settled codes further from the rails at ss, or a smaller proportional gain
at 4.0 GHz.

We also tried leaving the FDC's first samples after a restart out of the filter (attempt
in doc/attempts/ref_edge_pairing-1.md). It did not help at ss and was taken out.
