# One-shot: CKDCO windowed as in the settling run

The settling run passes CKDCO to the one-shot only from the edge that ends a divider
period (E0) to ten edges after it. At tt the oneshot bench runs a second time with the
one-shot's clock gated that way, from the E0 edges of the first run, while the divider
keeps its continuous clock. Each clock net then has its own source, resistor and gates.

## What we saw
From the transistor schematics at tt, same schedule, worst over the divider edges:

| figure | continuous | windowed |
|---|---|---|
| T_OC (periods) | 5.9999 | 5.9995 |
| d1 (ps) | 137.6 | 145.0 |
| CKADC after UP falls (ps) | 94.8 | 102.3 |
| CKADC width (ps) | 172.7 | 168.9 |
| CKADC width less decision and latch (ps) | 108.2 | 102.8 |
| DN start after the decision (ps) | 75.7 | 70.4 |
| EARLYB slack to E1 (ps) | 88.2 | 92.7 |

Every row is met in both runs, but the figures are not unchanged, and the bench's
window_change_ps of 2500 ps is not a timing change:
- At the first divider edge DN was already high. With no clock edge before the first
  window, the one-shot keeps the state it powered up in, here DN high, and the first
  window ends it. The bench then paired that edge with the next DN pulse.
- Without the one-shot's clock pin on its net, the divider's clock edges come sooner and
  DIV and EARLYB move 5 to 6 ps earlier against the source. d1, the UP margin and the
  EARLYB slack move by that much. The one-shot's own net now carries only the one-shot,
  so its edges and CKADC width move by a few picoseconds too.

## Still open
- The comparison must give both clock nets the same loads in both runs, so that only the
  gating differs.
- The one-shot's power-up state matters wherever its clock is gated: DN can be high from
  the start until the first window, which overlaps the first real DN pulse. The settling
  run must set the one-shot's flip-flops at its start, or the one-shot needs a reset.
