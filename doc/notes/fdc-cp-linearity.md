# Charge pump: Icp error over the VC trajectory (cp_err unmet)

## What we saw
The project's row asks for Icp within 2 % of its mid value over VC = 0.14-0.50 V
(DR-1). Figures are from the cp bench (schematic, atc_cp with atc_bias at ICP = 20).

| version | tt | ss |
|---|---|---|
| single long device per path, series switch (static sweep, no bench) | 9-13 % | not run |
| cascode as switch, cascode diodes 2 fins (6x density) | 5.5 % | not run |
| same, diodes 4 fins (3x density), present design | 4.3 % | 14.1 % |
| same, diodes 8 fins (1.5x density) | 3.6 % | not run |

The 8-fin version starved the sources (k fell to 0.73). Its DN turn-on also slowed,
because the driver's PMOS sees only VCASN = 0.23 V, so up/down mismatch rose to 19 %.
We kept the 4-fin version.

At tt the worst points are DN at VC = 0.14 V (-4.3 %) and UP at 0.50 V (-3.5 %). At
ss, UP at 0.50 V is 14 % low: the path has 0.165 V of headroom, and the cascode leaves
saturation.

## With the switched-capacitor bias and the ADC on VC
The cp bench now holds VC at the seven levels with atc_adc on it, clocked once a period,
and starts from the bias block's periodic steady state. With the new bias (Icp near
50 µA in place of 53 µA) the figures are:

| figure | tt | ss | ff |
|---|---|---|---|
| worst DN error, at 0.14 V | −5.9 % | −10.1 % | −3.7 % |
| worst UP error, at 0.50 V | −3.4 % | −17.3 % | −1.2 % |
| up/down mismatch at 0.32 V | −0.8 % | −4.4 % | +0.8 % |

The pump is unchanged. Its sink loses more at 0.14 V at tt than with the resistor
bias's 54 µA, which we have not traced. A regulated cascode was tried as the third
attempt (doc/attempts/cp_err-3.md), with the cost of the remaining error.

## Cause
A single FinFET of any length in this kit varies by about 10 % in current over a
0.36 V drain swing. A cascode fixes that, but two stacked devices in weak inversion
need about 4 kT/q each (0.2 V in all) to hold 2 %. The trajectory leaves 0.14 V at
the bottom and 0.2 V (tt) or 0.165 V (ss) at the top.

## Fix (open)
This needs an architectural step, not more sizing:
- a regulated (gain-boosted) cascode, with PMOS-input amplifiers holding the
  sources' drains at a few tens of mV, so that the cascode gets nearly all the
  headroom;
- or a trajectory moved up by about 40 mV at the bottom and down at the top, which
  changes DR-1's budget and the ladder.

The pump's own charge errors at the pulse edges are constant per pulse. They are part
of the 1 ns-pulse figures above and show as the 3.8 % up/down mismatch at the middle
(tt).
