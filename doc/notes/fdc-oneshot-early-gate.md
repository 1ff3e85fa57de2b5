# One-shot: EARLYB no sooner than DIV

## What we saw
The first EARLYB was a copy of the divider's DIV gate (NAND3 of phb, arm and RSTN,
2-fin stack, 1-fin pull-ups) driving the port wire of 1 fF and the one-shot's first
flip-flop. In a divider deck at 6 GHz, ss, with the clock from a 12-fin gate, it fell
147 ps after the CKIN edge that launches DIV, while DIV rose after 120 ps. In the first
oneshot run at tt it fell 2 ps ahead of DIV at 4 GHz and 3 ps behind it at 6 GHz.

## Cause
DIV comes from phb through a lightly loaded NAND3 and a 3-fin inverter, so its two stages
scale up the drive. A single gate that hangs on phb has to be kept small, or it slows
phb and DIV with it, and then drives the whole port load alone through a stack of three.

## Fix
EARLYB is a NAND2 of phb and arm with a 4-fin stack. RSTN is not needed there, because
the phase flop holds phb low in reset. In the same divider deck at ss it falls 116 ps
after the CKIN edge, against 122 ps for DIV. The gate's load on phb makes DIV 4.2 ps
later than in the same deck without it (117.5 ps). We also tried a 3-fin stack (122 ps) and a plain inverter on phb without
arm (113 ps); the inverter would fire the one-shot in the first base after release,
when arm is still low and DIV stays low.

The gain over DIV is small. What the fix needs from EARLYB is a path from the divider's
phase flop to the one-shot's first flip-flop that is timed once, within one CKDCO period,
and whose load does not change with the phase detector and the logic on DIV. The oneshot
bench prints its slack as early_slack_ps.
