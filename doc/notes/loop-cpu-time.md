# Closed-loop runs: CPU time

The settling run costs about 50 ms of CPU an accepted time point at tt, and in a run at
ff with ngspice's statistics 90 % of the analysis time went to loading the matrix (2171
equations), that is to evaluating the BSIM-CMG devices at every Newton iteration. Its cost is the number of time points and the
iterations each takes, and the deck's edges (the CKDCO window, the comparators' decision,
the phase detector's reset) set most of both. We tried the levers below, each on one
bench at one corner, on copies of the deck that `signoff sim signoff/pll.toml loop
--corner C` wrote on this tree (transistor schematic, the fits of that run), cut to
40 ns. CPU time is ngspice's user and system time from `/usr/bin/time`, one ngspice
thread, while other simulations ran on the machine, which moves a figure by about 10 %.
The first 40 ns hold the power-up and the FDC's start, so they cost more a nanosecond
than a whole run.

| lever | corner, run | before | after | taken |
|---|---|---|---|---|
| ff on trap instead of gear | ff, 40 ns copy | gear 264.6 s, 6.6 s/ns | trap stops at 22.5 ns (4.6 s/ns to there); trap at xtrtol 3 runs, 434.7 s, 10.9 s/ns; trap without the comparators' tail precharge runs, 231.6 s, 5.8 s/ns | no, the ADC must change first |
| maximum step 40 → 100 ps, output delay 120 ps | tt, 40 ns copy | 260.6 s, 6.5 s/ns (40 ps, 120 ps delay) | 277.5 s, 6.9 s/ns | no |
| start at the blocks' idle state | tt, first 0.45 ns, 40 ns copy | 8.0 s for the power-up | chgtol 1e-14 or 1e-15 stops at 0.26 ns | no |
| divider fitted at one modulus | tt, divider fit | 126.3 s, 23.6 ns in two runs | 68.0 s, 11.3 ns in one run | yes |
| lock10 step 2 → 4 ps | tt, 12 ns copy of the +100 ps run | 2 ps: 478.3 s, 39.9 s/ns | 4 ps stops at 2.144 ns, 3 ps at 2.141 ns | no |
| the one-shot's counter in the logic's simulation, its output stages on transistors, no analog CKDCO | tt and ff, 40 ns copies | tt 150.6 s, 3.8 s/ns; ff (gear, xtrtol 10) 184.7 s, 4.6 s/ns | maximum step 20 ps: tt 47.4 s, 1.2 s/ns; ff (gear, xtrtol 7) 73.0 s, 1.8 s/ns; edges within 0.95 ps, VC within 0.89 mV | yes |

## The one-shot's counter
The counter's stand-in (loop-oneshot-standin.md) took the CKDCO windows out of the deck.
On the tt copy the accepted time points fell from 6373 to 2798 and the Newton iterations
from 28 322 to 11 499, within the 2 to 2.7 times expected, since the windows also held
UP's fall and the comparators' decisions, which stay. Each iteration also costs 1.3 times
less, with 353 of 2175 equations gone, so the copy runs 3.2 times faster at tt and 2.5
times at ff. At ff the cold run's xtrtol went back from 10 to 7, because the copy at 10
stopped at 16.05 ns in a fall of DN, and every corner's maximum step went from 40 to
20 ps, which cost nothing at tt and 10 % at ff (loop-quiet-edge-stop.md). ff on trap
stopped at 32.44 ns, so it stays on gear.

With the stand-in, the 20 ps step and 113 edges after the step, the whole bench ran at
each corner with `signoff sim signoff/pll.toml loop --corner C`, one corner at a time on a
machine with six to eight other runs. CPU a simulated ns is the bench's
run_cpu_seconds_per_ns (the pair and the pump's deck over both runs' 461.5 and 145.5 ns):

| corner | method | CPU a simulated ns | CPU minutes of the bench | wall minutes |
|---|---|---|---|---|
| tt | trap | 1.35 | 16.4 | 11.4 |
| ss | trap | 1.33 | 15.6 | 11.4 |
| ff | gear | 2.13 | 24.1 | 17.5 |

Every corner is under 3.8 s a simulated ns, and the three corners take 56.1 CPU-minutes.

## ff on trap
The stop at −40 °C is the comparators' tails collapsing from VDD at each decision
(loop-ff-stop.md). Trap with a tighter truncation-error control runs through it, but
costs more than gear. With the tail precharge left out of a copy of the comparator, trap
ran through at 12 % less CPU than gear with the same ADC codes, so the cold settling run
keeps gear until the ADC takes that change.

## Maximum step
With the output delay at 120 ps in both, a 100 ps maximum step moved no edge by more than
0.74 ps against 40 ps over the 40 ns (DIV 0.17 ps, CKADC 0.19 ps, EARLYB 0.74 ps, VC
1.1 mV), but saved no time: only 351 of the 5789 time points at tt were at the 40 ps
limit, 14 ns of the 40. Today's deck (40 ps, 50 ps delay) took 289.9 s on the same copy.
A 200 ps step stopped the run at 6.27 ns with "timestep too
small", on the step that reached the FDC's first edges.

The output delay itself moves every edge. The oscillator and divider run inside the
logic's simulation, so d_cosim's delay lies between a fine code and the oscillator as the
FDC sees it, and between the reference edge that releases the divider and its first
edge. Raising it from 50 to 120 ps moved FDC_ON by 70 ps and the divider edges by up to
353 ps by 26 ns, the loop's answer to a start 70 ps later. The delay stays at 50 ps and
the step at 40 ps.

## Idle start
The whole deck still has no DC operating point: at tt ngspice's gmin stepping failed
with the bridges' outputs at NaN. We then started a 40 ns copy at tt from the state of
every node at 0.45 ns of a run that powered up as today (8.0 s of CPU for those 0.45 ns,
the devices' internal nodes left at zero). With the default charge tolerance it stopped
at 0.26 ns, and with 1e-15 at 0.27 ns ("trouble with node pre"), when the bridges' first
CKDCO edges reached the gates. Started as today, 1e-15 stopped at 12 ps. So the tight
charge tolerance is needed at the bridges' edges as well as at power-up, and an idle
start could save at most the power-up itself, under the 8 s of those 0.45 ns, about
2 % of a 90 ns run. The run keeps its start.

## Divider fit
The divider's delay moved by under 0.11 ps over D = 14..26 at every corner
(div-fit-timestep.md), so the fit measures D = 20 alone, and then needs no code change
after the first edge: one run from the release to a period after the first DIV edge
instead of a run to find that edge and a second through three periods. At tt both fits
gave 103.29 ps at D = 20, EARLYB 23.42 ps ahead of DIV, DIV high for 11 cycles and 6
release cycles, and the three-modulus fit 103.32 and 103.29 ps at D = 14 and 26.

## lock10 step
At 4 ps lock10 at tt stopped at 2.144 ns with "timestep too small", and at 3 ps at
2.141 ns. With every node saved from 2.0 ns the 3 ps run was at its maximum step through
the divider's first swallow after release: xdiv.swq, xdiv.psw and xdiv.ph moved 0.15 to
0.25 V a step, and xdiv.xpre.qb3 turned back by 111 mV in the last step, 76 ps after
CKOUT rose. The truncation-error control at trtol 7 did not shorten the step there, so the
maximum step is what keeps trap on the divider's edges, and the 50-steps-a-cycle rule does
not hold for the transistor divider. lock10 keeps 2 ps warm and 1.5 ps cold.

## Where the settling run stands
With the levers taken (the divider fit at one modulus; the deck itself is unchanged) we
ran the bench at each corner with `--cycles 20`, 20 reference cycles after the step
(89.5 ns), with the SIGNOFF_* environment of a `signoff sim signoff/pll.toml loop` run at
that corner, one corner at a time, while other simulations ran on the machine:

| corner | method | ngspice CPU of the run | CPU a simulated ns | divider fit | whole bench |
|---|---|---|---|---|---|
| tt | trap | 367.5 s | 4.1 s | 68.0 s | 11.0 min |
| ss | trap | 450.6 s | 5.0 s | 82.0 s | 12.6 min |
| ff | gear | 855.8 s | 9.6 s | 78.5 s | 19.1 min |

No corner meets 3.8 s a simulated ns. The bench's analysis then stopped on each of these runs,
because the frequency error needs 64 cycles after the step, so they printed no figures.
The fits (oscillator, divider and bias start) and the bench's own work cost about 5 CPU
minutes at every corner.

The cold corner is the costliest, and gear's cost there grows once the loop runs: 6.6 s a
ns over the first 40 ns, 9.6 s over 89.5 ns. Trap on the comparator without its tail
precharge ran the whole 330 ns ff deck at 5.7 s a simulated ns (loop-ff-stop.md).

## Truncation error and charge tolerance
ngspice cuts trtol to 1 in a deck with XSPICE devices unless `xtrtol` is set, and the
decks set 7, the default without them. We ran the 40 ns copies again (tt on trap, ff on
gear) and a 12 ns copy of lock10's +100 ps run at tt, with xtrtol raised, one corner at a
time while other simulations shared the machine:

| copy | xtrtol 7 | raised | edges against xtrtol 7 | taken |
|---|---|---|---|---|
| settling run, ff, gear | 371.3 s; 401.3 s beside the 10 | 14: 270.0 s (−27 %); 10: 347.1 s (−13.5 %); 20 and 28 stop at 0.75 and 0.17 ns | 14: within 0.74 ps up to 30 ns, VC within 5.1 mV; 10: within 0.72 ps up to 40 ns, VC within 2.7 mV | 10 |
| settling run, tt, trap | 260.6 s | 10 and 14 stop at 7.12 ns and 91 ps | | no |
| settling run, tt, gear | | 14 and 20 reached 25 and 30 ns in the time trap at 7 took for about 36 ns | | no |
| lock10, tt, trap, 2 ps | 402.0 s | 14: 362.8 s (−10 %); 28: 379.4 s | within 0.39 ps (FDC_ON), the rest within 0.14 ps | yes |
| lock10, ff, trap, 1.5 ps | | 14 stops at 1.93 ns | | no |
| lock10, tt, gear | | 3 ps slower than trap at 2 ps; 4 ps stops at 2.15 ns | | no |

On the ff copy comparator 6 resolved one decision at 34.47 ns the other way at xtrtol 14
(its input within a fraction of a millivolt of its tap), after which the two runs are two
loops with one code apart and their edges part by up to 3.7 ps. Before that decision no
edge moved by more than 0.74 ps, which is 3 ppm over the lock row's 64 periods and under
1 % of the trail's margin. The whole ff settling pair at xtrtol 14 then stopped at
136.26 ns with "timestep too small" and "trouble with node ref", about 1 ns after a
reference edge, while at xtrtol 10 it ran to its end (397.5 ns, 61 minutes of ngspice and
90.9 CPU-minutes with its fits, on a machine with six to eight other runs). The cold
settling run takes xtrtol 10 and warm lock10 takes 14. lock10 at tt on the whole run gave
the same figures as at 7 to three digits (58.9 % removed, least trail 875 ps, drift
−0.19 cycles).

The charge tolerance of 1e-16 is what the settling run pays most for. With rusage on the
tt copy, 90 % of the analysis (206.6 of 230.3 s) loaded the 2171 equations, in 25 665
Newton iterations for 5790 accepted and 1451 rejected time points (4.4 a point), and 83 %
of the points lay in the CKDCO windows: 400 a period in 1.8 ns, about 21 for each CKDCO
edge, against 83 in the rest of the period. Loosening the charge tolerance did not run:
chgtol 1e-15 and 1e-14 stopped at 12 ps on trap and on gear, also with itl4 40, and a run
that switched from 1e-16 to 1e-15 after the power-up (stop at 0.8 ns, `option`, `resume`)
stopped at 0.876 ns with "trouble with node ref", on the first reference edge. A BSIM-CMG
model compiled here by OpenVAF from the kit's source ran the tt copy 8 % faster (211.6
against 229.4 s), within the spread of a shared machine and not the kit's compiled model
that the benches load, so it was not taken.
