# Loop bench: "timestep too small" at the first comparator decision

The first settling runs stopped at the first rising edge of CKADC, when the 19
comparators decided for the first time, with "Timestep too small". One run with KLU also
reported a singular matrix at an internal node of a kit flip-flop in the phase detector.
The ADC bench met the same stop at a larger maximum step with the default tolerances.

Fix: the loop decks run with `.option method=trap reltol=1e-4 chgtol=1e-16` and the
default sparse solver, as the ADC bench does.
