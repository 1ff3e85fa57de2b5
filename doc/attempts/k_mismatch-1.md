# k_mismatch, attempt 1

What changed: the row is new. The bench k_mismatch gives every device at the top level of
atc_bias and atc_cp a threshold shift (DELVTRAND, σ = 15 mV/√fins) over seeds 1 to 20 at
tt, lets the bias settle from its nominal periodic steady state at ICP = 24, and reads k
from VC's slope at the end of one UP pulse of T_OC with atc_adc on VC. The circuit is the
one of this tree: the drain regulator and one shared cascode generator with 32-fin diodes
(doc/notes/fdc-k-up-path.md).

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads):

| figure | value | limit |
|---|---|---|
| k without mismatch (same deck) | 0.994 | |
| k over 20 seeds, least, median, greatest | 0.930, 0.983, 1.138 | 0.9–1.05 at every seed |
| seeds above 1.05 | 9 (1.064), 12 (1.058), 17 (1.138) | |
| CPU | 16.7 min | |

Run: `signoff sim signoff/pll.toml k_mismatch --corner tt` in this tree.

The row misses at seed 17. A least-squares fit of k on the threshold differences of
device pairs leaves 1.2 % rms of the 5.0 % rms spread. The pair that dominates is the
master against the DAC's bits at ICP = 24 (16 against 96 fins, l = 200 nm), at −1.07 % of
k per mV and 4.3 % of σ(k). The reference amplifier's load mirror (4 fins) and input pair
(8 fins) add 2.5 % and 1.9 %, and the pump's mirrors 1.3 % and 0.8 %. The shared
generator and the cascodes are below the fit's residual.

The cure is in the current reference, not in the cascodes. The master and its DAC need
about four times their fins (or more overdrive at the same fins, which the DAC's 0.33 V
of drain headroom limits), and the amplifier's pair and load about 32 fins each. That
changes the reference loop's poles (doc/notes/fdc-bias-reference-loop.md), so it needs the
bias, cp and closed-loop runs again at every corner, and was not tried here.

The bench reads the slope and not the step of the divider edge, to save a second run per
seed; at tt without mismatch the slope reads 2 % above the step at ICP = 24 (bias bench,
0.994 against 0.974). The bench took 16.7 CPU-minutes.
