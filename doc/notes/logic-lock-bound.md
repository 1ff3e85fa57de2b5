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
