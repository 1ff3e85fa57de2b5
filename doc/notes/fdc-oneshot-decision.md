# Oneshot bench: the middle comparator did not flip at 1 mV

## What we saw
The first oneshot bench stepped VIN by 1 mV either side of the middle ladder tap between
samples and timed the decision from CKADC to the comparator output that changed. At tt,
comparator 9 held its output through the samples at 4 GHz and flipped only at 5 and
6 GHz, so the bench found no decision at the second divider edge and stopped.

## Cause
The comparator's threshold in the ADC sits a little over 1 mV from its tap (the adc bench
reports up to 3 mV at tt), and it moves with the sample rate through the kick on the
tap filter. A step of 1 mV either side of the tap does not always cross it.

## Fix
The decision is taken where comparator 9 hands its result to the set-reset latch, when
SET or RESET rises, which happens at every sample whatever the outcome. The latch delay
is taken from SET or RESET to Q9 in the samples where Q9 flips, and the first two
samples step VIN by 10 mV either side so that it flips at every corner. The bench adds
the longest latch delay to every sample's decision.
