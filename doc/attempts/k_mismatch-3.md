# k_mismatch, attempt 3

What changed: the sigma rule of the threshold draws, not the circuit. The bench drew
σ = 15 mV/√fins, which counts every device as 20 nm long. It now takes the gate-area
rule, σ = 15 mV·√(A_min/A) with A = fins × L and A_min one fin at 20 nm, with L and nfin
read from the netlist for each of the 51 devices. The same unit draws scaled by fins
alone are run beside it and printed as a bound (`k_*_fins_only`). The circuit is that of
attempt 1.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads), tt:

| figure | by gate area | by fins alone | limit |
|---|---|---|---|
| k without mismatch (same deck) | 0.994 | 0.994 | |
| k over 20 seeds, least, median, greatest | 0.965, 0.988, 1.037 | 0.930, 0.983, 1.138 | 0.9–1.05 at every seed |
| worst seed | 17 (1.037) | 17 (1.138) | |
| rms spread of k | 1.9 % | 5.1 % | |
| CPU, both rules and the nominal run | 20.6 min | | |

Run: `signoff sim signoff/pll.toml k_mismatch --corner tt` in this tree, two seed runs at
once (11.7 minutes of wall time).

The row is met at every seed, with 1.3 % of margin at seed 17. The fins-only figures are
those of attempt 1. By the fit of doc/notes/fdc-k-up-path.md the master against the DAC's
bits, the reference amplifier's load and its input pair now give 1.3, 1.0 and 1.0 % of
σ(k), since their 200, 100 and 60 nm channels cut their sigma by √10, √5 and √3.
