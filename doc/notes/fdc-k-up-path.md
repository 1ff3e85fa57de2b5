# FDC gain on the UP path, shared cascode bias and mismatch

## What we saw
The row k_fdc took the FDC's gain from the drop of VC over one DN pulse. The loop's gain
is the rate at which a shift of the divider edge reaches the sample, and that rate is set
by the UP current at the end of the ramp. The whole UP pulse gave 0.881 at ss, below 0.9,
and k at ICP = 24 from the DN drop was 0.852 at ss with no row (doc/attempts/k_fdc-3.md).
The pump and the bias also had two separate cascode generators with 4-fin diodes. A
threshold difference between them moves the drain voltage of the pump's sources against
that of the bias's copies, which we put at about 8 % of k by hand.

## Measurement
The bias bench now runs its deck twice. The second run moves the divider edge of each
measured period 25 ps later (UP's fall, the comparator clock and DN move together), and
every other period is left as planned, so both runs share their history up to the step.
k on the UP path is the sample's change between the runs, read 20 ps before the
comparator clock, per DCO period of Nint x fref and in steps of Δ:

k_up = (ΔV_sample / Δt_UP) × T_REF / (Nint × Δ)

The step Δt_UP is read at UP's falling edge in both runs. Rows k_up_16, k_up_20 and
k_up_24 hold it within 0.9–1.05. The row k_fdc keeps its figure, the DN drop at
ICP = 20, and the whole-pulse UP figure is printed as k_rise. The bench also prints
k_slope, the slope of VC over the last 200 to 50 ps before UP falls, which a single run
gives.

## Circuit
- The drain regulator of doc/attempts/k_fdc-3.md is back. An NMOS pair holds DACOUT, where
  the DAC's drains meet, at VRL and drives NDIODEN's gate, so every bit copies the master
  at the master's drain voltage.
- One cascode generator in atc_bias now biases both the pump's cascodes and the bias's
  copies of them. VCASN and VCASP are ports of atc_bias and atc_cp, and the pump keeps
  200 fF on each for its switch drivers' kicks. The diodes have 32 fins at three times
  the 96-fin cascodes' current density, fed by 40-fin copies of NDIODEP and NDIODEN. The
  density is that of the old 4-fin generators, so the cascodes' operating point is kept.
- The generators now carry about one pump current each, which raises the bias block's
  power at ICP = 24 and tt from 160.5 µW (regulator alone) to 294.8 µW. The pump's own
  generators are gone, and their current is now counted in the bias figure.

## Results
Transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads),
`signoff sim signoff/pll.toml bias --corner tt` (and `ss`, `ff`), `cp` likewise:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| k on the UP path, ICP = 16 | 0.991 | 0.942 | 0.993 | 0.9–1.05 |
| k on the UP path, ICP = 20 | 0.996 | 0.958 | 0.994 | 0.9–1.05 |
| k on the UP path, ICP = 24 | 0.974 | 0.903 | 0.973 | 0.9–1.05 |
| k from the DN drop, ICP = 20 | 1.002 | 1.012 | 0.990 | 0.9–1.05 |
| k from the DN drop, ICP = 16 and 24 | 1.007, 0.986 | 1.020, 0.989 | 0.992, 0.984 | |
| k from VC's slope, ICP = 16, 20, 24 | 1.007, 1.000, 0.994 | 0.982, 0.966, 0.945 | 1.003, 0.992, 0.987 | |
| bias power at ICP = 24 | 294.8 µW | 288.2 µW | 309.2 µW | |
| Icp error over VC 0.14–0.50 V | 6.14 % | 20.39 % | 3.81 % | 2 % (out of reach) |
| bias bench CPU | 10.6 min | 8.8 min | 8.3 min | |

Every row is met at every corner, with 0.3 % of margin at ss and ICP = 24. The slope
reads up to 2 % above the step at tt and up to 4.6 % at ss (ICP = 24). We have not traced
the difference; the step is the rows' figure.

The Icp error was 6.05, 17.94 and 3.80 % before these changes and 6.14, 19.91 and 3.81 %
with the regulator alone (doc/attempts/k_fdc-3.md). At ss the sourcing path gives
43.1 µA at VC = 0.50 V against 54.1 µA at 0.32 V, where the regulator has raised the
current to what k calls for. The row carries out_of_reach and stays pending; the pump's
headroom is the cause, as in doc/notes/fdc-cp-linearity.md.

The bias bench now takes 3.6 to 5.6 CPU-minutes more than before (4.5 to 5.0), about one
minute of it for the two periods the regulator needs after each code step and the rest
for the second run.

## Closed loop at ss
`signoff sim signoff/pll.toml loop --corner ss` on this circuit (settling run, every FDC
block on transistors, oscillator and divider fitted) against the figures of the previous
circuit in the README:

| figure | this circuit | previous | limit |
|---|---|---|---|
| mean frequency error, last 64 cycles | −100.8 ppm | −106.2 ppm | ≤ 200 ppm |
| the four 16-cycle windows | −190, −86, −98, −30 ppm | −169, −149, −73, −34 ppm | ≤ 200 ppm |
| LOCK rises at cycle, and holds | 63, yes | 63, yes | holds |
| least trail | 796 ps | 796 ps | ≥ 150 ps |
| settling time constant, run against model | 33.41 ± 2.14 / 34.72 ± 2.13 ns | 33.21 ± 2.13 / 34.23 ± 2.18 ns | |
| agree, with its standard error | −3.8 ± 8.5 % | −3.0 ± 8.8 % | ≤ 20 % |
| pump UP against DN at the window's centre | −9.5 % | −8.9 % | |
| k from the DN drop in the run | 0.992 | | |
| VC minimum and maximum | 0.182, 0.437 V | 0.204, 0.435 V | |
| CPU | 56.2 min | 61.6 min | |

## Mismatch
`k_mismatch` (bench/k_mismatch.py, tt only) gives each of the 51 devices at the top
level of atc_bias and atc_cp a threshold shift DELVTRAND over seeds 1 to 20. For each seed
the bias settles from the nominal periodic steady state at ICP = 24 in passes of 12
periods, each checked to 0.5 mV over its last four, and one UP pulse of T_OC then runs
from VC = 0.24 V with atc_adc on VC. k is read from the slope, since a second run per seed
would double the bench's time. The nominal deck gives 0.994.

The bench first drew σ = 15 mV/√fins. That rule treats every device as 20 nm long, and
most of the reference's devices are not: the master and the DAC's bits are 200 nm, the
amplifier's load 100 nm and its pair 60 nm. By gate area (Pelgrom) the sigma is
σ = 15 mV·√(A_min/A) with A = fins × L and A_min one fin at 20 nm, so the 16-fin master
has 1.19 mV and not 3.75 mV. The bench now reads L and nfin of every device from the
netlist, takes the gate-area rule for the row, and runs the same unit draws scaled by
fins alone as a bound. The comparator's offset bench takes the same rule.

| figure | by gate area (row) | by fins alone (bound) |
|---|---|---|
| k, least, median and greatest of 20 seeds | 0.965, 0.988, 1.037 | 0.930, 0.983, 1.138 |
| worst seed | 17 (1.037) | 17 (1.138) |
| rms spread of k | 1.9 % | 5.1 % |

Transistor schematic, `signoff sim signoff/pll.toml k_mismatch --corner tt`, 40 seeded
runs and the nominal one in 20.6 CPU-minutes. The fins-only column repeats the earlier
figures exactly. The row is met, with 1.3 % of margin at seed 17.

A least-squares fit of the 20 seeds on the threshold differences of device pairs puts the
spread in the current reference and the DAC, not in the cascodes. Under the gate-area
rule the three sources of the reference are now of one size:

| pair | k per mV, area / fins | σ of the pair, area / fins | share of σ(k), area / fins |
|---|---|---|---|
| NMASTER against the ICP = 24 bits (16 against 96 fins, 200 nm) | −0.96 / −1.08 % | 1.3 / 4.1 mV | 1.3 / 4.4 % |
| reference amplifier's load mirror (4 fins each, 100 nm) | −0.20 / −0.23 % | 4.7 / 10.4 mV | 1.0 / 2.4 % |
| reference amplifier's input pair (8 fins each, 60 nm) | +0.23 / +0.24 % | 4.4 / 7.6 mV | 1.0 / 1.8 % |
| NDIODEP against NSOURCE (40 fins each, 200 nm) | −0.38 / −0.39 % | 1.1 / 3.4 mV | 0.4 / 1.3 % |
| NDIODEN against NCOPYN (40 fins each, 200 nm) | −0.01 / −0.21 % | 1.1 / 3.3 mV | 0.0 / 0.7 % |
| drain regulator's pair (8 fins each, 60 nm) | −0.02 / −0.04 % | 4.4 / 7.6 mV | 0.1 / 0.3 % |

The fit leaves 0.7 % rms of the 1.9 % unexplained (1.3 % of 5.1 % by fins alone). The
records are doc/attempts/k_mismatch-1.md to -3.md. The second tried four times the fins
in the current reference and narrowed the fins-only spread to 3.4 % rms, still missing at
seed 17 (1.099), and the third is the change of rule.
