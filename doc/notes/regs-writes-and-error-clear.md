# Registers: N written in lock, and error codes that outlived CAL and STOP

Two faults of the register map were found in review (DR-42, DR-43) and reproduced on the
logic bench with the cases below, run on the RTL of commit 65cd72d with the tt plant then
in the tree.

- N written as 21.0 (0x1500) in lock at 5.0 GHz read back 0x1500, STATUS (0x001a) and
  ERROR (0) did not change, and the loop held lock at 20.0 (frequency error −6.7 ppm
  against 20.0), 4.8 % away from the value read back. An alpha of +0.25 behaved the same.
- After an acquisition time-out (code 10), CAL from RUN left ERROR at 0x000a. The
  acquisition after that calibration never locked either, and no code was raised in
  2112 periods. STOP from RUN also left 0x000a in IDLE.

## Cause

- atc_regs took every bus write to N. The sequencer reads N only when a CAL in normal
  mode copies it into the active entry, and the divider runs on the point of the entry
  that was preset, so a later write reached nothing.
- atc_seq cleared the error code only in its IDLE and ERROR branch, and the time-out
  fired only while the code was zero, so a code 10 left in place kept it from firing.

## Fix

- N takes a bus write only in BIAS, IDLE and ERROR. Elsewhere the write is refused.
  STATUS[8] is set, and ERROR reads code 15 with the entry in use, unless another code is
  held. The loop is left as it runs. N is loaded with the point of the entry in use at
  every preset, so it reads the divider's point in normal and hop mode alike. The map
  gives the reason for refusing rather than hopping (doc/registers.md).
- A command is not taken at an edge where N is written, but one edge later. Without
  this, a CAL taken at the edge of a write would calibrate the old N, and a command taken
  at the edge of a refused write would clear its refused bit.
- CAL and STOP taken in RUN or LOCK clear the code and its entry and restart the time-out
  count. The count now stops one past its limit, so the code is raised once per
  acquisition, over no code, code 15 or an earlier 10.

## Results

The bench is `writes_and_error_codes` in tb/logic_bench.py, one run from reset at 5.0 GHz.
It checks the time-out, CAL and second time-out first, then STOP from RUN, then N and
alpha written in lock from the entry that calibration made, with STOP and CAL from lock.
The oscillator is sped up after each band search so that the searched band meets the
target 16 codes beyond the fine bank, with BANDSTEP written 0. Figures come from the
logic bench's plants (tests/cases/plant_{ss,tt,ff}.json of the clean CI run on 521426d),
run one plant at a time with `cd tb && python3 logic_run.py ../build/full_C C` on commit
8262ec3.

| case | ss | tt | ff |
|---|---|---|---|
| n_written_in_lock: N read back, STATUS, ERROR | 0x1400, 0x011a, 0x000f | 0x1400, 0x011a, 0x000f | 0x1400, 0x011a, 0x000f |
| n_written_in_lock: error against 20.0 over 64 periods | 11.0 ppm | −12.7 ppm | −12.7 ppm |
| alpha_written_in_lock: error against 20.0 | −8.6 ppm | 7.5 ppm | −5.0 ppm |
| time_out_cal_time_out: periods from FDC-on to code 10, first and second | 2049, 2049 | 2049, 2049 | 2049, 2049 |
| stop_clears_error: ERROR after STOP from lock and from RUN | 0, 0 | 0, 0 | 0, 0 |
| CPU seconds of the four cases | 12.9 | 13.4 | 14.9 |

Every case passes on every plant, with the lock held through each refused write. Most of
the CPU time goes to the two calibrations, since the time-out must follow a CAL. In the
same runs the whole bench passed 31 cases a plant apart from its listed misses
(hop_preset_allowance and reference_lost_4.0ghz on ss, reference_lost_4.0ghz and
reference_lost_6.0ghz on ff), in 2.74, 2.81 and 2.92 CPU-minutes on ss, tt and ff. The unit
benches tb/regs_tb.sv and tb/seq_tb.sv check the same rules in hop mode, a write of N at
the edge that takes a CAL, a write refused during band search, a time-out after a hop and
a STOP taken three cycles before the time-out.
