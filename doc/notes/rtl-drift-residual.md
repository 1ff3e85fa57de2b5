# Loop logic: calibration residual counted as drift

## Failure

Band search leaves the fine code at its preset (32), up to half a band step from the code
that reaches the target. In the first hop bench the integrator took that residual at
each first visit, and the loop re-centred twice while settling at 4 GHz (fine code near
its rail in the transient). Both went into the drift term, which stood at 4463 ppm with
the oscillator still cold. After 4 % of drift at 6 GHz, the hop to 4 GHz then preset
19.8 codes off (17.7 MHz) and the hop back 12.9 codes (25.6 MHz), against about zero in
the review's DR-16 case.

## Fix

- Each entry carries a settled flag. Calibration clears it, a write-back from lock sets it.
- At the first lock of an entry that is not settled, the integrator's offset is kept as a
  reference (`integ_ref`) and the entry is stamped with the drift term as it stands.
  Later snapshots and re-centrings count only the integrator's move from that reference.
- Re-centring runs only in lock.
- The integrator counts as drift only in lock. A hop or stop from an unlocked loop keeps
  the drift term of the last preset.

With the fix, hop_tb gives 1.21 codes (6 → 4 GHz), −0.15 codes (back to 6 GHz) and
−0.75 codes (4 → 5 GHz) after 4 % of drift at 6 GHz.
