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

## The product's loop on trap: the phase detector's reset
On a side branch with the comparator's tail precharge out and the cold settling run on
trap, `signoff sim signoff/pll.toml loop --corner ff` fitted the stand-in (PV 0,
band 25, preset 42, start 39, KDCO 1693 kHz) and started the pair. The −100 ps partner
ran its 137.5 ns to the end on trap, 17.5 minutes of wall time. The +100 ps run stopped at
70.6989 ns with "Timestep too small; timestep = 5e-23: cause unrecorded", 7.5 minutes
into its run, so the bench failed.

A copy of that deck with every node saved from 70.3 ns stopped at the same instant. The
ADC took no part in it: CKADC was low and every comparator output static from 70.3 ns on.
The chain was in the phase detector:

| time (ns) | event |
|---|---|
| 69.10 | REF rises (the loop is still settling and DIV is 1.5 ns late) |
| 70.62 | DIV rises, DIVQ sets and RESETA falls |
| 70.65 | UP ends |
| 70.66 to 70.68 | RESET high, UPQ and DIVQ cleared |
| 70.6936 to 70.6989 | last accepted step, 5.3 ps long |

In that step RESET fell from 0.336 to 0.059 V, the reset inverse of both edge flip-flops
(xpd.xupff.rb and xpd.xdivff.rb) rose from −3 mV to 0.422 V, their master NOR stack nodes
(xpd.xupff.mxp, xpd.xdivff.mxp) fell from 0.70 to 0.46 V and the master NAND stack nodes
(MAN) from 0.37 to 0.24 V. So the step spans the release of the reset in both flip-flops.

With `set ngdebug` the same copy shows what failed next. Every Newton attempt of the next
step, from the first one down to 5e-23 s, ended with "non-convergence, node refin is nan".
REFIN is only the first node that is not held by a source, and the whole solution is NaN.
A NaN iterate stays in the solution vector, so every retry starts from it and the step
can only shrink to the minimum. ngspice records no node for this, which is why the message
says "cause unrecorded". The comparator tails' stop earlier in this note is most likely the
same failure at another fast edge.

The circuit's state at the stop is sound. The FDC alone (every node's voltage at
70.6989 ns as its initial condition, the bridge outputs and the reference replayed as
PWL sources, the same options) ran on past the stop, and so did restarts from 3, 5, 8
and 12 saved points earlier. The failure needs trap's own history, a long step across
the fast rise of RB.

Several nodes of our own gates sit beyond the rails at that instant. Each is a stack node
between two off devices, and the kit's model cards have no junctions (cfs = cfd = 0 and an
empty junction section), so at −40 °C nothing pulls such a node back:

| node | at the stop | in the 0.4 ns before |
|---|---|---|
| xpd.xresetnand.x | −0.115 V | down to −0.118 V |
| xpd.xupff.mxp, xpd.xdivff.mxp | 0.456 V | up to 0.840 V |
| xpd.xupff.skp | 0.808 V | |
| xpd.xupff.m | 0.001 V | up to 0.833 V while cleared |
| xoneshot.xbnext.x, xoneshot.xcnext.x | 0.818 V | |

We have not shown which device's evaluation first returned NaN, so these are where we would
look next, not a found cause.

## What we tried on the reset
Both runs below are copies of the stopped deck (the same fits, trap, chgtol 1e-16,
rshunt 1e10), run to 70.75 ns with one ngspice thread. Their CPU times are from
/usr/bin/time while other simulations ran on the machine.

| change | result | CPU |
|---|---|---|
| none | stopped at 70.6989 ns | 535 s and 605 s in two runs, 7.6 and 8.6 s a ns |
| reset driver XDELAY3 at 4 fins a side instead of 2, in a copy of the cell netlist | stopped at 22.5583 ns, at the reset release again: RESET 0.287 to 0.023 V and both RB −0.010 to 0.440 V in one 4.4 ps step, then NaN | |
| charge tolerance 1e-17 | ran past 70.75 ns | 954 s, 13.5 s a ns |

A sharper reset edge moved the stop earlier and left the same step across the release of
RB. RB swings about 0.2 fC (roughly 0.3 fF of gates and wire times 0.735 V, an estimate),
close to the charge tolerance, so the step control takes little account of it. Dividing
the tolerance by ten carried trap past this stop, but at more CPU than gear.

## Trap against gear on the partner
The −100 ps partner's deck of that run (137.5 ns, the same fits) ran to its end on both
methods, each alone with one ngspice thread and CPU from /usr/bin/time: trap in 932 s
(6.8 s a simulated ns), gear in 1407 s (10.2 s a ns). Over the whole run every edge of
DIV, CKADC, UP and DN agreed between the two within 2.7 ps, and VC within 2.1 mV. Both
gave a least trail of 814.5 ps with no slip, VC between 0.198 and 0.480 V and T_OC of
5.997 to 5.999 periods (transistor schematic, the bench's own analysis). Trap would save
about a third of the cold run's CPU, still well above the 3.8 s a ns that the CI budget
asks for.

## Where it stands
We found no change to the phase detector that cures the stop at its cause. Every change
to the deck moves the stop, so a cure can be shown only by the whole ff pair running on
trap, and the next fast edge of a small node may stop it again. The cold settling run
therefore stays on gear, and the comparator keeps its tail precharge, since leaving it
out did not let trap run. Gear at xtrtol 10 runs the pair (loop-cpu-time.md).

The +100 ps deck of the side branch's run (397.5 ns) ran to its end on gear, with the
comparator without its tail precharge, in 4179 s of CPU (10.5 s a simulated ns, alone
with one ngspice thread, xtrtol 7). By the bench's own analysis of that run (transistor
schematic, behavioural oscillator and divider): LOCK rose at cycle 71 and held, frequency
error −84.8 ppm over the last 64 periods, windows of 16 at −241.8, −65.8, −67.0 and
+35.4 ppm, least trail 794 ps with no slip, VC between 0.200 and 0.481 V, T_OC 5.997 to
5.998 periods. Its first window misses row lock_swing as the bench's run does
(doc/attempts/lock_swing-1.md).
