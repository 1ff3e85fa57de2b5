# Settling run: the one-shot's counter as a stand-in

## Design
In the settling run the one-shot's counter (the two base-detect flops, FIRE, the Johnson
count of six and DNQ) runs in the logic's simulation beside the oscillator and divider
stand-in, as `oneshot_counter_model` in bench/cosim/dco_div_model.sv. It follows
atc_oneshot's flops and gates edge for edge, clocked by the stand-in's CKDCO window and
sampling its EARLYB, so FIRE is high from E1 to E2 and DNQ from E2 to E8, counted in DCO
edges after the edge that ends the divider period (E0). FIRE and DNQ leave the logic
through the bench's dac_bridge and loop_gate as FIREB and DNQ, into atc_oneshot_drive,
the one-shot's own output stages on transistors (the slow inverter, the CKADC predriver
and driver, the DN stages and their wire loads). atc_oneshot instantiates the same
subcircuit, so lock10, the oneshot bench and the model keep the whole one-shot. No
transistor block of the settling run is clocked by CKDCO, so CKDCO is not analog there.

Each of FIRE's and DNQ's two edges leaves a fitted delay after its CKDCO edge. The fit
(`fits.oneshot_delays`, about 6 s of CPU a corner) runs the whole transistor one-shot
and a copy of atc_oneshot_drive side by side for 20 DCO periods at the run's frequency.
CKDCO and EARLYB reach the one-shot from digital events through the same bridge and
gates as in the run, EARLYB falling where the divider stand-in puts it. The copy's inputs
come the same way, 15 ps after the CKDCO edge that moves them in the whole one-shot. Both
outputs are loaded alike (the comparators' clock buffer input, the pump's DN gate), and
the delay is the whole one-shot's CKDCO-to-output time less the copy's input-to-output
time, judged at CKADC for FIRE and at DN for DNQ. The fit fails unless each output moves
at the counter's edge (E1, E2, E2, E8). The bench prints every part as
`fit_counter_*` lines.

| edge | tt: whole, stages, delay (ps) | ss | ff |
|---|---|---|---|
| FIRE rise (CKADC rise, E1) | 80.0, 46.4, 33.6 | 108.7, 62.5, 46.2 | 60.7, 35.5, 25.2 |
| FIRE fall (CKADC fall, E2) | 86.7, 50.4, 36.3 | 117.8, 66.7, 51.1 | 66.4, 39.8, 26.6 |
| DNQ rise (DN rise, E2) | 53.5, 26.7, 26.8 | 69.8, 32.4, 37.4 | 42.2, 22.7, 19.5 |
| DNQ fall (DN fall, E8) | 53.1, 23.9, 29.2 | 69.9, 29.2, 40.7 | 41.7, 20.4, 21.4 |

These are the fits of `signoff sim signoff/pll.toml loop --corner C` on this tree
(transistor schematic), and at tt and ff also those of the 40 ns copies below. The
divider fit gave 103.29, 143.17 and 76.76 ps at tt, ss and ff, EARLYB 23.4, 33.4 and
17.0 ps ahead of DIV.

## What the stand-in leaves out
- The flops' setup time: EARLYB is sampled as it stands at the CKDCO edge. EARLYB falls
  60 to 110 ps after E0 in a period of about 199 ps, so E1 has at least 89 ps of margin.
- The counter's power-up state. At tt the transistor one-shot fired once at power-up
  (CKADC rose at 0.06 ns) and held DN high until 1.39 ns, before the FDC turned on and
  while PRE held VC. The stand-in starts cleared.
- The counter's own supply current and the load of its clock inputs. The supply is ideal
  in the run, and the oscillator stand-in has no buffer tap to load.
- Any dependence of the delays on the DCO period. The fit runs at the target frequency,
  and the run stays within 0.1 % of it.
- The edge shapes of FIREB and DNQ. They come from the bench's three-fin gate instead of
  the counter's NAND and flop, so XDEL and XDND see a sharper input edge. The fit takes
  that into its delays at the outputs, which is where the comparators and the pump see
  them.

## Comparison with the deck it replaces
We wrote 40 ns copies of the + run at tt and ff from one set of fits of this tree
(transistor schematic, the fits of the bench's own code), once with today's deck (the
whole one-shot on transistors, CKDCO bridged in its windows) and once with the stand-in.
Edges are paired with the nearest one of the other run; VC is read at each run's own
rise of CKADC. CPU is ngspice's from /usr/bin/time, one thread, other simulations on the
machine.

| corner, stand-in's maximum step | edges within (ps): DIV, CKADC, UP, DN | VC at the ADC samples | CPU before | CPU after |
|---|---|---|---|---|
| tt, trap, xtrtol 7, 40 ps | 0.78, 0.71, 0.51, 0.91 | within 0.80 mV | 150.6 s, 3.8 s/ns | 47.9 s, 1.2 s/ns (3.1 times) |
| tt, the same, 20 ps | 0.86, 0.72, 0.51, 0.93 | within 0.89 mV | | 47.4 s, 1.2 s/ns (3.2 times) |
| ff, gear, xtrtol 10 before and 7 after, 40 ps | 0.22, 0.64, 0.45, 0.92 | within 0.43 mV | 184.7 s, 4.6 s/ns | 66.6 s, 1.7 s/ns (2.8 times) |
| ff, the same, 20 ps | 0.28, 0.75, 0.32, 0.95 | within 0.50 mV | | 73.0 s, 1.8 s/ns (2.5 times) |

The deck before kept its 40 ps step. The run takes 20 ps (loop-quiet-edge-stop.md).

The edges of CKADC and DN move by −0.2 to −0.8 ps on average against today's deck, with
the same sign at both corners and both steps, so the fit leaves a small bias (the copy's
loads are the comparators' clock buffer and the pump's gate alone, without the 19
comparators and the pump behind them). At tt it shows as VC lower by 0.3 to 0.9 mV over
the 40 ns. Every difference lies under 1 ps and 3 mV.

The saving exceeds the 2 to 2.7 times expected from the time points alone. ngspice's
statistics of the tt copies (`.option acct`) show both parts:

| tt copy | equations | accepted points | rejected | iterations | load time |
|---|---|---|---|---|---|
| today's deck | 2175 | 6373 | 1610 | 28 322 | 143.0 s |
| stand-in | 1822 | 2798 | 600 | 11 499 | 44.7 s |

The iterations fall 2.5 times, within the expectation, and each iteration costs 1.3
times less, because the counter's devices (six flops and their gates, 353 equations) are
no longer evaluated. UP's edges moved by under 0.52 ps. The comparators' outputs were
not probed in the copies, and VC at their samples moved by under 0.9 mV.

## The cold run at xtrtol 10
With the stand-in, the ff copy on gear at xtrtol 10 (the cold run's setting before)
stopped at 16.053 ns with "timestep too small, cause unrecorded", in the fall of DN at
the end of a count (the DNQ gate's input ramping, DN still high). At xtrtol 7 the same
copy ran to 40 ns, and with trap (xtrtol 10) it stopped at 32.44 ns. A copy whose FIREB
and DNQ came from gates sized like the counter's own outputs (two fins and one, loaded by
two and one inverters) stopped at 11.68 ns on gear at xtrtol 10. The cold settling run
takes gear at xtrtol 7 and, with every corner, a maximum step of 20 ps, since these stops
and one on trap at ss fell on edges after a quiet stretch (loop-quiet-edge-stop.md).

The stops on trap at −40 °C come from a NaN iterate after a long step across a fast edge
of a small node, the comparators' tails and the phase detector's reset among them
(loop-ff-stop.md). The one-shot's counter was not their cause, so ff stays on gear.
