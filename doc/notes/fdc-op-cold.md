# Operating point at -40 °C

## What we saw
`op` of atc_pd alone at ff (-40 °C, 0.735 V) fails with REF and DIV both high and both
low. Dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all fail, with "trouble with node xdut.xupff.ckb", a plain inverter
output. The same happens with the tt and ss models at -40 °C, and not with the ff models
at 25 °C. A single flip-flop alone fails as well (atc_pd_edge with its clock high, and
the one-shot's atc_oneshot_dffr). The kit-cell atc_pd fails at ff too, and at tt with
both inputs high. atc_bias with atc_cp (ICP = 20, PRE high) fails at ff with "trouble
with node vrh". At -40 °C even a single NAND gate needs gmin stepping.

## Cause
Temperature, not the process corner. We think it is leakage: at -40 °C an off fin
passes so little current that a node between two off devices (a stack or keeper node)
is nearly floating, and Newton has almost no conductance there. A shunt conductance of
1e-10 S on every node is enough, and 1e-11 S is not.

## Fix
Nothing in the IP. The pd and oneshot benches ramp the supply from 0, so their
operating point is trivial. A deck that needs an operating point at ff sets
`.option rshunt=1e10` (1e11 and 1e12 are not enough for atc_pd). With it, atc_pd alone
converges to the cleared state with both inputs high and both low, and atc_bias with
atc_cp converges with PRE high and with PRE low.
