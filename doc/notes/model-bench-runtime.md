# Model bench: where its time goes

The model bench measures every block once at the corner and then runs the loop model. It
prints the CPU minutes (its own and its simulations') of every measurement and
`cpu_minutes` for the whole run. CPU minutes rise with the machine's load, because
ngspice shares each core with the other simulations: the bench that took
12.6 CPU minutes at tt here, at a load average of 5 to 9 on 8 cores, took 25.2 in the
clean-clone CI run. Only runs made under the same load compare, so the table below sets a
run of the tree before the cuts beside one after them, both at tt and minutes apart
(`signoff sim signoff/pll.toml model --corner tt`).

| measurement | tt before | tt after | cut |
|---|---|---|---|
| bias steady state at ICP 20 | 1.17 | 1.04 | KLU solver |
| bias deck: k at ICP 16, 20, 24, Δ, VRH, VRL, idle bias | 2.81 | 2.75 | KLU solver |
| cp deck: Icp(VC) at seven levels | 2.11 | 2.21 | KLU solver |
| C_int | 0.12 | 0.14 | KLU solver |
| comparator offsets, 19 seeds | 1.18 | 0.81 | 134 decisions, not 190 |
| oscillator: PV, bands and KDCO near 4, 5 and 6 GHz | 0.90 | 0.96 | |
| divider's delay | 0.73 | 0.60 | D = 16, not 24 |
| ISF from charge kicks | 0.74 | 0.72 | |
| ring, pump and comparator noise | 0.04 | 0.05 | |
| temperature ends | 2.29 | 1.80 | probes' dwell from the corner's probes |
| model: hops, cold starts, jitter, draws, tones | 0.40 | 0.37 | |
| whole bench | 12.57 | 11.51 | |

The bias, cp and bias-start decks belong to the bias and cp benches, which the model calls
as they are. They hold 5 to 7 of the bench's CPU minutes at every corner, so they set its
floor. The cp deck runs at a fixed 2 ps step (16,520 points for 32 ns), and each
cut of those benches carries straight into this one.

The corners after the cuts, one after another on the final tree (the tt run gave the
same figures as the one in the table above, at a lighter load):

| corner | cpu_minutes | minutes | bias, cp and start decks | temperature ends |
|---|---|---|---|---|
| tt | 10.41 | 10.40 | 5.20 | 1.82 |
| ss | 11.21 | 11.20 | 5.00 | 2.58 |
| ff | 10.35 | 10.33 | 4.96 | 1.26 |

## The cuts

- The decks of the bias start, the bias, the pump and C_int run on ngspice's KLU solver,
  set in the work folder's .spiceinit around those runs alone, since KLU breaks .noise. On
  a 6 ns piece of the cp deck it took 24.5 CPU seconds against 29.1, and the whole cp deck
  gave the same currents to eight digits (UP at 0.32 V 53.70955 µA in both). On a 100 ns
  piece of the bias start it saved 7 %. If a KLU run fails, the bench runs it again on the default
  solver and says so.
- Each comparator's offset search starts from a bracket of 32 grid steps (2.5 mV) about a
  first guess, the input pair's threshold difference less a quarter of the latch pair's,
  which met the 19 tt seeds to 0.7 mV rms. The bracket is moved outwards while the trip
  point lies beyond it and then halved on sacomp_offset's own grid of 80 mV / 1024, so the
  search ends in the grid step that the full bisection would find. It took 134 decisions
  at tt, 136 at ss and 133 at ff instead of 190, and at tt the 19 offsets agreed with
  the full search's within 1 nV.
- The divider's delay is taken at D = 16, the modulus of the cold start near 4.1 GHz where
  the trail is a row, so the run is 8.3 ns instead of 11.0 ns. At tt it reads 103.27 ps
  against 103.21 ps at D = 24, and cold_trail moved from 870.64 to 870.70 ps.
- The temperature ends sized their PV probes' dwell from the dco bench's floor
  frequencies, which bound every corner and crossing from below, so each probe ran about
  ten periods. They now take it from the corner's own probes, as is at the cold end and
  0.75 of it at the hot end (the ring slows by at most 21 % from −40 to 125 °C, at ff). At
  ss (125 °C) the hot end, and at ff (−40 °C) the cold end, is the corner's own
  temperature and takes the corner's eight probes as its own.

Earlier cuts still stand: the divider at one modulus (its delay moves under 0.11 ps over
D = 14 to 26), the ISF from 24 kicks three periods apart at a 0.8 ps step (against 32 kicks
five periods apart at 0.5 ps, the rms ISF moved from 0.0352 to 0.0359 rad/fC at ss), and
the pump's noise from the bias deck's idle period at ICP 24 (IBP, IBN and VMID within 2 mV
of a 500 ns steady-state run). The cp deck keeps its 19 comparators, since the pump's
currents moved by 0.4 to 0.8 % without them, and the offset search keeps one comparator a
deck, since 19 in one deck took ten times as long a step.

## A code's frequency depends on its window

We also measured the corner's bands near 4, 5 and 6 GHz in one run, each code's dwell
sized from the probes instead of the floor. That saved 0.25 CPU minutes, but KDCO at tt
rose from 1.142 to 1.200 MHz at 4 GHz and from 2.523 to 2.577 MHz at 6 GHz, and the hop row
moved from 0.924 to 0.836 µs. A code's frequency read over about five periods after the
code steps (the probes' dwell) is higher than over the ten or so that the floor's dwell
gives, by about 5e-4 of the frequency, which is 2 to 5 % of a KDCO taken over 32 codes. We
dropped that cut. For the same reason the end at the corner's temperature shares only the
PV probes: when it took the corner's band codes as well, bw_low at ss read 3.708 against
3.65 MHz, since those codes had been read over longer windows than the end's own.

The temperature ends read their band and gain codes over dwells sized from their own
probes, so their KDCO carries the short window's reading while the corner's carries the
long one's. Run for run, the ends wrote KDCO within 1.3 % of each other at tt
(doc/notes/model-temperature-gains.md). The cuts above leave both readings as they were.

## Figures before and after

Before: the clean-clone CI run, whose tt figures the run before the cuts repeated to the
digits shown. After: the runs above. Every figure is from the loop model fed by the
schematic's blocks at the corner; jitter is an estimate from simulated sensitivities and
device noise.

| row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_low (MHz) | 3.570 | 3.566 | 3.65 | 3.648 | 3.37 | 3.402 |
| bw_high (MHz) | 4.657 | 4.664 | 4.57 | 4.573 | 4.93 | 4.897 |
| peaking (dB) | 1.697 | 1.695 | 1.67 | 1.676 | 1.76 | 1.765 |
| cold_wraps | 0 | 0 | 0 | 0 | 0 | 0 |
| cold_trail (ps) | 870.6 | 870.7 | 929 | 929.0 | 870 | 870.3 |
| hop (µs) | 0.924 | 0.924 | 1.468 | 1.468 | 0.976 | 0.976 |
| jitter (ps) | 3.326 | 3.326 | 5.44 | 5.445 | 2.99 | 2.986 |
| frac_spur (dBc) | −32.19 | −32.19 | −30.2 | −30.22 | −33.4 | −33.40 |
| reference return, periods to lock | 82 | 82 | | 82 | | 82 |

The hop, jitter, spur, cold-start and reference-return figures did not move at any
corner, and at ss every row read as in the CI run to the digits shown. cold_trail moved by
under 0.1 ps with the divider's modulus. The bandwidth rows moved by 0.1 to 0.25 % at tt
and by up to 1 % at ff (bw_low 3.37 to 3.40 MHz, bw_high 4.93 to 4.90 MHz). At tt the ends
chose the same PV and bands as before, but their band and gain codes ran in other
groupings and with slightly other dwells, since the probes that size them were read over
other windows, and the KDCO that band search writes moved by a count or two (6.0 GHz at
the hot end, 2739 to 2754 kHz). That is within the spread the ends show from run to run
on the same tree: KDCO within 1.3 %, and 3.41 to 3.52 MHz for the calibrated-hot, run-cold
pair at ff in doc/notes/model-temperature-gains.md against 3.37 MHz in the CI run.
