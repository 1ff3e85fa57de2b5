# lock10: the preset, the FDC's start kick and what the start costs

lock10 runs two copies of one start with every block on transistors and takes half the
difference of their phase errors as the loop's answer to the planted step. Their mean,
the common drift, holds whatever else moves the phase. At ff the common drift was
−0.75 cycles in ten reference cycles, larger than the correction it measures (about
0.27 cycles), so the pair removes it only while the loop is linear. The bench now prints
the two parts of that drift apart, and the CPU time spent before and after the step.

## Figures the bench prints

| figure | meaning |
|---|---|
| preset_freq_ghz | CKOUT frequency at the preset, the mean of the two runs |
| preset_err_codes, preset_err_ppm | the same against N × 250 MHz, in fine steps of the fit and in ppm; positive when the oscillator runs fast |
| preset_pair_spread_ppm | the + run's preset frequency less the − run's |
| start_kick_cycles | the common drift over the ten cycles less what the preset's error alone adds over them |
| start_kick_ppm | the same over the first two reference cycles from the step, as a frequency |
| start_cpu_seconds, after_step_cpu_seconds | ngspice CPU of both runs from t = 0 to the step's reference edge, and from there to the end |
| start_cpu_seconds_per_ns, after_step_cpu_seconds_per_ns | the same a simulated ns of one run |

The preset is measured on the run's own transistor oscillator, from the CKOUT edges
between half a reference period after the first reference edge and the first reference
edge after FDC_ON. The filter moves the fine code first on that edge. The logic's set-up
puts the codes on the oscillator just before the first reference edge, and the ring's
periods at ff were 107 ps before it and 198.77 ps from 1.4 ns on, so the window leaves
out the first half reference period. The fine step is the fit's secant over codes 16 and 48, the one
the KDCO word is made from. The kick is read from the pair's common phase error at the
reference edges from the step on. The wrapper bench/cosim/loop_top.sv writes each
reference edge it sees to ref_edges.txt and flushes it, and the bench reads each ngspice
process's CPU time from /proc every 2 s, so a split is late by at most 2 s. The
measurement's tests are in tests/test_lock10_start.py.

## What we saw

At ff the preset is within a fine code of the transistor oscillator: 5.03095 GHz
against 5.03125 GHz, −0.18 codes (−60 ppm), and the two runs agree within 1.1 ppm. The
common drift is the FDC's start kick, −0.74 cycles of the −0.75. The common phase error
falls by 0.08 to 0.10 cycles every reference cycle from the first filter update on, a
frequency about 4000 ppm low (about 12 fine codes), which the type-II loop has not yet
returned in ten cycles. At tt the preset is −0.72 codes (−261 ppm) and the kick −0.135
cycles of the −0.188. At ss the preset is −1.62 codes (−518 ppm), more than the one
code that the start is allowed, and the kick +0.031 cycles.

## The start kick

The kick comes from the divider's first edge. At ff the first FDC period begins 4.56 DCO
cycles after its reference edge (908 ps), while the trails that follow average 6.0 and
6.1 cycles in the two runs, the one-shot's T_OC of six periods that UP must balance in
lock. The FDC reads those 1.4 cycles as phase: the ADC's code after the FDC's second
divider edge is −2 and −1 in the two runs, where the lock's codes average −α. With kp 84
(10.5 fine codes a cycle) the filter moves the fine code by about 12 codes at once, and
the loop then returns the phase at its own pace. The first trail is 5.62 cycles at tt
and 5.85 at ss against the same mean of 6.0, and the kick is −0.135 and +0.031 cycles
there.

## The preset

The fit itself places the preset well. On the dco bench's deck, with each run's own
header and netlist, the fitted code runs within half a code of the target, and the
oscillator in the loop deck runs slower than that at the same code:

| corner, code | deck | CKOUT | against the target |
|---|---|---|---|
| ff, 42 | dco bench as the fit runs it (2 ps step), the code alone for 6 ns | 5.03143 GHz | +35 ppm |
| ff, 42 | the same at lock10's cold step, 1.5 ps | 5.03200 GHz | +149 ppm |
| ff, 42 | 1.5 ps with lock10's options and its unscaled 20 fF tile load | 5.03203 GHz | +154 ppm |
| ff, 42 | lock10, the + run's first 8.8 ns | 5.03094 GHz | −61 ppm |
| ss, 34 | dco bench, 2 ps, the code alone for 5 ns | 5.03144 GHz | +39 ppm |
| ss, 34 | dco bench, 2 ps, after code 32 in the same run | 5.03067 GHz | −116 ppm |
| ss, 34 | the tile load unscaled, or 4 fF more on CKDCO | 5.03144, 5.03146 GHz | +39, +41 ppm |
| ss, 34 | dco bench, 2 ps, from every node at 0 V (uic) as lock10 starts | 5.03050 GHz | −150 ppm |
| ss, 34 | lock10, both runs | 5.02864 GHz | −518 ppm |

The loop deck's oscillator is 215 ppm (0.64 codes) slower than the dco deck at ff and
450 to 560 ppm (1.4 to 1.7 codes) slower at ss. The loads on CKOUT and CKDCO, lock10's
options and the fit's rounding do not explain it, and the time step moves the dco deck
the other way (faster at the shorter step). The start does part of it. The same code on
the same deck runs 190 ppm slower from all nodes at 0 V than from the DC operating point,
and 155 ppm apart after code 32 in one run, and neither settles within 5 ns. An off
fine cell's plate floats between its 218 aF to the ring and its off switch, so its level
comes from the start and the codes before. The lock10 ring itself holds 5.0286 to
5.0287 GHz from 2 to 9 ns at ss, so the rest, about 370 ppm, is not a drift in the
window. We did not find it in the time available. The divider and the one-shot as
CKDCO's load, the codes from the logic's gates instead of the kit's inverters, and the
loop deck's own time steps remain to be tried one at a time on the dco bench's deck.
Until then lock10 starts 1.6 codes off at ss, and the fit is unchanged.

## What the start costs

At ff the two runs took 512 CPU-s from t = 0 to the step (9 ns each, 28.4 s a simulated
ns) and 2290 CPU-s after it (44.5 ns each, 25.7 s a ns), and at tt 307 and 1477 CPU-s
(17.1 and 16.6 s a ns). The start is 17 to 18 % of the run's CPU and costs 3 to 10 %
more a ns than the rest. A copy of the ff + run cut to 8.8 ns took 226 CPU-s alone
(25.7 s a ns).

The start holds the power-up and the logic's set-up (to 1 ns), the divider's first count
from its release on the first reference edge (to 5.9 ns at ff) and the FDC's first
period, which must end on the step's reference edge. Each of these sets the state that
the step meets, so a shorter start would move every figure. The start keeps its length.

## Figures by corner

`signoff sim signoff/pll.toml lock10 --corner C` on this tree, every block on
transistors (ASAP7 BSIM-CMG, ideal passives, estimated wire loads), one corner at a
time while other designers' simulations shared the machine. The figures before are the
README's, from the clean-clone CI run on commit c034b13, where the machine was loaded
far more, which is most of the difference in CPU.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | row |
|---|---|---|---|---|---|---|---|
| PV, band, fitted fine code | 1, 20, 19 | 1, 20, 19 | 3, 22, 34 | 3, 22, 34 | 0, 25, 42 | 0, 25, 42 | |
| share of the planted step removed in ten cycles | 57.4 % | 57.38 % | 55.1 % | 55.14 % | 53.7 % | 53.72 % | lock10_sign, ≥ 10 % |
| common drift of the pair | −0.19 cycles | −0.188 cycles | −0.07 cycles | −0.073 cycles | −0.75 cycles | −0.752 cycles | |
| preset against the transistor oscillator | | −0.72 codes, −261 ppm | | −1.62 codes, −518 ppm | | −0.18 codes, −60 ppm | |
| start kick over ten cycles, and over the first two as a frequency | | −0.135 cycles, −179 ppm | | +0.031 cycles, +248 ppm | | −0.740 cycles, −1945 ppm | |
| first trail, and the mean of the later trails, in DCO cycles | | 5.62, 6.0 | | 5.85, 6.0 | | 4.56, 6.0 | |
| count errors | 0 of 20 | 0 of 20 | 0 of 20 | 0 of 20 | 0 of 20 | 0 of 20 | lock10_count, 0 |
| least trail | 859 ps | 858.5 ps | 787 ps | 786.9 ps | 784 ps | 783.7 ps | trail_tr, ≥ 150 ps |
| VC minimum and maximum | | 0.195, 0.448 V | | 0.179, 0.434 V | | 0.176, 0.478 V | |
| CPU minutes of the bench | 61.1 | 31.6 | 58.4 | 30.5 | 85.0 | 49.7 | |
| wall minutes of the bench | 54.1 | 17.2 | 53.6 | 16.3 | 65.9 | 27.1 | |
| CPU-s a simulated ns, both runs | 32 | 16.7 | 30 | 15.9 | 45 | 26.3 | |
| CPU-s before the step, both runs, and a ns | | 307, 17.1 | | 294, 16.3 | | 512, 28.4 | |
| CPU-s after the step, both runs, and a ns | | 1477, 16.6 | | 1406, 15.8 | | 2290, 25.7 | |

The figures that the rows judge are those of the runs before to the digits the README
gives, since the bench's change only measures. The CPU is about half of CI's at every
corner, from the lighter load on the machine.

## Next

The kick is the product's own start and the pair still cancels it while the loop stays
linear. A start in lock needs the first divider edge to trail its reference edge by
about T_OC, for example one or two more release cycles at ff in the divider's release,
or a first reference period that places it there in the bench. Either moves every
figure of the run and was not tried.
