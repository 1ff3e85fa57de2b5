# Bias, pump and DCO benches cut to the cases that set their rows

The plan gives the block benches 110 CPU-minutes over the three corners. In the
clean-clone CI run on commit c034b13 the bias, cp and dco benches alone took 86.3 of
them (bias 38.3, cp 19.7, dco 28.3). Each bench now simulates only the cases that set its
rows, and `make bias-sweep`, `make cp-sweep` and `make dco-sweep` run the former full
sweep outside CI (`--full` through BIAS_ARGS, CP_ARGS and DCO_ARGS, one corner at a time,
in build/sweeps). Every figure below is from the transistor schematics (ASAP7 BSIM-CMG,
ideal passives scaled by the corner, estimated wire loads), run one bench at one corner
at a time with `signoff sim signoff/pll.toml BENCH --corner C` on this machine while
other designers' simulations shared it (load average 6 to 9 on 8 cores).

## Bias bench

The two runs (as planned, and with the divider edge 25 ps later in the measured periods)
still start from one periodic steady state of the bias and run side by side. What changed:

- Both runs step at most 5 ps in place of 2 ps. A reference period is 4 ns, so this is far
  inside the 50-steps-a-cycle rule. On a copy of the tt decks, 5 ps moved the edges of UP,
  DN and CKADC by 0.15 ps at most and k on the UP path by 0.06 % at most (k_up_24 0.97416
  at 2 ps, 0.97375 at 5 ps). 10 ps ended the run silently 0.1 ns in.
- The run as planned stops after the last DN drop (36 ns) in place of after the idle
  period (40.6 ns). VMID, VRH, VRL and the bias block's power are read only by the full
  sweep. No row takes them.
- The steady state is not shortened. On copies of its deck that wrote the bias outputs,
  VC and 14 internal nodes of bias and pump from the start, those settled within the
  0.5 mV check after 80 reference periods at tt and 98 at ss (ff not run), and the deck
  runs 125.
- A first cut stopped the run as planned 2 ns after the last period's reference edge,
  before that period's DN drop is read, and failed at ss with no falling edge of DN. It
  stops 3 ns after it, and a test holds the stop times against the last readings.

At ff the first cut stopped with "timestep too small" on the reference input 35 ps into
the 5 ps run, as bias_start does at ff with its longer steps
(doc/notes/fdc-bias-start-timestep.md). A run that Newton stops now goes again, both runs
together, at the next step of 5, 4 and 2 ps, and a run whose table ends short of its stop
time counts as stopped. At ff both run at 4 ps.

| row | case that sets it | tt before, after | ss before, after | ff before, after |
|---|---|---|---|---|
| k_fdc | ICP 20, DN drop in period 2 | 1.002, 1.002 | 1.012, 1.012 | 0.990, 0.990 |
| k_up_16 | ICP 16, period 5 | 0.991, 0.992 | 0.942, 0.942 | 0.993, 0.993 |
| k_up_20 | ICP 20, period 2 | 0.996, 0.997 | 0.958, 0.958 | 0.994, 0.994 |
| k_up_24 | ICP 24, period 8 | 0.974, 0.974 | 0.903, 0.903 (0.90271) | 0.973, 0.973 |

Each row is set by its own code, so every code stays in, and the period plan that sets
k_up_24 (the code step 10 ns before the reading) is unchanged.

## Pump bench

The currents of both paths are monotonic in VC at every corner (full sweeps below), so the
error is set at an end of the trajectory. The bench holds VC at 0.14, 0.32 and 0.50 V in
place of seven levels, at 5 ps in place of 2 ps (4 ps at ff, for the same reason as the
bias bench). The row's figure is still the largest deviation of either path from its
current at 0.32 V, and its `about` now says where it is read.

| row | corner | case that sets it | before (CI) | after | full sweep |
|---|---|---|---|---|---|
| cp_err | tt | DN at 0.14 V | 6.1 % | 6.14 % | 6.14 % |
| cp_err | ss | UP at 0.50 V | 20.4 % | 20.41 % | 20.39 % |
| cp_err | ff | DN at 0.14 V | 3.8 % | 3.73 % | 3.81 % |

## DCO bench

The bench still picks PV from the eight calibration probes and measures only that PV
(DR-15). It sweeps both ends of bands 4 to 59, the calibration window that holds every
row's band, in place of all 64 bands, so range_low, range_high and band_overlap are judged
over every band of the window. The temperature ends keep their own runs of band 4 at FT=0
and band 59 at FT=64, each code in a deck of its own. Where the corner's own temperature
is an end (ss at 125 °C, ff at −40 °C), that end is read from the band sweep in place of
running the same codes again, so the drift and the range rows then read the same
measurement.

A first cut ran both codes of a temperature end in one deck. At ss and −40 °C it read
band 4 at FT=0 1380 ppm and band 59 at FT=64 920 ppm slower than decks of one code each,
in either order of the two codes (tt 260 and 30 ppm), and spare_margin at ss rose by
0.17 points. We have not found why, since the ring sees the same static code in both
decks until the second code starts, and went back to one code a deck.

A point measured after a change of the fine code alone now starts its window at the first
rising edge after the 150 ps code settle, without the extra period. The first cut dropped
that period after every change, and at tt the point after a band change that flips four or
more band bits then read fast: band 48 at FT=0 by 648 ppm, bands 16 and 32 by about
320 ppm, where the other points agreed with the full sweep within the known scatter of
repeated codes (about 200 ppm). The overlap of bands 32 and 33 fell from 13.10 to 12.47 %
at tt and from 13.34 to 12.34 % at ff. The period is kept after a band or PV change and at
a run's first point, and the points then agree with the full sweep within −245 and
+153 ppm (mean +7 and +11 ppm at FT=0 and FT=64).

| row | case that sets it | tt before, after | ss before, after | ff before, after |
|---|---|---|---|---|
| range_low | band 59, FT=64 | 2.801, 2.801 GHz | 3.013, 3.013 GHz | 3.101, 3.101 GHz |
| range_high | band 4, FT=0 | 7.434, 7.436 GHz | 7.481, 7.483 GHz | 8.256, 8.257 GHz |
| band_overlap | bands 32 and 33 at every corner | 13.10, 13.32 % | 12.75, 12.82 % | 13.34, 13.17 % |
| fine_step | band nearest 6.0 GHz: 12 (tt), 13 (ss), 16 (ff) | 2.557, 2.550 MHz | 2.301, 2.300 MHz | 2.427, 2.391 MHz |
| spare_margin | spare above 6.0 GHz (tt, ss) or below 4.0 GHz (ff), less the drift of band 4 at FT=0 | 7.17, 7.19 % | 12.08, 12.10 % | 7.67, 7.75 % |

## CPU minutes

Before is the clean-clone CI run under its load, after is `signoff sim` one bench at a
time. A run alone is cheaper than under CI's load: the bias bench at tt before the cut took
6.9 CPU-minutes alone against 12.0 in CI, and the dco bench 5.6 against 9.7.

| bench | tt before, after | ss before, after | ff before, after | all corners before, after |
|---|---|---|---|---|
| bias | 12.0, 3.6 | 12.7, 3.2 | 13.7, 4.8 | 38.3, 11.5 |
| cp | 6.3, 1.5 | 6.4, 1.8 | 7.0, 1.8 | 19.7, 5.1 |
| dco | 9.7, 4.1 | 9.2, 3.5 | 9.4, 3.7 | 28.3, 11.3 |
| all three | 28.0, 9.2 | 28.3, 8.4 | 30.1, 10.3 | 86.3, 28.0 |

## Full sweeps

Each full sweep ran once at each corner with `make bias-sweep`, `make cp-sweep` and
`make dco-sweep` on this tree, under the same shared load. The dco sweep at tt and the
bias sweep at tt run the same decks as the benches before the cut, and reproduced the CI
run's figures to the last printed digit.

`make cp-sweep` ends with a failure at every corner, because cp_err misses its limit
there (out of reach, doc/attempts/cp_err-1.md to -3.md). Both paths are monotonic in VC at
every corner, so the ends set the row:

| corner | UP current, 0.14 to 0.50 V (µA) | DN current, 0.14 to 0.50 V (µA) | cp_err, full, cut | CPU minutes |
|---|---|---|---|---|
| tt | 54.16, 54.05, 53.89, 53.71, 53.46, 53.01, 51.77 | 50.93, 53.08, 53.83, 54.26, 54.58, 54.86, 55.09 | 6.14, 6.14 % (DN at 0.14 V) | 3.3 |
| ss | 55.07, 54.92, 54.62, 54.13, 52.98, 49.87, 43.09 | 50.78, 54.91, 56.26, 56.92, 57.35, 57.69, 58.00 | 20.39, 20.41 % (UP at 0.50 V) | 3.3 |
| ff | 51.27, 51.11, 50.96, 50.83, 50.69, 50.51, 50.23 | 49.28, 50.36, 50.87, 51.23, 51.53, 51.79, 52.02 | 3.81, 3.73 % (DN at 0.14 V) | 3.0 |

The cut bench reads each current within 0.25 % of the full sweep (at ss the UP current
at 0.32 V is 54.25 against 54.13 µA, at ff the bench runs at 4 ps), which moves the row by
0.08 points at most.

`make bias-sweep` at 2 ps, against the bench at 5 ps (4 ps at ff):

| corner | k_fdc | k_up_16 | k_up_20 | k_up_24 | VMID, VRH, VRL | bias power | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 1.0019 (1.0019) | 0.99147 (0.99207) | 0.99647 (0.99692) | 0.97416 (0.97375) | 0.420, 0.500, 0.340 V | 295 µW | 5.3 |
| ss | 1.0119 (1.0120) | 0.94155 (0.94154) | 0.95834 (0.95831) | 0.90289 (0.90271) | 0.399, 0.475, 0.323 V | 288 µW | 5.9 |
| ff | 0.98998 (0.99040) | 0.99263 (0.99285) | 0.99379 (0.99380) | 0.97264 (0.97257) | 0.441, 0.525, 0.357 V | 309 µW | 5.9 |

The larger step moves k_up_24 at ss by −0.02 %, which leaves 0.27 % of the 0.3 % margin.
The bias rows pass at every corner in both.

`make dco-sweep` (all 64 bands, every point after its settling period, both temperature
ends in runs of their own), against the bench (bands 4 to 59):

| corner | range_low | range_high | band_overlap | fine_step | drift | spare_margin | bands 0 to 63 | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 2.8010 (2.8010) GHz | 7.4344 (7.4355) GHz | 13.10 (13.32) % | 2.557 (2.550) MHz | 16.74 (16.74) % | 7.17 (7.19) % | 2.681 to 8.406 GHz | 6.5 |
| ss | 3.0126 (3.0126) GHz | 7.4810 (7.4834) GHz | 12.75 (12.82) % | 2.301 (2.300) MHz | 12.61 (12.63) % | 12.08 (12.10) % | 2.889 to 8.342 GHz | 4.2 |
| ff | 3.1006 (3.1006) GHz | 8.2561 (8.2565) GHz | 13.34 (13.17) % | 2.427 (2.391) MHz | 21.33 (21.26) % | 7.67 (7.75) % | 2.968 to 9.342 GHz | 4.8 |

Every row is set by the same band and code in both, and the least overlap is always the
pair 32 and 33. The fine step moves by 1.5 % at ff, inside
the scatter of one band's two ends. At ff the drift falls by 0.07 points because the cold
end of band 4 is now the band sweep's reading (8.2565 GHz), which its run of its own reads
630 ppm faster (8.2617 GHz); the range row has always read the band sweep.

## Open

- The CPU minutes of one bench move by 15 to 25 % with the machine's load (two runs of
  nearly the same dco bench at ss took 4.7 CPU-minutes at a load of 8.5 and 3.5 at 6.6). The written time points do
  not: at ff the bias runs wrote 21 100 against 40 700 for the full sweep and the pump
  6 200 against 18 400, and at tt the dco band sweep 76 800 against 96 400.
- Why one deck with two codes of very different frequency reads both about 0.1 % slow at
  ss and −40 °C.
