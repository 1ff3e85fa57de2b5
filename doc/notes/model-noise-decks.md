# Model bench: noise decks

Three faults met while building the noise runs of the model bench:

- `noise` in a control block gave no vectors at all. ngspice needs an AC value on the
  input source of a noise analysis (`ac 1`), even when only the output noise is read.
- After a second `noise` analysis the spectrum was not in the current plot. Each analysis
  makes two plots (spectrum, then integrated noise), so the decks read `noise1`,
  `noise3` and so on by name.
- The pump's noise was first taken with one path on at a time and the two added as if
  independent, which put 1.33 ps of jitter on the pump at tt. Most of that noise comes from
  the bias block, which feeds both paths, and the UP pulse is about as long as DN in lock,
  so much of it cancels. With both paths on at once the noise of the difference is
  9.5 pA/√Hz at 10 MHz against 11.3 and 11.8 pA/√Hz for each path alone. The deck now
  holds both paths on, and the model folds the spectrum through the 6-cycle window.
