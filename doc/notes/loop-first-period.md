# Loop bench: the first divider period after release

The logic first set the tail of the period that follows the divider's release to
9 + M = 15, so that the first divider edge would trail its reference edge by about M
cycles. The transistor divider adds six CKIN cycles of its own after RSTN rises (two
synchroniser flip-flops at half rate, and the prescaler's phase), so the first edge would
have trailed by about 12 cycles, and the first ADC sample would have clipped.

Fix: the first tail is 9 (rtl/atc_modctl.sv), which gives a first period of Nint + 6 with
the divider's own six cycles. The behavioural divider of the settling run waits the same
number of cycles, measured from the transistor divider at the same corner.
