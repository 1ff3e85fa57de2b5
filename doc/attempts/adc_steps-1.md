# adc_steps, attempt 1

What changed: atc_sacomp couples each input to the opposite drain with 0.44 fF, so the
charge an input draws while the comparator decides no longer depends on which side wins
(adc-kickback-code.md). The comparator's sizes changed in the same step (comp_offset-1.md).
The ladder and bench/adc.sp are unchanged.

Figure: worst threshold error 2.00 mV at ff, 1.95 mV at tt and 2.00 mV at ss (limit
4 mV), from 4.75, 3.05 and 1.88 mV. No missing threshold at any corner.

Run: `signoff sim signoff/pll.toml adc --corner ff` (and tt, ss), transistors.

The ramp quantises every threshold to +-1 mV. The DC search of adc-kickback-code.md puts
the errors left at T0 and T18 at 1.6 mV or less against T9 at every corner, so most of
the printed figure is the ramp's resolution.
