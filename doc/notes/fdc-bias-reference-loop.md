# Bias: reference loop ringing after SREF moved to VRL

## What we saw
With SREF at VRL, the bias block's start at tt rang with a period of about 120 ns and
decayed slowly. The steady-state check of bias_start failed (IBP still moving 0.5 mV in
four periods after 400 ns). A larger CREFG (5 pF) did not help.

## Cause
The loop has two low poles: the amplifier's output on CREFG, and SREF, where CSREF (1 pF)
meets the switched-capacitor resistor. Moving SREF from 0.17 to 0.34 V doubled that
resistor (to 34 kohm at tt), which halved the second pole to about 5 MHz and doubled the
master's gain onto SREF. The unity-gain frequency ended above the second pole.

## Fix
RZERO (17 kohm) in series with CREFG puts a zero on the SREF pole. RZERO x CREFG and the
resistor x CSREF both hold over corners, because the switched-capacitor resistor goes as
1/cfac. A plain 2 pF (CREFGRIPPLE) from REFG to VDD keeps the reference ripple off the
gate line: REFG moves 0.56 mV peak to peak in a reference period at tt, where the
amplifier's output current follows the 37 mV sawtooth on SREF. The start now slews for
some 180 ns and settles within 0.1 mV by 350 ns, and bias_start runs 125 periods.
