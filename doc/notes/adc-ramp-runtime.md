# ADC ramp run time and resolution

The first bench/adc.sp ran `tran 1p 329n` and took 50 minutes at tt. With no maximum
step given, ngspice caps the step at 1 ps everywhere, so the quiet 3.5 ns of every
4 ns cycle cost as much as the clock edges: 7.4 s of CPU for each ns (tt, 17 ns trial
on an idle machine). Three corners of it break the 30-minute aim of CI.

Cause of the 1 ps step: at the default reltol (1e-3) a maximum step of 5, 10 or 20 ps
stops the run at the first clock edge with "timestep too small" on `clockin`, the input
of the kit clock inverter (tt, 6 ns trials). Gear, itl4 = 100 and KLU stop at the
same point, so it is not trap ringing.

Fix: `.option reltol=1e-4 chgtol=1e-16` and `tran 1p 329n 0 50p`. The tighter tolerance
keeps the steps at 0.3 to 1.5 ps while the comparators decide, and the quiet part of the
cycle takes steps up to 50 ps. In a 10 ns trial the tap T9 before each edge, its kick minimum and maximum,
and VIN agree with the 1 ps run within 20 uV (tt). The bench also reports a failure if
the transient ends before 329 ns.

Result (bench adc, tt, transistors): every comparator first reads high in the same clock
cycle as in the 1 ps run, and VIN at the bracketing edges moves by 10 uV at most.
th_min -74.345 mV (was -74.341), th_max +73.697 mV (was +73.707), step_err 3.051 mV
(was 3.047), missing 0 (was 0). The sign-off run took 3.5 minutes instead of 50.

Kept as they were:
- The 250 MHz clock. 2 ns after a clock edge T9 is still 2.9 mV away from its value
  at the next edge (1 ps run, tt). At a 2 ns period that residual would move the
  thresholds by the amount the bench is there to measure.
- The 2 mV-a-cycle ramp over the whole window. The thresholds are 8 mV apart, so the
  ramp spends 4 cycles on each. A window narrower than 8 mV around each ideal threshold
  would assume the error it measures. Each threshold is the midpoint of the 2 mV
  bracket of VIN at the clock edges, so the resolution is +-1 mV.

At tt the threshold errors run from -3.0 mV at T0 to +2.4 mV at T18, nearly linear in
the tap index. VIN takes the kick of all 19 comparators, and a comparator far from its
threshold kicks its winning input harder, so the kick on VIN grows with the code while
a tap's does not. A DC search below the ramp's resolution confirmed this, and the
comparator now cancels it (adc-kickback-code.md).
