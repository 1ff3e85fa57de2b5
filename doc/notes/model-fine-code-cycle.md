# Model: the fine code's rounding cycle was out of sight

The model booked the fine step as white FM of KDCO²/12 held for each reference period,
and every per-period run settled on fine code 32 exactly. Neither could see what the
logic did with a rounded code when the settled code lay between two codes: with the two
periods of delay in the loop the rounding acts as a relay, and the code cycles between
its neighbours. At ss and N = 24.0 the per-period run gave 3.04 ps at an integer code and
5.3 to 6.1 ps at a quarter to three quarters of a code, against the jitter row's 5 ps,
while the linear sum stayed at 3.10 ps.

Cause: the model had no run with the settled code between codes, and the linear term
assumed a quantisation error that is white, which a relay in a loop is not.

Fix, in the logic and the model together:

- atc_filter sends the fine code through a first-order error-feedback ΔΣ on the PI
  output's fraction bits at clk_ref, and the filter twin in model/logic.py follows it
  bit for bit.
- The linear model books the fine step as first-order shaped: the ΔΣ differences the
  quantisation error, so its phase is white with (KDCO·Tref)²/12 a period. White FM
  stays as the term of a rounded code (`NoiseSources.fine_delta_sigma = False`).
- The jitter row takes the worst of eight per-period runs with noise at N = 24.0, with
  the settled code at 32, 32 1/8, ..., 32 7/8. Each run carries the oscillator's measured
  phase noise as a frequency track, the pump's and comparators' noise and the
  reference's floor, all from fixed seeds, and the same draws at every fraction. The
  linear sum by source is printed beside it.
- Fractional tones come from noise-free runs at N = 24 − α, read against the local
  floor of the spectrum (doc/notes/model-frac-spur.md).
