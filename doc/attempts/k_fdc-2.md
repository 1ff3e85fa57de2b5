# k_fdc, attempt 2

What changed: the comparators were widened for their offset (doc/attempts/comp_offset-1.md)
and gained neutralisation capacitors, which raised the ADC's load on VC while its clock is
low from about 24 fF to about 36 fF. With CS left at 126 fF, k fell by 3.5 % and the row
missed at ss (0.886 at ICP = 20; 0.924 at tt). CS is now 131 fF x cfac, scaled by the
ratio of the integrating capacitance the pump sees, about 340 fF against 328 fF.

Figures, transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
bias bench with the widened comparators on VC:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| k at ICP = 20 (DN drop) | 0.957 | 0.910 | 0.955 | 0.9–1.05 |
| k at ICP = 16 | 0.972 | 0.950 | 0.965 | |
| k at ICP = 24 | 0.934 | 0.852 | 0.939 | |
| Delta | 32.00 mV | 30.39 mV | 33.61 mV | |

Run: `signoff sim signoff/pll.toml bias --corner tt` (and `ss`, `ff`) in this tree.

The row is met at the three corners, with 1 % of margin at ss. k at ICP = 24 stays under
0.9 at ss, for the reason given in attempt 1.
