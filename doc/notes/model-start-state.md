# Model: first period of the non-linear run

The first non-linear runs slipped at once: the divider edge came before its reference
edge in the second period, the PD wrapped, and the ADC sat at its top code with the
fine code at a rail.

Cause: the run started with VC at the middle of the ADC window. In lock VC sits there only
at the sample, after the UP pulse; before the UP pulse it is k M Δ lower, after DN. The
first UP pulse of about six cycles then lifted VC six levels above the window.

Fix: the run starts with VC at the window's middle less one DN drop, so the first sample
reads y = 0.
