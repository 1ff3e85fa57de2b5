# Band search: a count window opened before DIV was running

## Failure

The first cut of atc_bandsearch opened each count window a fixed SETTLE_CYCLES (4)
reference cycles after setting the DCO codes, whether or not DIV was toggling. The
counter in the divider's domain only starts when its synchroniser sees the gate, so a
divider released after the window opened gave a short count with no error. The same
happens when DIV stops inside a window and restarts before the result timeout, and a
divider that stopped with the gate high kept its partial count and added it to the next
window if it resumed while that window was open.

The unit bench shows it once each count is also checked against the DIV period (a window
of 2^K reference periods holds 2^K T_ref / T_DIV edges, within one). With K = 10 and the
divider released 12 reference cycles after `start`, the first window counted 2240 edges
against 2253.1. Released 200 cycles after `start`, it counted 1827 against 2253.1, and the
search finished without an error on band 32 where band 31 is nearest. The edge count inside the gate agreed with the DUT in
both cases, because the window itself was short, so that check alone could not catch it.

The start-up sequence makes this likely rather than rare, because the search can be
started on the same edge that releases the divider.

## Fix

Each window is preceded by an `arm` toggle that goes through two flops in the divider's
domain and comes back through two flops on the reference clock. The gate opens only
when the echo matches, so DIV was running within the last few reference cycles and its
flops have seen the gate low (which also clears a stale count). Without an echo within
RESULT_TIMEOUT (32) reference cycles the search stops with error 3. The cost is about one
reference cycle per window.

The bench now releases the divider 12 cycles after `start` (the search must succeed with
whole windows) and 200 cycles after `start` (error 3), and checks every count against the
DIV period as well as against the edges inside the gate.

## Still open

A divider that stops and restarts within one window, inside the result timeout, still
returns a short count. This needs a fault in the divider itself and is not detected.
