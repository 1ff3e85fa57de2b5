# aritileclock

aritileclock is a per-tile fractional-N clock synthesiser for ASAP7. It makes a 4.0 to
6.0 GHz tile clock from a 250 MHz reference at 0.7 V ±5 % and −40 to 125 °C. The loop is
a second-order ΔΣ frequency-to-digital converter (FDC) with quantisation-noise
cancellation (QNC), after "Quantization Noise Cancellation for FDC-Based Fractional-N
PLLs" (C. Venerus and I. Galton, sections II-A to II-D). A set-reset phase detector drives
the pump's single sourcing path from each reference edge to the next divider edge, and a
one-shot of six DCO periods drives the sinking path. A 20-level flash ADC samples the
integrating capacitor, its output sets the divider modulus through 2 − z⁻¹, and the
logic cancels the ADC's quantisation error ahead of a PI filter that steers a
three-inverter ring DCO.

```
 REF ─► refbuf ─┬───────────────────────────────────────────► clk_ref (logic)
                │ set
              ┌─▼──┐ UP  ┌──────┐ VC  ┌───────────────┐ Q[18:0] ┌─────────────────────────┐
              │ PD ├────►│ CP+C ├────►│ ADC, 19 comp. ├────────►│ decode: s, y, e_hat     │
              └─▲──┘     │ PRE  │     └───────▲───────┘         │ modctl: T = 9-(2y-y')   ├─► B, T
          reset │   DN   └──▲───┘       CKADC │                 │ QNC, accumulate, PI     ├─► FT[63:0], CB[5:0]
                │  ┌────────┴─┐               │   ┌──────┐      │ start-up sequence       ├─► PRE, RSTN, ICP
 DIV ───────────┴─►│ one-shot ├───────────────┘   │ bias ├─► IBP, IBN, VRH, VRL, VMID   │
  ▲                │ 6 cycles │◄── CKDCO          └──────┘      └─────────────────────────┘
  │                └──────────┘
  └── divider, D = B + T, T read late ◄── CKDCO ◄── buffer ◄── DCO (3-inverter ring) ──► CKOUT (20 fF)
```

## Results

Every figure names the bench and corner that made it and the netlist it ran on. The
closed loop with every block on transistors does not fit 30 minutes a corner, so two runs
serve in its place. The settling run `loop` keeps every FDC block on transistors (reference
buffer, phase detector, one-shot, pump, bias, ladder and 19 comparators) and runs the
oscillator, its buffer and the divider as one behavioural stand-in inside the logic's
simulation, fitted at the same corner to the transistor DCO and divider. `lock10` runs ten
reference cycles with every block on transistors (see Run times).

All block figures below are from the transistor schematics (ASAP7 BSIM-CMG, ideal
passives scaled by the corner, estimated wire loads), run with
`signoff sim signoff/pll.toml BENCH --corner tt` (or `ss,ff`) in this tree.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| DCO lowest frequency | 3.054 GHz | not run whole | 5.167 GHz | ≤ 4.0 GHz | dco |
| DCO highest frequency | 7.702 GHz | not run whole | 11.954 GHz | ≥ 6.0 GHz | dco |
| least band overlap | 14.6 % | not run whole | 14.6 % | ≥ 10 % | dco |
| fine step at 6 GHz | 2.03 MHz | not run whole | 1.14 MHz | ≤ 2.8 MHz | dco |
| divider range ends | 8, 31 | 8, 31 | 8, 31 | 8, 31 | div |
| divider count errors | 0 | 0 | 0 | 0 | div |
| binding time, B = 5 at 6 GHz | 0.855 ns | 0.863 ns | 0.849 ns | ≥ 0.5 ns | div |
| binding time, B = 7 at 4.125 GHz | 1.72 ns | 1.73 ns | 1.71 ns | | div |
| comparator decision, 1 mV | 34.1 ps | 45.2 ps | 26.4 ps | ≤ 100 ps | sacomp |
| comparator offset sigma, 20 seeds | 3.93 mV | 4.17 mV | 3.82 mV | ≤ 4 mV | sacomp_offset |
| worst ADC threshold error | 3.05 mV | 1.88 mV | 4.75 mV | ≤ 4 mV | adc |
| REF edge, 20–80 % | 11.5 ps | 17.5 ps | 7.8 ps | ≤ 20 ps | refbuf |
| PD reset delay | 4.7 ps | 6.9 ps | 3.2 ps | | pd |
| UP fall after DIV | 43.5 ps | 61.8 ps | 31.4 ps | | pd |
| T_OC | 6.006 periods | no complete pulse | 5.995 periods | 5.99–6.01 | oneshot |
| d1, DIV to CKADC | 140 ps | not measured | 96 ps | ≥ 30 ps | oneshot |
| Icp error over VC 0.14–0.50 V | 4.3 % | 14.1 % | 4.0 % | ≤ 2 % | cp |
| FDC gain k at ICP = 20 | 0.944 | 0.750 | 1.208 | 0.9–1.05 | bias |
| logic outputs unknown after reset | 0 | | | 0 | reset (Icarus) |

The DCO's ff figures come from the whole sign-off run of the previous tree; its ss figure
comes from a partial sweep run outside sign-off (doc/attempts/range_high-1.md): at ss band
0 reaches only 4.97 GHz and at ff band 63 bottoms out at 5.17 GHz, so the range rows fail
there until the DCO has its PVT bank. The one-shot's ss and ff figures and the DCO's were
taken before the phase detector lost its kit cells; the phase detector, pump, bias and
reference buffer figures are from this tree.

The logic's unit benches (tb/, Icarus) pass: decode 114 checks, modctl 1232, filter
50066, start-up sequence 18, and 56 checks of the settling run's oscillator and divider
stand-in. Yosys synthesises atc_ctrl to 3671 generic cells, 159 of them flip-flops.

### Closed loop at typical

The settling run at tt starts at full supply from the bias block's operating point with
VC held at VMID, releases the divider on the first reference edge, turns the FDC on at the
first divider edge and plants a +100 ps reference phase step one period later. It then
runs 81 reference cycles (doc/lock_tt.png, from `signoff sim signoff/pll.toml loop
--corner tt`):

| figure | tt | limit | row |
|---|---|---|---|
| mean output frequency error, last 64 reference cycles | −26.8 ppm | ≤ 200 ppm | lock_tt, lock |
| least trail of a divider edge after its reference edge | 653 ps, no slip | ≥ 150 ps | trail |
| VC minimum and maximum | 0.161 V, 0.457 V | | |
| T_OC in every period, with CKDCO windowed | 6.0036–6.0073 periods | | |

Netlist: every FDC block on transistors; the oscillator, buffer and divider behavioural,
fitted at tt to the transistor DCO (band 22, fine step 1.44 MHz) and divider (CKIN to DIV
100.1 ps at moduli 14, 20 and 26).

`lock10` runs the same start twice with every block on transistors, with the step planted
at +100 ps in one run and −100 ps in the other at the same edge. Half the difference of
their phase errors is the loop's answer to the step, and their mean is what moves both
alike (the FDC's start, the preset's frequency error). From `signoff sim signoff/pll.toml
lock10 --corner tt` (doc/lock10_tt.png):

| figure | tt | limit | row |
|---|---|---|---|
| share of the planted step removed in ten cycles | 76.1 % | ≥ 10 % | lock10_sign |
| common drift of the pair over the same ten cycles | −1.09 DCO cycles | | |
| divider counts against Nint − (2y[n] − y[n−1]) from the sampled ADC codes | 0 errors in 20 periods | 0 | lock10_count |
| least trail of a divider edge after its reference edge | 755 ps, no slip | ≥ 150 ps | trail_tr |
| VC minimum and maximum | 0.188 V, 0.454 V | | |

The common drift comes mostly from the preset's frequency error, about −5400 ppm over the
ten cycles. Its cause is not traced yet. Note that the oscillator fit loads CKDCO with the
dco bench's 2 fF and a kit inverter, where lock10 has the divider and the one-shot. At ss
and ff both loop benches stop at their oscillator fit, because no band reaches the test point until the
DCO has its PVT bank.

Rows that are not met stand in `signoff/pending` with their reason; `signoff run` prints
them. Random jitter and phase noise are not reported yet: they will be estimates from
simulated sensitivities and device noise in the loop model, which is not built.

## Set-up on a fresh clone

Two commands do all the set-up:

```
make lock    # the main job: the settling loop at typical, plot in doc/lock_tt.png
make test    # the tests: unit benches, measurement tests and signoff run
```

`make lock` runs the settling run at tt (about 35 minutes) and copies its plot of phase
error, frequency error and VC to doc/lock_tt.png.

`make test` installs the Python packages in `requirements.txt`, builds the logic from
source, runs the logic's unit benches, the Yosys synthesis check and the measurement
tests, and then `signoff run signoff/pll.toml` whole. CI (`.ci/run`) runs the same.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45
with d_cosim, Icarus Verilog, Yosys with read_slang, and Python 3 with the packages of
`requirements.txt`; the ASAP7 kit lies under `$PDK_ROOT`. The package `control` is the
nearest served name for the loop model's control-systems library.

## Sign-off

`signoff run signoff/pll.toml` is the project's sign-off. Its last line is the verdict:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, `signoff/pending`, each with its reason. The locked limits are
`signoff/pll.limits.toml`, an exact copy of the specification's, included by
`signoff/pll.toml` together with the project's own cells, benches and rows in
`signoff/parts/`.

While designing, one bench at one corner runs with
`signoff sim signoff/pll.toml BENCH --corner tt` (or `make bench NAME=BENCH`).

## Run times

Measured at tt on this machine, one ngspice thread a run:

| bench | time |
|---|---|
| dco | 17 min (132 points, two ngspice processes) |
| div | 7 min |
| adc | 3.5 min |
| sacomp_offset | 1.8 min (20 seeds) |
| oneshot | 1.5 min |
| cp, bias, pd, refbuf, sacomp | under 1.5 min each |
| loop | 4.4 min of fits, then 27.6 min for 330 ns (5.0 s a simulated ns) |
| lock10 | 2.2 min of fits, then 23.5 min for the two runs of 53.5 ns side by side (26 s a simulated ns each) |

The loop and lock10 times are from the `signoff sim` runs named above, made while other
simulations shared the machine. With every block on transistors a settling run of 330 ns
would take about 2.4 hours at lock10's cost, which is why `loop` keeps the oscillator,
buffer and divider behavioural and `lock10` carries the transistors, as the
specification allows. The settling run's cost is set by the windowed CKDCO edges at the
one-shot, some 60 % of its time points (doc/notes/loop-runtime.md).

A clean-clone run of `.ci/run` with an empty HOME on this machine's 8 cores took
44 minutes and ended `SIGNOFF OPEN`, with the same loop and lock10 figures as above. The
settling run at tt was its longest bench: 11.4 minutes of fits and 32.3 minutes of
simulation (5.9 s a simulated ns) with every bench of the three corners sharing the
cores. lock10 at tt took 5.5 and 34.8 minutes. In that run the dco bench hit its
20-minute limit per ngspice process at tt, so the range rows gave no value there.

## Repository

| folder | contents |
|---|---|
| ip/ | one analog block a file, hand-written SPICE on ASAP7 |
| rtl/ | the logic in SystemVerilog |
| bench/ | ngspice benches, the loop bench with its fits and stand-in (bench/cosim), and the measurement code (bench/post) |
| tb/ | unit benches and the reset test of the logic (Icarus) |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code, with their own inputs in tests/cases |
| doc/ | design rules, the design review table, notes on design failures, attempts, plots |
