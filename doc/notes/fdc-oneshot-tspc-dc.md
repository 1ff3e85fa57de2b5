# One-shot: TSPC counter without a stable operating point

## What we saw
A transistor-level one-shot (static edge cell for ARM, a TSPC DN flip-flop and a
three-bit TSPC Johnson count, 75 to 93 devices) was to replace the kit flip-flops.
In the oneshot bench at tt:
- the first version had no operating point: gmin and source stepping failed
  (ngspice: "trouble with node xdut.mxa", later "ckdrive");
- with weak keepers on the outputs and on the precharge nodes it ran, but the
  operating point came and went with the size of one inverter (DB 2/2 fins failed,
  3/1 ran);
- the runs that worked gave DN of 6.045 periods (driver 3/3 fins) and 5.94 periods
  (DB 3/1, driver 2/4), outside 6 +- 0.01. d1 was 93 ps, CKADC 58 ps after UP (new
  atc_pd), and the run took 32 s in place of 169 s;
- weak pull-downs on the first-stage nodes gave an operating point but stopped the
  DN flip-flop: its precharge fought them and D never rose.

## Cause
Part of it is the new atc_pd, which the oneshot bench loads DIV with: the kit one-shot
with that atc_pd has no operating point either (fdc-pd-keeper-polarity.md). The rest is
the counter: a TSPC stage leaves nodes with no DC path: with CKDCO high, a first-stage node whose
pull-down is off, and a precharged node whose evaluate path is off. The D state loops
back through the count and the ARM cell, so the solver has a latch of floating nodes.
In DN, D rises through two stages and falls through one, so the pulse length depends
on how the output stage is ratioed against the precharge node.

## Fix (open)
The one-shot keeps its kit flip-flops for now (ip/atc_oneshot.sp as before). Next
step: static flip-flops for the four CKDCO-clocked bits (transmission-gate master-slave
with one local clock inverter), which have a DC solution by construction and the same
clock-to-output path for both DN edges. The TSPC draft is kept out of the tree.
