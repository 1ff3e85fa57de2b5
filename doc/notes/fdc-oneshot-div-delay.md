# One-shot: DN start and CKADC width followed DIV's delay

## What we saw
The design review (DR-12) found that the one-shot's timing depended on where DIV's
delay fell against a DCO period. ARM was set by DIV and cleared by the first CKDCO edge
that met its setup, and that edge both started DN and ended CKADC. With the real
divider at 6 GHz and tt, the next edge came 75 ps after DIV and CKADC was high for 73 ps.
At ss the switch point moved inside 4 to 6 GHz, where CKADC became a runt of 25 to 45 ps
against a 45 ps decision, and DN started late but ended on the count, so it was short.
The old oneshot bench hid this: DIV came from a kit flip-flop, CKADC drove a lumped
41 fF and the modulus was 8 at 6 GHz, which is no operating point.

## Cause
DIV is launched by a CKDCO edge (E0) and arrives 74 to 139 ps later depending on the
corner and the clock drive, a large part of a 167 ps period. A flip-flop clocked by DIV
and cleared by CKDCO turns that delay into a choice between two edges.

## Fix
- atc_div brings out EARLYB, the complement of DIV from a gate of its own on the
  divider's phase flop (fdc-oneshot-early-gate.md).
- The one-shot's first flip-flop samples EARLYB at every CKDCO edge, so it sees the base
  count at E1. The path from the phase flop to that flip-flop must fit in one period,
  and the bench prints its slack. A second flip-flop marks E2, and FIRE is high from E1
  to E2.
- CKADC is FIREB through one slow inverter, a predriver and a driver, so it is high for
  one CKDCO period from E1, a little longer because its fall is made the slower edge.
  No flip-flop that samples DIV ends it.
- The DN flip-flop takes FIRE at E2, and the Johnson count ends DN at E8. DN now starts
  a whole period after CKADC, so its delay line is gone and DN is driven through two
  stages, which keeps its width within 0.01 period at every corner. With the old line of
  three slow inverters, the pulse was 6.015 periods at tt and 6.034 at ss at 6 GHz.

DN ends at E8 and the next CKADC rises after E(D+1), so every modulus above 7 leaves
room. At the least modulus of 10 the bench finds more than 0.75 ns between them.

## Results
From the transistor schematics (ASAP7 BSIM-CMG, ideal passives, estimated wire loads) in
the oneshot bench: atc_div on the CKDCO that clocks the one-shot, atc_adc on CKADC with
VIN 1 mV from the middle tap, atc_pd resetting on DIV, and six divider edges at 4.0, 5.0
and 6.0 GHz with moduli 10, 22, 14, 18 and 30. Each figure is the worst over the edges.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| T_OC (periods) | 5.9999 | 6.0024 | 5.9983 | 5.99 to 6.01 |
| d1, DIV to CKADC (ps) | 137.6 | 130.3 | 142.6 | at least 30 |
| CKADC after UP falls (ps) | 94.8 | 69.9 | 111.7 | at least 30 |
| CKADC width (ps) | 172.7 | 174.2 | 172.1 | |
| CKADC width (periods) | 1.024 | 1.029 | 1.022 | |
| decision and latch of comparator 9 (ps) | 64.5 | 78.9 | 45.8 | |
| CKADC width less decision and latch (ps) | 108.1 | 95.3 | 126.3 | at least 0 |
| DN start after the decision (ps) | 75.7 | 49.1 | 102.5 | at least 0 |
| EARLYB slack to E1 (ps) | 88.2 | 55.7 | 108.0 | |
| E0 to EARLYB falling (ps) | 78.5 | 110.9 | 58.7 | |
| E0 to DIV rising (ps) | 93.4 | 127.7 | 70.2 | |
| DN end to the next CKADC (ps) | 777 | 788 | 769 | |
