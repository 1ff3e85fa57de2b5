# Oneshot, divider and ADC benches: the cases that set their rows

The sign-off runs of the oneshot and div benches keep only the cases that set their
rows. Their full sweeps stay as `make oneshot-sweep` and `make div-sweep`, which run the
same benches with `--at full=1` at tt, ss and ff. The adc bench still runs its whole ramp,
because both of its rows need all 19 thresholds, and is cut by its time step instead.

All figures below are from the transistor schematics (ASAP7 BSIM-CMG, ideal passives
scaled by the corner, estimated wire loads), each run with `signoff sim signoff/pll.toml
BENCH --corner C` in this tree, one run at a time. Other designers' runs kept the
machine's load average between 5 and 9 of its 8 cores, so the CPU minutes are a little
higher than on an idle machine and about 0.58 of those of the clean-clone CI run.
The full sweeps were run one corner at a time with the same command and `--at full=1`,
except the oneshot runs at tt and ss, which ran the former bench. Its schedule is the
full sweep's, and those runs also give the before figures. The `make` targets themselves,
which run the three corners in one command, were not run.

## One-shot

The full sweep runs six divider periods from 4.0 to 6.0 GHz, with atc_div driving the
one-shot and atc_adc on CKADC. The VIN sample of each edge is +10, −10, +1, −1, +1 and
−1 mV about the middle tap. Its edges, at each corner:

| edge | clock | D before | VIN | tt: decision, latch (ps) | ss: decision, latch (ps) | ff: decision, latch (ps) |
|---|---|---|---|---|---|---|
| 0 | 4.0 GHz | 10 (release) | +10 mV | 42.9, none | 56.9, none | 33.6, none |
| 1 | 4.0 GHz | 10 | −10 mV | 43.4, 5.6 | 56.7, 7.5 | 34.6, 4.4 |
| 2 | 5.0 GHz | 22 | +1 mV | 45.1, 11.4 | 59.8, 15.6 | 35.2, 8.8 |
| 3 | 6.0 GHz | 14 | −1 mV | 47.7, 6.0 | 60.6, 7.9 | 37.0, none |
| 4 | 6.0 GHz | 18 | +1 mV | 45.6, 11.6 | 60.9, 15.9 | 35.4, none |
| 5 | 6.0 GHz | 30 | −1 mV | 46.7, none | 62.7, none | 36.0, none |

T_OC, d1, the time from UP falling to CKADC and the CKADC width depend on the clock
alone: the three 6.0 GHz edges agree within 0.1 ps and 0.0001 periods, and every one of
those rows takes its worst there. The two margins take the slowest decision and the
longest latch delay, which depend on the sample before and on the period since it:

| row | tt | ss | ff |
|---|---|---|---|
| toc | 5.9995, 6.0 GHz | 6.0017, 6.0 GHz | 5.9983, 6.0 GHz |
| d1 | 141.33 ps, 6.0 GHz | 135.44 ps, 6.0 GHz | 145.46 ps, 6.0 GHz |
| ckadc_after_up | 98.55 ps, 6.0 GHz | 75.03 ps, 6.0 GHz | 114.56 ps, 6.0 GHz |
| ckadc_width | 113.49 ps, edge 3 | 95.73 ps, edge 5 | 126.31 ps, edge 3 |
| dn_after_decision | 81.04 ps, edge 3 | 49.54 ps, edge 5 | 102.57 ps, edge 3 |
| latch delay in both margins | 11.6 ps, edge 4 | 15.9 ps, edge 4 | 8.8 ps, edge 2 |

At ff comparator 9 does not flip at 1 mV at 6.0 GHz, so its latch delay is seen only
after the −10 mV sample. The windowed run at tt gave window_change 0.0015 ps.

The sign-off run keeps edges 1 to 5 as they are, with edge 1 moved to the release edge,
so it leaves out the first period of the full sweep: five periods and 114 clock cycles
in place of six and 124. The rows' about texts still hold, since the edges are at 4.0,
5.0 and 6.0 GHz as before.

A shorter schedule of 106 cycles took all of the last four samples at 6.0 GHz, with the
22-cycle period cut to 14. At tt it read both margins 0.75 ps above the full sweep
(ckadc_width 114.24 ps, dn_after_decision 81.79 ps), because the −1 mV sample after the
14-cycle period decided in 46.9 ps against 47.7 ps when the +1 mV sample before it was
taken at 5.0 GHz. At ss and ff it read them 0.3 to 0.7 ps below. It took 8.56, 4.46 and
4.95 CPU-minutes at tt, ss and ff, and was dropped for the schedule above.

| row | tt full | tt sign-off | ss full | ss sign-off | ff full | ff sign-off |
|---|---|---|---|---|---|---|
| toc | 5.9995 | 5.9995 | 6.0017 | 6.0017 | 5.9983 | 5.9983 |
| d1 | 141.33 ps | 141.33 ps | 135.44 ps | 135.44 ps | 145.46 ps | 145.46 ps |
| ckadc_after_up | 98.55 ps | 98.55 ps | 75.03 ps | 75.03 ps | 114.56 ps | 114.56 ps |
| ckadc_width | 113.49 ps | 113.48 ps | 95.73 ps | 95.73 ps | 126.31 ps | 126.31 ps |
| dn_after_decision | 81.04 ps | 81.04 ps | 49.54 ps | 49.54 ps | 102.57 ps | 102.57 ps |
| window_change | 0.0015 ps | 0.0015 ps | | | | |

In the sign-off run each row is set by the sample that set it in the full sweep (the
−1 mV sample after the 14-cycle period at tt and ff, after the 30-cycle period at ss,
and the latch delay of the +1 mV sample after the 18-cycle period, or after the −10 mV
sample at ff), and every figure is within 0.01 ps or 0.0001 periods of the full sweep's.

A maximum step of 3.3 ps, 50 steps a 6 GHz cycle, stops the run at tt, so the bench
keeps 2 ps (1.5 ps at ff); see fdc-oneshot-step-rule.md.

## Divider

The full sweep runs six periods, (B, T) = (5, 3), (5, 15), (16, 15), (16, 3), (7, 12) and
(7, 3) at 6 GHz, and a third pass for the binding time at B = 7 and 4.125 GHz. Every
count was right at every corner (8, 20, 31, 19, 19, 10). The binding time of each period
follows B alone:

| corner | (5, 3) | (5, 15) | (16, 15) | (16, 3) | (7, 12) | (7, 3) | B = 7, 4.125 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0.85399 | 0.85401 | 2.6869 | 2.6869 | 1.1876 | 1.1873 | 1.7175 |
| ss | 0.86145 | 0.86154 | 2.6943 | 2.6943 | 1.1952 | 1.1947 | 1.7249 |
| ff | 0.84835 | 0.84832 | 2.6813 | 2.6813 | 1.1819 | 1.1817 | 1.7119 |

(ns). The sign-off run keeps (5, 3) and (16, 15): the two range ends (div_low, div_high),
the least binding time (tbind), and in both periods T is set after the DIV edge and
replaced by its complement as LD rises, which flips all four bits. The third pass sets no
row and runs in the full sweep only, and the first pass, which finds the first DIV and
LD edges, stops at 4.0 ns in place of 4.7 ns. At ff the least binding time of the full
sweep is in the (5, 15) period, 0.03 ps below the (5, 3) period that the sign-off run
keeps; both print as 0.848 ns. The full sweeps in the table ran with the first pass
still at 4.7 ns.

| row | tt full | tt sign-off | ss full | ss sign-off | ff full | ff sign-off |
|---|---|---|---|---|---|---|
| div_low | 8 | 8 | 8 | 8 | 8 | 8 |
| div_high | 31 | 31 | 31 | 31 | 31 | 31 |
| div_count | 0 | 0 | 0 | 0 | 0 | 0 |
| tbind | 0.85399 ns | 0.85399 ns | 0.86145 ns | 0.86145 ns | 0.84832 ns | 0.84835 ns |

## ADC

Every threshold is crossed once and in order at every corner. The worst threshold error
is at T2 (+1.95 mV) at tt, T8 (+2.00 mV) at ss and T0 (+2.00 mV) at ff, within the ramp's
±1 mV resolution of one another. A ramp over fewer thresholds would drop the cases that
adc_missing is about, so the bench keeps its 82 cycles. Its largest step was 50 ps with
reltol 1e-4. At tt, 80 ps (50 steps a 4 ns cycle) moved no threshold by more than 0.4 uV
and saved 5 %. Reltol 3e-4 with it moved none by more than 2.3 uV from the former run,
every comparator reading high in the same cycle, and took 2.70 CPU-minutes against 4.22.
Reltol 5e-4 did as well at tt and ss (1.65 and 1.32 CPU-minutes), but at ff it stopped at
the first clock edge (0.99 ns) with "Timestep too small" on clockin, the failure that the
default reltol gives with any step of 5 ps or more (adc-ramp-runtime.md). Reltol 3e-4 ran
through the first three ff edges in a 13 ns copy, and the bench now runs with it and
80 ps. In the sign-off runs every threshold moved by under 2.7 uV from the former run at
each corner, and the worst one stayed at T2, T8 and T0.

| row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| adc_steps | 1.948 mV | 1.946 mV | 1.995 mV | 1.994 mV | 1.999 mV | 1.998 mV |
| adc_missing | 0 | 0 | 0 | 0 | 0 | 0 |

## Run time

CPU minutes of each sign-off run, measured by the bench (`cpu_minutes`). The oneshot
figure at tt holds both its runs, with and without the window. The before figures of
oneshot and div are those of the full sweeps, which run the benches' former decks.

| bench | tt before | tt after | ss before | ss after | ff before | ff after | total before | total after |
|---|---|---|---|---|---|---|---|---|
| oneshot | 11.20 | 8.94 | 5.68 | 4.35 | 7.04 | 5.43 | 23.92 | 18.72 |
| div | 4.84 | 2.22 | 5.13 | 1.98 | 4.52 | 1.73 | 14.49 | 5.93 |
| adc | 4.22 | 2.07 | 3.89 | 2.27 | 4.58 | 2.35 | 12.69 | 6.70 |
| all three | 20.26 | 13.23 | 14.70 | 8.60 | 16.14 | 9.51 | 51.10 | 31.35 |

The three benches take 31.4 CPU-minutes over the three corners in place of 51.1, 39 %
less. Most of what is left is the oneshot bench at tt, whose windowed second run was
kept as it was and costs as much as the first.
