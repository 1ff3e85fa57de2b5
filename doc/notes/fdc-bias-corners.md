# Bias: k at the corners and convergence at ff

## k spread
The resistor-referenced first cut sets Icp from VQUARTER and RREF. Delta and Icp both
scale with VDD, so k goes as 1/(rfac x cfac) (DR-4). Bias bench (schematic):

| corner | Icp at ICP = 20 | Delta | k |
|---|---|---|---|
| tt | 55.1 uA | 32.0 mV | 0.944 |
| ss | 45.0 uA | 30.4 mV | 0.750 |
| ff | 67.8 uA | 33.6 mV | 1.208 |

The row k_fdc (0.9-1.05) was met at tt only, and these figures counted 360 fF on VC
where the pump sees about 328 fF while the comparators' clock is low (DR-13).
We also keep the DAC's compression in view. ICP = 63 gives 115 uA at tt and only 69 uA
at ss, because the DAC's devices run out of drain-source voltage above the IBN diode.
The loop's codes (16-24) stay in the linear part at tt.

## Operating point at ff
The first bias bench stepped through the codes with `alter` and `op`. At ff (-40 C)
the operating point with a pump path on, reached from the previous case, did not
converge ("trouble with node b0drive"). `reset` before each case did not help either.
The bench now solves each code with both paths off and switches UP (and DN at code
20) on in a short transient, reading the settled current at its end. Code 1 is left
out: at ff even its operating point with both paths off fails to converge.

## Outcome
The reference current now comes from a capacitor switched by CKREF, and the bias bench
reads k from the DN drop with atc_adc on VC (doc/attempts/k_fdc-1.md). From the transistor
schematic at ICP = 20, k is 0.956 at tt, 0.916 at ss and 0.952 at ff. The operating-point workaround
above no longer applies, since the bias and pump benches start from the periodic steady
state of bench/bias_start.py.
