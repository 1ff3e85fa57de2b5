# Model: fractional spurs above −40 dBc

With the fine code through its first-order ΔΣ, the model's worst fractional tone at ss
is −30.6 dBc (stretch row: −40 dBc), at N = 24 − 1/16 with the settled code at 32 1/4 and
the tone at 15.6 MHz. With the settled code at 32 the worst is −34.9 dBc at the same N.
Near an integer (α of 1/256 and 3/256) the tones are −41.4 to −43.3 dBc, and at
α = 126/256 −38.1 to −39.6 dBc. With the rounded code the same row read −26.9 dBc at ss.

The tones come from noise-free per-period runs at N = 24 − α, read against the local
floor of the spectrum (doc/notes/model-loop.md, "Noise").

Cause: at a rational α the FDC's output repeats with α's period, and so does its error
below a quarter level, which QNC leaves. The proportional path passes that pattern to the
fine code, which in these runs moves over five or six codes a period, and the first-order
ΔΣ adds its own repeating pattern when its input's fraction is rational. Both stay
periodic without noise, so they appear as tones.

- With ideal comparator taps the worst tone is −30.7 dBc, so the comparators' offsets
  are not the cause.
- With the fine step an eighth as large the tones fall to −35 to −43 dBc, but then kp and
  ki sit at their ceiling of 255 and the loop's gain moves too, so this is an indication
  only.

Not fixed. The row gates nothing. A second-order ΔΣ on the fine code or a finer fine
step would be the next steps to try.
