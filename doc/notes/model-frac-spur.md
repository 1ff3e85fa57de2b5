# Model: fractional spurs above −40 dBc

The model's worst fractional spur at tt is −26.5 dBc (stretch row: −40 dBc), at
N = 24 + 1/256 with the tone at 7.8 MHz, and −31.7 dBc at N = 24 + 126/256 (15.6 MHz).

Cause: two deterministic errors repeat with the slow walk of VC across the ADC window
when alpha is near an integer or a half, so they appear as tones rather than noise.

- The fine code. At 6 GHz one fine step is 2.29 MHz at tt, and the code steps by a few
  LSBs a period in a pattern set by the FDC's output. With the same loop gain and a fine
  step one eighth as large, the worst tone falls from −26.5 to −36.0 dBc and moves to
  alpha·fref (0.98 MHz).
- The QNC residue. With B = 2 the QNC leaves e_Rq, the ADC's error below a quarter level,
  which repeats in the same way.

The runs carry the oscillator's white FM, the pump's charge noise and the comparators'
input noise (0.8 mV rms at tt, a fortieth of a level), and none of them breaks the
patterns: without any noise, or with ideal taps, the tones move by 2 dB at most.

Not fixed. Dithering the LSB of alpha or of the fine code in the logic is the usual
remedy; it is not in the design, and the row gates nothing.
