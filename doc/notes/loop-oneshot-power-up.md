# Settling run: the one-shot's power-up state at the first FDC edge

## What we saw
In the settling run at tt the frequency error jumped by about 7000 ppm in the second
period after the FDC turned on, and the phase error rose from 0.47 to 0.61 cycles before
it decayed. The model, started on the same edge, shows no such jump.

The waves of that run (transistor schematic, `signoff sim signoff/pll.toml loop --corner tt`)
show why. CKADC rose at 0.06 ns and stayed high until the first CKDCO window at 6.1 ns,
and DN rose at 6.158 ns, 67 ps before the first divider edge, while PRE still held VC.
Both are the one-shot's power-up state: its clock is gated until the first window, so
nothing moved it before (fdc-oneshot-window.md). When CKADC fell, the comparators
returned the charge they had taken from VC at power-up, and PRE, which had replaced that
charge, was releasing at that moment. VC stood 80 mV above VMID at the first sample
(+7.4 taps), so the first two samples read y = +2, the fine code went to its rail for a
period, and the loop then had to undo that.

## Cause
The run's start, not the loop. On the chip the one-shot is clocked long before the loop
closes, during band search, so it is in its idle state (CKADC and DN low) at the first
FDC edge. The settling run gates CKDCO from power-up.

## Fix
The stand-in passes CKDCO for its first 16 edges (about 3 ns, `POWER_UP_EDGES` in
bench/cosim/settle_top.sv), while PRE holds VC and long before the first divider edge
at about 6 ns. The one-shot then runs out its count and CKADC and DN fall within the
first 1.4 ns. In a 26 ns copy of the tt deck with this change, VC at the first sample
was 0.24 taps above the window's centre, and the phase error at the first four
reference edges from the step was 0.505, 0.522, 0.497 and 0.484 cycles, against
0.506, 0.522, 0.474 and 0.432 in the model on the same start.
