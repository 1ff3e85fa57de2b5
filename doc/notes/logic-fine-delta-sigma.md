# Fine code: first-order ΔΣ in place of rounding

The PI output of atc_filter now reaches the fine code through a first-order error-feedback
ΔΣ clocked at clk_ref. The output is rounded to 8 fraction bits, the error left by the last
edge is added, and the sum is rounded to a whole code. The new error is what that rounding
left, within ±½ code. For a steady output the code moves between the two codes around it,
and its running sum never strays by a whole code from the output's, so its mean is the
output to within 2^-8 of a code. The error register is cleared wherever the integrator
is: at reset, while stopped, at a load and at the rail restart. Re-centring moves only
whole codes between integrator and preset, so the error carries through a band step.

## What we saw

The design review (third review, DR-26) found the rounded code in a limit cycle whenever
the settled code lay between two codes. Rounding acts as a relay inside a loop with two
periods of delay. Its figures, for the record:

- per-period model at ss, N = 24.0: 3.04 ps at an integer settled code, 5.3 to 6.1 ps at
  a quarter to three quarters of a code (limit 5 ps);
- the logic in Icarus at 6.0 GHz: the code cycling over 9 to 13, a tone of −35 dBc at
  20.9 MHz, and 262 ppm excursions over 16 periods;
- the same relay set the −26 dBc fractional spur.

The cause is the rounding itself. It has no memory, so a fraction of a code can only be
produced by the loop swinging the output across the decision level, and the loop's delay
sets the amplitude and period of that swing.

## What reads what

The shaped code is right for the oscillator and wrong for every decision taken on it,
because it touches a rail whenever the output lies within one code of it. Each reader
now takes the output or a mean:

| Reader | Reads | Why |
|---|---|---|
| oscillator (ft) | shaped code | the point of the change |
| re-centring | integrator, rounded | the whole codes moved must leave the integrator exactly |
| clamp, the rail restart's side | PI output (level) | output beyond 0..64, or at or beyond a rail |
| lock detector's fine_rail | PI output at or beyond 0 or 64 (new port `rail`) | was code == 0 or 64, which the shaped code meets at 63.5 |
| write-back and drift term (integ_code) | one-pole mean of the integrator over about 16 periods, moved with it at a band step | the integrator ripples by about a code with the FDC's quantisation |
| status register CODES (0x0A) | shaped code | a live reading, so software sees one of two codes |

The mean on integ_code was added because the hop bench's presets moved by a code from one
run to the next. With the instantaneous integrator the hot hop presets of that bench were
off by 0.21 to 1.36 codes (rounded code) and up to 1.75 codes (shaped code, with the
bench's new lock stand-in below). With the mean they are within 0.36 codes (RTL in
Icarus, tb/hop_tb.sv).

## Unit bench figures

RTL in Icarus, tb/filter_tb.sv (`make -C tb filter`), 4096 edges at each fixed output.
The output is set by one edge of phase with kp = 8 (one code a cycle) and ki = 0, then
held.

| PI output (codes) | Mean code | Error (codes) | Codes visited | Running sum within |
|---|---|---|---|---|
| 32.0 | 32.00000 | 0 | 32 | 0 |
| 32.25 | 32.25000 | 0 | 32, 33 | 0.75 |
| 32.5 | 32.50000 | 0 | 32, 33 | 0.50 |
| 32.75 | 32.75000 | 0 | 32, 33 | 0.50 |
| 31.30078 | 31.30078 | 0 | 31, 32 | 0.80 |
| 32.00391 (1/256 above) | 32.00391 | 0 | 32, 33 | 0.50 |
| 31.87354 (kp = 1, finer than 2^-8) | 31.87500 | +1.5e-3 | 31, 32 | 0.50 |
| 63.75 | 63.75000 | 0 | 63, 64 | 0.50 |
| 0.25 | 0.25000 | 0 | 0, 1 | 0.75 |

At 63.75 and 0.25 the code touches 64 and 0 with the rail flag low. A ramp of 1/256 code
an edge from 0 to beyond 64 visits all 65 codes, one step at a time, and ends clamped
at 64 with the rail flag set. Load and the rail restart clear the error register.

## Logic bench figures

The logic bench's cold starts (cocotb, RTL in Icarus around the loop model fed by the tt
block benches, no noise) now print the fine code's range, the error over every 16-period
window, the largest tone of the output phase and the phase's rms, all over the 256
periods after lock (`signoff sim signoff/pll.toml logic --corner tt`). Rounded is the RTL
and twin of the commit before this change, run with the same bench.

| Point | Code | Codes | 16-period error rms / worst (ppm) | Largest tone (dBc at MHz) | Phase rms (ps) |
|---|---|---|---|---|---|
| 6.0 GHz | rounded | 9..13 | 64 / 262 | −24.8 at 2.9 | 3.22 |
| 6.0 GHz | ΔΣ | 9..13 | 27 / 72 | −40.4 at 29.3 | 1.25 |
| 5.0 GHz | rounded | 33..38 | 44 / 91 | −30.7 at 20.5 | 1.86 |
| 5.0 GHz | ΔΣ | 33..39 | 9 / 68 | −43.1 at 62.5 | 0.58 |
| 4.0 GHz | rounded | 11..19 | 8 / 74 | −78.1 at 2.9 | 0.41 |
| 4.0 GHz | ΔΣ | 10..20 | 43 / 162 | −36.0 at 2.9 | 2.93 |

At 6.0 GHz the rounded run repeats the review's 262 ppm. The phase rms is taken with the
mean frequency error removed.

At 4.0 GHz the ΔΣ is worse. There the settled code needs about 15.004, so the rounded code
sat at 15 and the phase drifted by 0.02 mcycle a period, too slowly to show in 256 periods.
With the ΔΣ the integrator's steps of about 0.09 code (ki = 24, a quarter cycle after QNC)
reach the oscillator. The phase then ramps until the FDC resolves it, the proportional
kick and the next integrator step follow, and the loop cycles inside the FDC's
resolution. This cycle comes from the FDC's quantisation and not from the fine code. In
this plant without noise a rounded code hides it only when the settled code is within a
small fraction of an integer. We have not measured it with the device noise on.

## Model figures

Per-period model with the filter's twin, on a synthetic corner rather than block bench
data (fine step 2.8 MHz at 6.0 GHz growing as f², ideal pump with k = 1, no comparator
offsets, no noise), tests/test_model_fine_shaping.py. The rounded code is the twin with
its error register dropped at every edge.

| α | Rounded (dBc) | ΔΣ (dBc) |
|---|---|---|
| 1/256 | −28.1 | −43.1 |
| 3/256 | −36.7 | −42.0 |
| 1/16 | −37.9 | −36.3 |
| 1/4 | −29.8 | −36.2 |
| 0.492 | −32.4 | −41.7 |

The worst tone falls from −28.1 to −36.2 dBc. At α = 1/16 the ΔΣ is 1.6 dB worse, and at
α = 1/4 its worst tone sits at 2.4 MHz, inside the loop's band. Both are idle tones of a
first-order shaper at a steady fraction. We have not tried a dithered or a second-order
shaper. A second-order one would leave the two codes around the output. The corner's own
figures, swept over the settled fraction, come from the model bench.

## Benches changed with it

- tb/filter_tb.sv carries the ΔΣ and the integrator's mean in its real-valued model. Every
  earlier check holds unchanged.
- tb/hop_tb.sv judged its own lock stand-in on |θ| ≤ ¼ cycle. Its quantiser has neither
  noise nor QNC, so the loop parks θ on one of the quantiser's thresholds, anywhere within
  half a cycle, as the fraction left in the accumulator by the last point sets it. At
  5.5 GHz (α = 0) θ parked at −0.25 with the shaped code and lock never came. A period now
  counts as quiet when θ lies within half a cycle and has moved less than a quarter cycle
  over 64 periods.
- The logic bench (cocotb around the loop model, tt) runs its 15 cases with no failure,
  and the twin agrees with the RTL's code and band in every period. Its cold starts
  print the figures above (`phase_tone` is tested in tests/test_logic_bench.py).
