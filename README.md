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

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their reason; `signoff run` prints
them. Random jitter and phase noise are not reported yet: they will be estimates from
simulated sensitivities and device noise in the loop model, which is not built.

## Set-up on a fresh clone

Two commands do all the set-up:

```
make lock    # the main job: the settling loop at typical, plot in docs/lock_tt.png
make test    # the tests: unit benches, measurement tests and signoff run
```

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

RUN_TIMES

## Repository

| folder | contents |
|---|---|
| ip/ | one analog block a file, hand-written SPICE on ASAP7 |
| rtl/ | the logic in SystemVerilog |
| bench/ | ngspice benches, the loop bench and its measurement code (bench/post) |
| tb/ | unit benches and the reset test of the logic (Icarus) |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code |
| docs/ | design rules, review table, notes on design failures, attempts, plots |
| doc/ | the design review record |
