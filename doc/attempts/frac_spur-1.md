# frac_spur, attempt 1

What changed: the fine code leaves atc_filter through a first-order error-feedback ΔΣ on
the PI output's fraction bits instead of being rounded, and the filter twin in
model/logic.py follows it. The model now reads tones from noise-free per-period runs at
N = 24 − α (α of 1/256, 3/256, 1/16, 1/4 and 126/256), with the settled fine code at 32,
32 1/4 and 32 1/2, as the strongest tone standing above the local floor of the output
phase's spectrum. Before, it took the largest bin of runs with device noise at N = 24 + α
with the code settled at 32.

Figures (loop model fed by the transistor block benches of each corner,
`signoff sim signoff/pll.toml model --corner CORNER`):

| corner | worst tone | where | with the settled code at 32 | before, rounded code |
|---|---|---|---|---|
| tt | −32.1 dBc | N = 23.75, code 32 1/4, 62.5 MHz | −35.0 dBc | −26.3 dBc |
| ss | −30.6 dBc | N = 23.9375, code 32 1/4, 15.6 MHz | −34.9 dBc | −26.9 dBc |
| ff | −30.9 dBc | N = 23.9375, code 32 1/4, 15.6 MHz | −34.6 dBc | −26.1 dBc |

The row (−40 dBc, stretch) is still missed by about 9 dB. The cause is in
doc/notes/model-frac-spur.md.
