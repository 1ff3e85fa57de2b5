# Model: hops need a band step at 4 GHz

A 10 % hop down to 4.0 GHz with the 62 MHz of preset error that the table allows did not
settle in the model at tt. The fine bank there spans 64 × 0.90 MHz = 58 MHz, so a preset
at the middle code reaches only ±29 MHz, and the code sat at a rail.

The first re-centring rule stepped the band whenever the code came within four codes of a
rail. A band step is worth about 53 of the 64 codes (the bands overlap by some 15 %), so
the code landed within a few codes of the other rail, and the code's dither while the
loop settles (several LSBs a period at 4 GHz, where kp is largest) stepped the band back.
The run then stepped the band 20 to 40 times. A rule on the integral path alone avoided
that but waited for the integrator with the code clamped, and the slowest hop took
0.94 µs.

Fix: a band step needs the code within two codes of a rail for two reference edges
running, and no second step follows within 16 edges. The slowest hop at tt then settles
in about 0.63 µs.

That rule was the model's own. atc_filter now re-centres on the preset less the
integrator's whole LSBs, within four codes of a rail, and steps only when the landing
level is at least four codes inside the other rail, which stops the back and forth
without a hold-off. The model now runs the filter twin's copy of that rule instead.
