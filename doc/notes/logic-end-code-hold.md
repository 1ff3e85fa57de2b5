# Logic: holding the filter on every end code broke lock and acquisition

The third review asked the filter's accumulator and integrator to hold while the ADC reads
end codes, so that a lost reference, whose samples say nothing, cannot drive the fine
code to a rail. Held on every end code, two faults followed.

- The acquisition time-out case of the logic bench (oscillator beyond the fine bank,
  re-centring off, tt plant) never raised code 10. The FDC read end codes in most periods,
  the filter held a constant phase, and the lock detector took four windows of that
  constant phase as lock. Every end-code pair then dropped lock (cause 1), lock came back
  64 periods later, and each lock restarted the time-out's count.
- In the loop model's lock-bound study (bench/lock_bound.py, tt blocks, FDC gain 1.0,
  200 comparator-offset draws), some draws read a lone end code now and then at
  N = 23.55. The rms of the 16-period mean of the phase at the 99th-percentile draw came
  to 150/256 cycle and the fine code swung from 27 to 64 (draw 116: 27 end codes in 2048
  periods, phase 174/256 rms).

Cause: the FDC is a ΔΣ loop. A sample beyond the ladder still carries the right sign, and
VC keeps its excess for the next sample, so the sum of the samples tracks the output's
phase. Dropping a sample removes up to two cycles from that sum for good, which the loop
then corrects as a phase step, and the step brings more end codes. A held phase is also
no settled one, so lock must not count it.

Fix: atc_ctrl holds the filter and the QNC register only on end codes twice running (the
second and later samples of a run), where VC has left the pump's range or the reference
period is missing; a lone end code is counted as before. The lock detector empties its
window count on the same condition. The rail counter still skips every period with an
end code, as the restart rule asks. With this rule draw 116 at N = 23.55 reads 16 lone end
codes, phase 57/256 rms and fine codes 28 to 37, as without any hold, and the time-out
case raises code 10 after 2080 periods with the loop closed.
