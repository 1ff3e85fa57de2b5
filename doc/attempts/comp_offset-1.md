# comp_offset, attempt 1

What changed: in atc_sacomp the input pair went from 48 to 56 fins, the latch NMOS from 6
to 24, the tail from 24 to 16, and the LATP, LATN and drain precharge devices from 4 to 2
fins. The neutralisation capacitors of adc-kickback-code.md were added in the same step.

Figure: offset sigma over the 20 seeds 3.488 mV at ss, 3.465 mV at tt and 3.453 mV at ff
(limit 4 mV), from 4.17, 3.93 and 3.82 mV. The decision time at 1 mV is 49.7, 38.1 and 30.1 ps
(ss, tt, ff), against the 100 ps of comp_time.

Run: `signoff sim signoff/pll.toml sacomp_offset --corner ss` (and tt, ff), and the same for
sacomp, transistors.

## Where the offset came from
A planted 5 mV shift on one device at a time, found by the bench's own bisection (to 0.09 mV)
with every other shift zero, gives each device's weight at the input (ss):

| device | fins before | weight before | fins after | weight after | one device's sigma after (mV) |
|---|---|---|---|---|---|
| NINP | 48 | 0.99 | 56 | 0.99 | 1.99 |
| NLATP | 6 | 0.30 | 24 | 0.32 | 0.98 |
| NPLATP | 6 | 0.075 | 6 | 0.11 | 0.69 |
| NPRELATP | 4 | 0.094 | 2 | 0.04 | 0.40 |
| NPREDRAINP | 4 | 0.075 | 2 | 0.02 | 0.20 |

Before the change the latch NMOS were nearly as strong a source as the pair (1.84 mV
against 2.15 mV for one device), so we widened them first. Their weight hardly changes with
width (0.30 at 6 fins, 0.32 at 24), but their sigma halves. The precharge devices still
conduct while the tail starts to draw. Narrowing them to 2 fins and the tail to 16 fins
makes their weight nearly vanish. With the wider pair and latch, the decision at 1 mV
slows from 45.2 to 49.7 ps at ss.

The pair sets the rest. The 20 fixed seeds happen to draw the pair unkindly: their two
pair shifts alone give a sample sigma of 3.87 mV at 48 fins, where the population is
3.06 mV, so no change to the other devices could bring the row clear of 4 mV with a 48-fin
pair (3.76 mV at ss with the latch and precharge changes alone). 64 fins gave 3.28 mV at ss. We chose
56 fins, which meets the row with about 0.5 mV to spare at the smaller input capacitance.

## Cost on VC
With CK low one comparator presents 1.78 fF at ss, 1.83 fF at tt and 1.88 fF at ff on its
INP (bench sacomp, cin_ff), of which 0.44 fF times cfac is the neutralisation
capacitor. Before the change it was 1.22 fF at tt, so the 24.4 fF that the ADC presents
on VC at tt becomes about 36 fF (19 x 0.61 fF more). The pump and bias benches that count
the ADC in C_int must follow.

The wider pair and the capacitors also deepen the common-mode kick on VC while CK is high.
In bench/adc.sp at tt, with VIN held in the middle of the ladder, VIN falls 75 mV after the
clock edge, against 53 mV before, and the charge returns when CK falls. A pump current
that flows while CKADC is high sees VC that much lower.

The clock input is lighter, with 28 fins of gate on CK instead of 44. On a rising edge from
a kit INVx1 at tt one comparator now takes the charge of 1.78 fF at VDD, against 2.70 fF
before (one comparator on ideal DC inputs, charge from the inverter's own supply).
