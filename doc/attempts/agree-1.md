# agree, attempt 1

What changed: the settling run's stand-in passes CKDCO to the one-shot for its first 16
edges, while PRE holds VC, so the one-shot leaves its power-up state before the first FDC
edge (doc/notes/loop-oneshot-power-up.md). Before, CKADC stayed high and DN fired at the
first CKDCO window, 67 ps ahead of the first divider edge, and VC stood 80 mV above VMID
at the first sample. The model was not changed.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
settling run, against the model on its earlier start (first divider edge M cycles after
its reference edge, settled value over 150 edges):

| corner | tau, run (ns) | tau, model (ns) | tau_err_pct | before (run, model, %) |
|---|---|---|---|---|
| tt | 40.57 | 31.34 | +29.5 | 59.3, 31.9, +86 |
| ss | 55.55 | 31.63 | +75.6 | 85.2, 31.7, +169 |
| ff | 33.94 | 30.58 | +11.0 | no value (the run stopped) |

The jump of 5000 to 7000 ppm after the FDC turns on is gone: at tt the phase error at the
first five edges from the step reads 0.506, 0.522, 0.497, 0.484 and 0.457 cycles, where it
rose to 0.61 before. The row is still missed.

Runs: `signoff sim signoff/pll.toml loop --corner ss` and `--corner ff` on this change (ff
with gear, doc/notes/loop-ff-stop.md). The tt run is the one of attempt 2, whose
transistor deck is the same; its model figure here is the earlier model_tau fed with that
run's printed figures.
