# Settling run at ff: "timestep too small" at the comparators' decision

## What we saw
The settling run at ff stopped at 38.7768 ns with "Timestep too small; time =
3.87768e-08, timestep = 5e-23: cause unrecorded". The deck alone, rerun from the run
folder with its .spiceinit, stopped at the same instant, also with every node saved from
38.2 ns on and with `itl4=50`, so the stop is not the iteration limit.

At the stop the ADC clock had just risen (CKADC at 38.754 ns) and the tails of all 19
comparators were falling together, from 0.756 V to 0.32 V in the last 5 ps, with VC
kicked down by 17 mV. The kick was common to VC and the taps, and every comparator's
input was 3 to 39 mV from its tap, so no comparator was near balance. ngspice named no
node. At ff and −40 °C several stack and keeper nodes of our own gates sit up to 0.1 V
beyond the rails (xoneshot.xbnext.x at 0.81 V, xpd.xresetnand.x at −0.127 V, the
comparators' latch nodes at 0.85 V in precharge).

We bisected on copies of the deck run to 60 ns, with the clock pin of a set of
comparators tied to VSS in a copy of atc_adc:

| comparators clocked | method | result |
|---|---|---|
| none | trap | ran to 60 ns |
| 0 to 9 | trap | past 50 ns |
| 10 to 18 | trap | stopped at 25.70 ns, 23 ps after a rise of CKADC |
| 11 | trap | stopped at 27.20 ns |
| 18 | trap | stopped at 6.267 ns, in the phase detector's reset |
| all | gear | past 45.9 ns |
| 10 to 18 | gear | past 30.9 ns |
| 18 | gear | past 24.8 ns |

## Trap against gear, edge by edge
We took the deck that `signoff sim signoff/pll.toml loop --corner ff` wrote on this tree
(transistor schematic, fits of that run) and ran a 40 ns copy twice, with the cold
options and the trapezoidal rule, and with gear as the bench runs it. Trap stopped at
22.4954 ns, again "timestep 5e-23, cause unrecorded"; gear ran to 40 ns. Up to 22.49 ns
every edge of REF, DIV, CKDCO, CKADC, UP, DN, EARLYB and the 19 comparator outputs agreed
between the two within 0.52 ps, and VC within 2.8 mV, so nothing drifted before the stop.

A copy of each with every node saved from 22.3 ns showed the chain:

| time (ns) | event |
|---|---|
| 22.414 | CKDCO's bridge output rises (the digital edge enters) |
| 22.425 | CKDCO at half supply, one-shot counts |
| 22.474 | CKADC at half supply |
| 22.493 to 22.495 | CKLOCAL, the ADC's clock buffer output, passes 0.5 V |
| 22.4954 | stop, 81 ps after the digital edge and 21 ps after CKADC |

In the last step that trap accepted (2.4 ps long) the tail of every comparator
(xadc.xcomparatorN.tail) fell from 0.639 to 0.257 V, after the clock's coupling had
lifted it 20 mV above VDD, and VC fell 16 mV. No node alternated in sign over the last
steps. The next step failed Newton at every length down to 5e-23 s, which is ngspice's
minimum step divided by 8, so the stop is Newton failing and not the truncation error.
Gear went through the same collapse (0.75 to 0.10 V in 4 ps) in steps of 0.5 to 1.2 ps,
and VC then fell 89 mV over 35 ps while comparator 9 (tap 0.441 V, VC 0.437 V) resolved.

## Cause
The comparators' tails. NPRETAIL precharges each tail to VDD in the low phase, so at
every rise of the ADC clock 19 tails, each with a 16-fin tail device and a pair of 56-fin
input devices, fall by about 0.65 V together within 3 to 4 ps, and at −40 °C that edge
is the fastest in the deck. The trapezoidal rule's step, chosen from a flat history at
trtol 7, lands across 0.4 V of that collapse, and Newton then finds no solution from
there. The node is xadc.xcomparatorN.tail in ip/atc_sacomp.sp. The stop moves with every
change to the deck because it falls on whichever decision first meets such a step.

We tried cures on the trapezoidal rule on the same 40 ns copy (CPU time from
`/usr/bin/time`, one ngspice thread, other simulations on the machine):

| options | result | CPU |
|---|---|---|
| gear, chgtol 1e-16, rshunt 1e10 (the bench) | 40 ns | 264.6 s, 6.6 s a ns |
| trap, chgtol 1e-16, rshunt 1e10 | stopped at 22.4954 ns | 103.4 s to the stop, 4.6 s a ns |
| trap, default chgtol, rshunt 1e10 | stopped at 7.66 ps, at power-up | |
| trap, chgtol 1e-16, rshunt 1e10, xtrtol 3 | 40 ns, edges within 3.6 ps of gear | 434.7 s, 10.9 s a ns |
| trap, chgtol 1e-16, rshunt 1e10, xtrtol 1 | 7.7 ns in 150 s, stopped by us | about 19 s a ns |

A tighter truncation-error control carries trap through, but at more cost than gear.

## Fix
The settling run at −40 °C keeps gear (`SETTLE_COLD_OPTIONS` in bench/loop.py). The shunt
stays. lock10, tt and ss keep the trapezoidal rule.

The cure at the cause belongs to the ADC, and we propose it with this evidence: leave the
tail without a precharge (NPRETAIL out of atc_sacomp), so that it starts each decision
where the input pair left it instead of at VDD. On a copy of the corner's cell netlist
with that one device removed (ip/ unchanged), trap with the cold options ran the 40 ns ff
copy through in 231.6 s of CPU (5.8 s a ns, against 264.6 s on gear with today's
comparator). The ten ADC codes were those of the gear run, every loop edge (REF, DIV,
CKDCO, CKADC, UP, DN, EARLYB) lay within 0.57 ps of it and every comparator output within
3.3 ps, and the drop of VC in the 60 ps after CKADC rose was 74 to 88 mV against 85 to
105 mV. The whole 330 ns ff deck on trap with the same change ran to its end in 1893 s
of CPU (5.7 s a simulated ns, against 9.6 s on gear over the first 89.5 ns of the bench
with today's comparator), with no time reversal reported: frequency error +8.4 ppm over
the last 64 of 81 reference periods, least trail 782 ps with no slip, VC between 0.198
and 0.489 V, T_OC 5.997 to 5.999 periods (transistor schematic with that one device out
of atc_sacomp, fits of today's `signoff sim signoff/pll.toml loop --corner ff`). The
comparator's offset, decision time and kickback must be measured again by the ADC bench
before the change is made.

That cure did not hold for a longer deck. With the tail precharge left out (the ADC bench
then gave a worst threshold error of 2.07 to 2.24 mV over the corners, and sacomp an
offset sigma of 3.49 to 3.54 mV and a decision of 27.5 to 47.0 ps, all within their rows)
and the settling run on the product's gains with 97 edges after the step, trap at ff
stopped again with "timestep too small" at 70.7 ns. We did not find that node, so the
comparator keeps its tail precharge and the cold settling run keeps gear.

The whole settling run at ff ran to its end on gear, 330 ns in 3512 s of ngspice while
other simulations ran on the machine (10.7 s a simulated ns), after 389 s of fits. From
the transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
`signoff sim signoff/pll.toml loop --corner ff`: frequency error −6.7 ppm over the last 64
of 81 reference periods, least trail 815 ps with no slip, VC between 0.205 and 0.473 V,
T_OC 5.997 to 5.998 periods.
