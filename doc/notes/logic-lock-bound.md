# Logic: lock was not declared at some N although the loop had settled

In the cocotb bench at tt the 10 % hops 4.5 -> 4.95 -> 5.445 GHz settled to 200 ppm
within 0.58 us, yet STATUS read RUN with neither lock nor lost 900 periods later, so no
settled codes were written back and re-centring stayed off.

Cause: atc_lockdet declares lock after 64 periods running with the phase after QNC
within LOCK_BOUND, which was 64 (a quarter cycle). That phase carries the ADC's residue
as well as the loop's own phase. The model bench gives a residue of 0.40 fine LSB rms at tt
with the measured comparator offsets (0.10 cycle), and in the bench the phase after QNC
runs at 0.10 to 0.16 cycle rms once settled, with peaks of half a cycle. 8 to 10 % of
periods then fall outside a quarter cycle, and 64 in a row is rare.

We ran calibration and 1500 periods at each N in the bench (RTL in Icarus around the loop
model fed by the tt block benches):

| N | phase rms (1/256 cycle) | largest (1/256) | first lock (periods), bound 64 | first lock (periods), bound 128 |
|---|---|---|---|---|
| 20.0 | 25.5 | 64 | 36 | 15 |
| 20.1 | 31.9 | 92 | 133 | 77 |
| 19.8 | 36.9 | 116 | none in 1500 | 94 |
| 21.78 | 40.1 | 128 | none in 1500 | 54 |
| 20.3 | 32.4 | 91 | 965 | 79 |
| 20.45 | 32.7 | 112 | 203 | 11 |
| 19.55 | 40.2 | 121 | 558 | 106 |

Fix: atc_ctrl sets LOCK_BOUND to 128 (half a cycle) on its atc_lockdet. The loss bound
(4 cycles) and the count of 64 are unchanged, and lockdet_tb still tests the module with
its default. With the new bound every N above locks within 106 periods, and 16.5 and 23.5
within 88. The largest phase seen (128 at N = 21.78) touches the bound, so a corner with a
larger residue (ss, where k is lower) may need the bound again; the bench runs at tt only.

## The bound on the 16-period mean (third review)

The half-cycle bound above was set at tt with one offset draw, and at ss with larger
offsets a per-period bound can miss lock for microseconds. atc_lockdet now judges lock on
the mean of the phase after QNC over 16 periods: four windows in a row, each with its mean
within LOCK_BOUND, declare lock. End codes twice running empty the count, and loss is still judged
on each period (4 cycles, end codes twice running, a rail with no band left).

The bound comes from the loop model's per-period run (model/lock_bound.py, run by
`python3 bench/lock_bound.py tests/cases/plant_tt.json K`). The figure is the rms about
zero of every 16-period mean over 2048 periods after 512 of settling, the worst of
N = 16.45, 20.25 and 23.55, for each of 200 seeded comparator-offset draws of σ 3.47 mV;
the draw at the 99th percentile is taken. No ss or ff block benches are in the tree's
plant file, so the runs take the tt blocks of tests/cases/plant_tt.json with the FDC gain
set at every Nint to the corner's value (0.881 at ss on the UP path, 1.0 for ff), and
noise-free, so the oscillator's FM and the comparators' noise are left out.

| FDC gain | 99th-percentile rms of the mean | median | five sigma | bound | bound in sigma | slowest first lock, cold starts |
|---|---|---|---|---|---|---|
| 0.881 (ss) | 4.73/256 cycle | 3.34/256 | 24/256 | 64/256 | 13.5 | 130 periods |
| 1.0 (ff) | 3.89/256 cycle | 2.88/256 | 20/256 | 64/256 | 16.5 | 130 periods |

We kept LOCK_BOUND at 64 (a quarter cycle), well above five sigma, because the settling
run must lock within its 97 edges. Its three-code preset and 100 ps step keep the
16-period mean at 50–60/256 cycle until about period 64 in the model's run of the same
pair (tt, ss and ff gains from the README, ideal pump): with a bound of 32 lock rose at
period 96 or not at all, with 64 at period 64 or 80. The cold starts lock within 130
periods at ss, and the acquisition time-out (2048 periods, 8.2 µs) sits far above that.
The runs in the table were made after the filter came to hold on end codes twice running
only (doc/notes/logic-end-code-hold.md); with the earlier hold on every end code the run
at k = 1.0 read 150/256 at the 99th percentile.
