# One-shot: CKDCO windowed as in the settling run

The settling run passes CKDCO to the one-shot only from the edge that ends a divider
period (E0) to ten edges after it. At tt the oneshot bench runs a second time with the
one-shot's clock gated that way, from the E0 edges of the first run, while the divider
keeps its continuous clock. The divider (CKDCO) and the one-shot (CKOS) have a clock
driver each in both runs, with the same source, resistor, gates and wire loads, so that
the only difference between the runs is the gating.

## What we saw
From the transistor schematics (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
oneshot bench at tt, same schedule, worst over the divider edges from 4.0 to 6.0 GHz:

| figure | continuous | windowed |
|---|---|---|
| T_OC (periods) | 5.9995 | 5.9995 |
| d1 (ps) | 141.33 | 141.33 |
| CKADC after UP falls (ps) | 98.55 | 98.55 |
| CKADC width (ps) | 172.73 | 172.73 |
| CKADC width less decision and latch (ps) | 113.49 | 113.49 |
| DN start after the decision (ps) | 81.04 | 81.04 |
| EARLYB slack to E1 (ps) | 92.77 | 92.77 |

The largest change of any one-shot timing, paired edge by edge, is 0.0014 ps
(window_change_ps). The continuous run's d1 is 141.3 ps against the 137.6 ps that the
shared clock net gave, because the divider's clock net no longer carries the one-shot.

## Faults found on the way
- With the clock gated from the start, the one-shot kept its power-up state (DN high)
  until the first window, and the bench paired the first divider edge with the wrong DN
  pulse. In the product CKDCO runs from the oscillator's start while the divider is held
  in reset, and eight clock edges with EARLYB high clear the one-shot. The windowed run
  now passes the first ten cycles, as the product's clock would.
- With equal loads, CKADC still rose 3.7 ps later in the windowed run at 6 GHz. atc_div
  holds EARLYB low for its whole base count (7, 11 and 15 cycles here), so with B above
  eight EARLYB rose after the window had closed. XS0 and XS1 kept BASE1 and BASE2 high
  across the gap, and at the next window XS1 updated only at E1, so FIREB waited for
  BASE2B. The bench window now stays open until two edges after EARLYB rises.

## The settling run's window closed before EARLYB returned
The stand-in's window ran to ten edges after the divider edge (WINDOW_AFTER = 10), but the
divider fit gives DIV high for its base count, 11 cycles at every corner, so the
one-shot's base stages kept their state across the gap, the case above, while the
oneshot bench checked a window of its own that stayed open until two edges after EARLYB
rose.

Fix: the stand-in's window runs to window_after(DIV_HIGH) = DIV_HIGH + 2 edges after the
divider edge (13 at tt). compile_settle in bench/loop.py refuses a window shorter than
that, and dco_div_model stops on one. The oneshot bench's windowed run now takes the same
rule from bench/loop.py, with DIV_HIGH the base count of the period that each divider
edge starts (7, 11 and 15 cycles here), and no longer looks at EARLYB.

With that window, oneshot bench at tt (transistor schematic, `signoff sim
signoff/pll.toml oneshot --corner tt`): every windowed figure equals the continuous one
to the digits printed, and window_change_ps is 0.0015.

## What the settling run must keep
The window must stay open until DIV_HIGH + 2 edges after each divider edge. It is
closed while the divider is in reset, so the one-shot would keep the state that its start
(uic, no initial condition on the one-shot) gives it. The stand-in therefore also passes
its first 16 edges (loop-oneshot-power-up.md).
