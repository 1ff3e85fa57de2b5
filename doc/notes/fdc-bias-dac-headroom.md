# Bias: DAC out of headroom at ss

## What we saw
The first switched-capacitor bias held SREF at VQUARTER (0.17 V) and gave k = 0.936 at
tt but 0.861 at ss in the bias bench. k also fell with the code: at ss it read 0.911,
0.861 and 0.806 at ICP = 16, 20 and 24. A static sweep of the resistor-referenced copy
(pump current at VC = 0.32 V over the master's current) showed the same loss:

| corner | ICP = 20, against ideal | ICP = 24 over ICP = 16, against ideal |
|---|---|---|
| tt | −8 % | −2.3 % |
| ss | −17 % | −8.3 % |

## Cause
Two things took the DAC's drain-source voltage away.
- Each bit's PMOS series switch dropped about 70 mV at ss (40 µA through 8 fins with
  0.5 V of gate drive), not the 10 mV it was sized for.
- The DAC's drains sit at IBN, one NMOS gate-source voltage up (0.40 V at tt, 0.45 V at
  ss and ICP = 24), while the master's drain sat at 0.17 V. The master ran with 0.5 V
  across it and the bits with 0.15–0.2 V, which at ss and 125 C is the edge of
  saturation for these devices.

## Fix
- The bits switch their gates between REFG and VDD (atc_bias_select), so no switch sits
  in the drain path.
- SREF is held at VRL (0.34 V) in place of VQUARTER, and CS halves to keep the current.
  The master's drain-source voltage drops to 0.34–0.36 V, near the bits'. The sampling
  switch becomes a transmission gate, since an NMOS alone has only 0.34 V of drive at ss.

In the static copy the two changes together cut the loss at ICP = 20 to −2.8 % (tt) and
−6.8 % (ss).
