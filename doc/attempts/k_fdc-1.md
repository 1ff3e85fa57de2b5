# k_fdc, attempt 1

What changed: atc_bias takes its reference current from a switched capacitor clocked by
CKREF in place of a resistor. CS (126 fF x cfac) takes VRL x CS of charge from SREF each
reference period, and VRL, like Delta, comes from the supply divider, so k is a ratio of
CS to the integrating capacitance. The DAC's bits switch their gates (no series switch),
and a zero in the reference loop damps its start (doc/notes/fdc-bias-dac-headroom.md,
fdc-bias-reference-loop.md). The bias bench now reads k from the drop of VC over one DN
pulse of six DCO periods (Nint x fref, Nint = ICP), in steps of Delta read at the ADC's
VRH and VRL, with atc_adc on VC and clocked between UP and DN as in the loop.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
bias bench:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| k at ICP = 20 (DN drop) | 0.956 | 0.916 | 0.952 | 0.9–1.05 |
| k at ICP = 16 | 0.970 | 0.952 | 0.962 | |
| k at ICP = 24 | 0.933 | 0.862 | 0.936 | |
| k from the UP rise, ICP = 20 | 0.947 | 0.889 | 0.952 | |
| Delta | 32.00 mV | 30.38 mV | 33.60 mV | |

Run: `signoff sim signoff/pll.toml bias --corner tt` (and `ss`, `ff`) in this tree.

The row is met at the three corners. k still falls with the code, by 4 % from ICP = 16 to
24 at tt and 9 % at ss, so at ss and Nint = 24 (6 GHz) k is 0.86, below 0.9. The loss is
in the mirror chain from the DAC to the pump's sources, where the drain-source voltage
left above IBN shrinks as IBN rises with the current. The row holds ICP = 20 only, and
the ICP = 24 figure is printed for the record.
