# k_mismatch, attempt 2

What changed: a draft of atc_bias with the current reference's devices at four times
their fins, run and then taken out again. NMASTER went from 16 to 64 fins and the DAC's
bits from 4–128 to 16–512 fins at the same currents, and the reference amplifier's pair
from 8 to 32 fins and its load mirror from 4 to 16 fins. The pump and the rest of the
bias were those of attempt 1.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads), tt:

| figure | attempt 1 | draft | limit |
|---|---|---|---|
| k without mismatch, mismatch deck (slope, ICP = 24) | 0.994 | 1.008 | |
| k over 20 seeds, least, median, greatest | 0.930, 0.983, 1.138 | 0.964, 1.010, 1.099 | 0.9–1.05 |
| rms spread of k over the seeds | 5.0 % | 3.4 % | |
| k on the UP path at ICP = 16, 20, 24 (bias bench, step) | 0.991, 0.996, 0.974 | 1.000, 1.008, 0.985 | 0.9–1.05 |
| bias bench CPU | 10.6 min | 8.3 min | |
| mismatch bench CPU | 16.7 min | 14.4 min | |

Runs: `signoff sim signoff/pll.toml k_mismatch --corner tt` and `bias --corner tt` with
the draft in place of ip/atc_bias.sp.

The row still misses, at seed 17 again (1.099), and seeds 1, 2 and 12 stay above 1.05.
The amplifier's share of σ(k) fell from 1.9 and 2.5 % to 0.7 and 1.1 %, but the master
against the bits fell only from 4.3 to 3.4 %: at a quarter of the current density the
devices sit deeper in weak inversion, and k moves 1.68 % per mV of their threshold
difference against 1.07 %. What remains unexplained by the device pairs of the fit is
1.3 % rms. The threshold difference between the master and the DAC has to be taken out
of the gain, not made smaller: either a longer channel at the same fins, which the DAC's
drain headroom of about 0.33 V limits, or a trim of k measured at start-up. Neither was
tried, and the draft was not kept, since it also moved k at every code by about 1 % and
would need the bias, cp and closed-loop runs again at ss and ff.
