# Model: the jitter row rested on one offset draw

The jitter row took the model's 19 measured comparator offsets, one seed each, as the
offsets of the ADC. Those are one draw: with σ = 3.48 mV against a level of Δ/4 (7.6 to
8.4 mV) the QNC residue is 1.65x ideal (rms) at the median draw and 2.25x at the 99th
percentile at tt, so one draw says little about the parts at the tail.

Fix: the model bench measures each of its comparators at its own tap's common mode and
takes their sample σ. From it, 200 seeded draws of 19 offsets give the residue and the
linear sum of each draw. The draws at the 99th percentile and at the median of the linear
sum, by nearest rank, then take the per-period run at the worst settled fraction with the
same noise draws. The row's figure is the 99th-percentile draw's run; the median's is
printed beside it as jitter_median_ps, and the eight fractions with the measured offsets
as jitter_measured_draw_ps. Running all 200 draws per period would add about 5 CPU
minutes (1.5 s a run), so only the two picked draws are run that way.

Results (loop model, `signoff sim signoff/pll.toml model --corner CORNER`; estimates from
simulated sensitivities and device noise):

| corner | σ | residue, median / 99th percentile | linear sum, median / 99th | per-period, median / 99th | per-period, measured offsets |
|---|---|---|---|---|---|
| tt | 3.48 mV | 1.65x / 2.25x | 2.41 / 2.67 ps | 3.01 / 3.41 ps | 3.03 ps |
| ss | 3.48 mV | 1.69x / 2.34x | 3.03 / 3.27 ps | 4.60 / 5.21 ps | 4.36 ps |
| ff | 3.49 mV | 1.62x / 2.18x | 1.97 / 2.26 ps | 2.82 / 3.06 ps | 2.57 ps |

The row (5 ps at ss) is missed by 0.21 ps at the 99th percentile. The per-period runs sit
1.4 to 1.9 ps above the linear sum at ss, against 0.4 to 0.6 ps before the pump's current
was integrated along its ramp (doc/notes/model-pump-ramp.md): at ss the UP path falls from
47.6 µA at 0.32 V to 39.1 µA at 0.50 V, so the FDC's gain moves with VC and QNC leaves
more of e_q. A flatter pump (the drain regulator and shared cascode bias of DR-30) or a
per-comparator offset trim would each take the tail down; neither is in this block.
