# Loop logic: write-back right after a hop

## Failure

The first hop bench wrote the 5 GHz entry back 228 ns after its preset, with the
integrator still at zero, and marked it settled. A hop does not stop the lock detector,
whose count of quiet periods had run through the hop, so lock was still asserted in the
first RUN cycle after APPLY, and the sequencer took that as the lock of the new point.
The preset, 16 codes off, was stored as the settled code.

## Fix

The sequencer counts reference cycles from each preset (HOLD or APPLY) and takes lock only
once it has held for LOCK_CYCLES (64, the detector's own count) since then. A loop that
goes through a hop without leaving the lock bound is then locked at the new point for a
whole count before its codes are written back.
