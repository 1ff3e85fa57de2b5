# Logic: a hop preset off by more than half the fine bank never settles

The loop model's hop row takes every 10 % hop with a preset error of 62 MHz either way,
the allowance that keeps |alpha + e| within 0.75. The cocotb bench hops atc_ctrl from
4.4 to 4.0 GHz with the plant moved at the load edge so that the preset lands exactly
62 MHz off (RTL in Icarus around the loop model fed by the tt block benches). Both signs
failed: the fine code went to the rail (64 for +62 MHz, 0 for -62 MHz) and stayed there,
the sequencer stayed in RUN without lock, and the frequency never came within 200 ppm.

Cause: at 4.0 GHz one fine code is 1.14 MHz at tt, so the bank reaches about +-36 MHz from
a settled middle code, less than the allowance. Only a band step can close the rest, and
atc_seq lets the filter re-centre in LOCK only, after the write-back (the integrator holds
the preset's own error before lock, and the drift term must not take it). With the fine
code at a rail the phase never stays within the lock bound, so lock and the band step wait
for each other. The model's twin had re-centred right after the hop, which is why the
model printed 0.672 us for the row at tt with one band step in every hop.

The twin now follows the logic (model/logic.py LockDetector and RecentreGate, used by
model/loop.py): re-centring waits for lock, LOCK_CYCLES since the preset, and the
write-back's conversion, and pauses for the conversion after each step. Replayed on the
RTL's own filter ports in the cocotb bench, the filter twin and the gate agree with the
logic in every period of the drift, hop and allowance cases. Run on the tt
figures of tests/cases/plant_tt.json, the model's hop study then leaves 32 of 48 hops
unsettled, every hop that lands below about 5.2 GHz, so the hop row reads the run length
(2.0 us) at tt.

Fix: out of lock, a fine code held at a rail for 16 reference edges restarts the loop one
band over, from the fine base with the phase and integrator cleared (doc/attempts/hop-2.md).
A re-centring step out of lock was tried first and hunted across three bands, because the
phase gathered while the code sat at the rail carried the loop past the new band
(doc/attempts/hop-1.md). The logic bench's allowance case now settles both ways within
0.56 µs and locks, and the twin agrees with the logic in every period.

The third review asked that the restart count only periods in which the ADC reads inside
its window and no watchdog has reported, since a rule on the integrator alone would add
9 to 43 periods to every band-changing hop. atc_seq's rail counter now holds through
periods with an end code or a watchdog report and restarts only when the PI output comes
back inside 0..64. The logic bench's case with the room to the rail at 0.9 of the preset
error (4.4 → 4.0 GHz, tt plant) settles in 0.324 µs at +62.7 MHz and 0.744 µs at
−19.2 MHz, each through one restart a band over.
