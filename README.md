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
closed loop on transistors does not fit 30 minutes a corner, so the settling run `loop`
uses a behavioural oscillator and divider fitted at the same corner to the transistor DCO
and divider, with every other block on transistors, and `lock10` runs ten reference
cycles with every block on transistors (see Run times).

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
| REF edge, 20–80 % | 11.3 ps | 17.4 ps | 7.6 ps | ≤ 20 ps | refbuf |
| PD reset delay | 8.5 ps | 12.5 ps | 6.2 ps | | pd |
| T_OC | 6.006 periods | no complete pulse | 5.995 periods | 5.99–6.01 | oneshot |
| d1, DIV to CKADC | 140 ps | not measured | 96 ps | ≥ 30 ps | oneshot |
| Icp error over VC 0.14–0.50 V | 4.3 % | 14.1 % | 4.0 % | ≤ 2 % | cp |
| FDC gain k at ICP = 20 | 0.944 | 0.750 | 1.208 | 0.9–1.05 | bias |
| logic outputs unknown after reset | 0 | | | 0 | reset (Icarus) |

The DCO's ff figures come from the whole sign-off run of this tree; its ss figure comes
from a partial sweep run outside sign-off (doc/attempts/range_high-1.md): at ss band 0
reaches only 4.97 GHz and at ff band 63 bottoms out at 5.17 GHz, so the range rows fail
there. In the whole sign-off run, with every bench sharing eight cores, the tt and ss
sweeps hit the bench's 20-minute limit per ngspice process, so the tt figures above are
from `signoff sim` of the dco bench alone.

The logic's unit benches (tb/, Icarus) pass: decode 114 checks, modctl 1232, filter
50066, start-up sequence 18. Yosys synthesises atc_ctrl to 3671 generic cells, 159 of
them flip-flops.

The closed loop (bench `loop`, behavioural oscillator and divider fitted at the corner,
every other block on transistors) has run its first 30 ns at tt, started from the bias
block's operating point: the divider was released on a reference edge, the FDC started
at the first divider edge with VC at its preset, VC then swung between 0.20 and 0.42 V,
the ADC read y = 0, -1, 0 and the divider edges trailed their reference edges by 5.8,
5.1 and 7.0 DCO cycles (doc/notes/loop-runtime.md). In the whole sign-off run the same bench stopped at 33.5 ns with "timestep too small",
after four such periods. No run of `loop` has yet reached its figures: lock_tt and the
other loop rows stand in `signoff/pending`.

`lock10`, with every block on transistors (DCO, divider, FDC, bias), ran its ten
reference cycles at tt in the whole sign-off run, started from preset codes with a planted
reference phase step of 100 ps (doc/lock10_tt.png):

| figure | tt | limit |
|---|---|---|
| least trail of a divider edge after its reference edge | 910 ps | ≥ 150 ps |
| divider counts against Nint − (2y[n] − y[n−1]) from the sampled ADC codes | 0 errors in 10 periods | 0 |
| share of the planted phase offset removed in ten cycles | 106 % | ≥ 10 % |
| VC minimum and maximum | 0.196 V, 0.453 V | |

The bench itself printed a slip and no least trail in that run, because it left out the
divider edge that starts the FDC; the figures above were recomputed from that run's
waves with the corrected pairing (doc/notes/loop-fdc-first-edge.md). At ss and ff both
loop benches stop at their oscillator fit, because no band reaches the test point.

Rows that are not met stand in `signoff/pending` with their reason; `signoff run` prints
them. Random jitter and phase noise are not reported yet: they will be estimates from
simulated sensitivities and device noise in the loop model, which is not built.

## Set-up on a fresh clone

Two commands do all the set-up:

```
make lock    # the main job: the settling loop at typical, plot in doc/lock_tt.png
make test    # the tests: unit benches, measurement tests and signoff run
```

`make lock` does not yet end in a locked loop: the settling run does not reach its
64-period measurement window (in the sign-off run it stopped at 33.5 ns with "timestep
too small", and at its present cost it would not finish within its 42-minute limit;
lock_tt is pending, see Results).

`make test` installs the Python packages in `requirements.txt`, builds the logic from
source, runs the logic's unit benches, the Yosys synthesis check and the measurement
tests, and then `signoff run signoff/pll.toml` whole. CI (`.ci/run`) runs the same.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45
with d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, and Python 3 with the
packages of `requirements.txt`; the ASAP7 kit lies under `$PDK_ROOT`. The package
`control` is the nearest served name for the loop model's control-systems library.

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
| oneshot | 1 min |
| cp, bias, pd, refbuf, sacomp | under 1 min each |
| loop | about 12 s of CPU per simulated ns after the one-shot rewrite; the run needs some 360 ns, so it does not finish within its 42 minutes |
| lock10 | 33 min of simulation plus 3.6 min of fits at tt, in the whole sign-off run on a loaded machine |

The closed loop with every block on transistors does not fit 30 minutes a corner:
lock10 ran 66.5 ns in 33 minutes (about 30 s a simulated ns with every block on
transistors, in the loaded sign-off run), so a settling run of some 360 ns would take about
three hours; even with the oscillator and divider behavioural it needs over an hour at
the present cost per step. So `loop` keeps the behavioural oscillator and divider, and
`lock10` carries the transistors, as the specification allows.

## Repository

| folder | contents |
|---|---|
| ip/ | one analog block a file, hand-written SPICE on ASAP7 |
| rtl/ | the logic in SystemVerilog |
| bench/ | ngspice benches, the loop bench and its measurement code (bench/post) |
| tb/ | unit benches and the reset test of the logic (Icarus) |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design rules, review table, notes on design failures, attempts, plots |
| doc/ | the design review record |
