# Loop model

The loop model (model/) holds the loop at one corner over 4.0 to 6.0 GHz. The command
bench `model` (bench/model.py) measures the transistor blocks at the corner and feeds
them to it. Every figure it prints is a model figure, and its noise figures are estimates
from simulated sensitivities and device noise: ngspice has no periodic noise analysis and
its devices are silent in transient.

## Linear loop

The loop is the sampled loop of "Quantization Noise Cancellation for FDC-Based
Fractional-N PLLs" (section II-D, eqs. 28 to 34), with the FDC's gain k kept in its
transfer:

- D(z) = 1 + 2(k − 1)z⁻¹ + (1 − k)z⁻², the FDC's denominator; y carries −k/D(z) of the
  frequency error, which is 1 at low frequency whatever k is.
- T(z) = k / D(z) · KDCO·Tref·L(z)·z⁻² / (1 − z⁻¹), with L(z) = Kp + Ki / (1 − z⁻¹) in fine
  codes per cycle. One period of delay is the sample at the divider edge, the other the
  code update at the next reference edge.
- G(f) = T / (1 + T) times the hold's sinc², eq. (33). The bandwidth is the first
  frequency above the peak where |G| falls 3 dB, and the peaking is the peak of |G|.

The bandwidth rows are taken over N = 16.0 to 24.0 in steps of 0.25. KDCO at each point
is interpolated on logarithms between the points measured near 4, 5 and 6 GHz, and kp
and ki come from gain normalisation of that KDCO. The oscillator is measured at the PV
setting that calibration chooses (bench.dco.choose_pv), in the band that places each of
4.0, 5.0 and 6.0 GHz within fine codes 4 to 60. KDCO is the slope between fine codes 16
and 48, as band search measures it.

## Pump and bias

The pump and bias figures come from the decks of the bias and cp command benches
(bench/bias.py, bench/cp.py), written with the corner's header and netlist and started
from the bias block's periodic steady state at ICP = 20 (bench/bias_start.py):

- k at ICP codes 16, 20 and 24 from the DN drop, with the ADC on VC (bias deck). It is
  used as measured, for Nint 16, 20 and 24, and interpolated between them.
- Δ, the mean ladder step over the DN pulse at code 20, and VRH and VRL (bias deck).
- Icp_up and Icp_dn at seven levels of VC from 0.14 to 0.50 V at code 20 (cp deck).
- C_int, the charge per volt that VC takes from atc_cp with the pump idle and from atc_adc
  with its clock low, in one deck of the model bench. The pump's bias nodes are held there
  at the steady state, because the switched-capacitor reference has no operating point.

The per-period run keeps the cp deck's shape of Icp over VC and scales it so that
Icp_dn(0.32 V) / (C_int·Δ·20·fref) is the measured k at code 20. The bench prints the
unscaled ratio as k_from_pump_and_c_int, which shows how well the two benches agree. At
other codes the currents are scaled by k(Nint)·Nint / (k(20)·20).

## Gain normalisation

kp = round(KP_NUM / KDCO) and ki = round(KI_NUM / KDCO), KDCO in kHz per fine LSB, both
saturating at 255 (eight-bit ports), a half rounded up as atc_gainnorm does. We use
KP_NUM = 142000 and KI_NUM = 23000, which give about 4.2 MHz and 1.6 dB calibrated and run
at one temperature and keep the worst calibration and run pair across −40 to 125 °C
inside the rows (model-temperature-gains.md). atc_gainnorm has them as its defaults.

## Per-period run

The non-linear run steps from edge to edge of REF and DIV in time order:

- REF: the filter twin runs on the latched y and e_hat, the oscillator takes the new
  code (f = f_zero − KDCO·code, plus its frequency noise for the period when noise is
  asked for) and UP is set.
- DIV: UP ends and VC has gained the charge of Icp_up along its ramp over (τ − t), eq. (1).
  A divider edge with UP already reset is a PD wrap. The ADC reads VC against its 19 taps
  with the measured offsets and clips at its end codes. DN then removes the charge of
  Icp_dn along its ramp over M/f, and the next modulus Nint − (2y[n] − y[n−1]) is held to
  8..31.
- Each ramp is integrated in closed form: between two levels of the cp table Icp is
  linear in VC, so the current moves exponentially in time, and beyond the table it is
  held flat. The table is whatever the cp deck measures, scaled as above.
- The filter twin is bit-exact to rtl/atc_filter.sv and rtl/atc_qnc.sv, with the
  presets' load, re-centring and the fine code's first-order ΔΣ (tests/test_model_rtl_twin.py runs both on the same
  edges, 1435 with re-centring off and 1222 with it on). It runs from the first sample
  on, with y[n−1] and the latches at zero as after reset.

## Hop

A hop presets, at one reference edge, the destination's band and fine code, its kp and
ki and the pump's ICP code. The fine preset is a settled code of the table, which
re-centring keeps within 4..60, plus the drift correction, as in the logic; the model
runs every code from 4 to 60 in steps of 4. The filter takes the presets as atc_filter does
on load: the integrator is cleared and the phase accumulator runs on. At the preset code the
oscillator runs off its target by the preset error, 62 MHz, the most the table allows,
taken in the adverse direction: a fast preset (code driven up) for codes above 32, a slow
one for codes below, and both at 32.
Nint and alpha load at the first divider edge after the code change, and the filter
takes the new alpha with the first sample of a period counted with the new modulus.

A band step (hitless re-centring) is the filter twin's own, by the rule of atc_filter:
when the preset in use less the integrator's whole LSBs comes within four codes of a
rail, the band steps away from it and the preset moves by BANDSTEP. In the model BANDSTEP
is the band step rounded to whole codes, as software would write it, while the
oscillator moves by the step itself, reckoned from the measured bands 4 and 59 of the
chosen PV. The model holds no band table, so its twin's band starts at 31 and only its
steps count.

The settling time runs from the hop's reference edge to the end of the first window of
16 reference periods (64 ns) after which the mean frequency of every window stays within
±200 ppm; the hop row's figure takes that window. A window is needed because the fine
code dithers by a few LSBs a period in lock, which alone is several hundred ppm over one
period. The bench prints the 32-period (128 ns) figure beside it for every hop.

We run hops up by 10 % from N = 16.0, 16.5 and so on to 21.5, and back down, for each of
the 16 presets, for 2 µs each.

## Noise

| source | from | into the output |
|---|---|---|
| oscillator | ISF from 24 kicks of 1 fC, three periods apart, into the ring's output node in one transient at the 6 GHz code; noise current into that node from `.noise` with the three ring nodes held at 12 points of the cycle; white part as the cycle mean of Γ²S, flicker as the square of the mean of Γ√S, three nodes alike | \|1 − G\|², eq. (32) |
| fine-step quantisation | KDCO²/12 held for each reference period, differenced by the fine code's ΔΣ: white phase of (KDCO·Tref)²/12 a period (white FM for a rounded code) | \|1 − G\|² |
| FDC quantisation after QNC | e_Rq variance of the ADC with the measured comparator offsets, and the share (1 − D) of e_q that QNC leaves when k ≠ 1 | \|G/k\|²·4 sin²(πfT), eq. (31) |
| comparators | input pair's white noise from `.noise` with the clock high and the drains held 0.1 V down, over the integration time (drain down 0.2 V, from a transient) | as e_Rq, not cancelled |
| pump | `.noise` of the current into VC with both paths on, so noise common to both cancels as in lock; folded through the 6-cycle window | \|G/k\|² |
| reference | −150 dBc/Hz floor, assumed | N²\|G\|², eq. (29) |

Jitter is integrated from 10 kHz to 125 MHz at the highest point measured (6.0 GHz when
the oscillator reaches it). The linear sum by source is printed, but the jitter row takes
its figure from per-period runs, because the fine code's ΔΣ, the FDC's quantiser and the
modulus limits are not linear. Eight runs at N = 24.0 settle the fine code at 32, 32 1/8,
..., 32 7/8 (the oscillator's preset is moved by that fraction of KDCO), and each runs
1024 periods to settle and 32768 periods to measure. Every run carries the same seeded
draws:

- the oscillator's phase noise as a frequency track, one value a reference period, drawn
  from the measured PSD times 4 sin²(πf·Tref) folded about fref;
- the pump's charge noise on VC at each sample and the comparators' input noise, white;
- the reference's −150 dBc/Hz floor as jitter on each reference edge.

The output phase error at each reference edge (the oscillator's phase less N·fref times
the edge's time) is detrended and integrated over 10 kHz to 125 MHz on a Hann-windowed
periodogram. The worst of the eight, with the measured offsets, is printed as
jitter_measured_draw_ps.

The comparators' offsets are a draw, so the row takes a high percentile of draws. The
model bench measures one comparator a seed, each at its own tap's common mode (VRL +
(i + 1)Δ/4), and takes their sample σ. From it, 200 seeded draws of 19 offsets each give
the QNC residue and the linear sum of each draw. The draws at the 99th percentile and at
the median of the linear sum, by nearest rank so that each is one draw, then take the
per-period run at the worst settled fraction with the same noise draws. The row's figure
(jitter_ps) is that run with the 99th-percentile draw, and jitter_median_ps is printed
beside it. A per-period run of every draw would add about 5 CPU minutes.

Fractional tones come from noise-free per-period runs at N = 24 − α for α of 1/256,
3/256, 1/16, 1/4 and 126/256 (the logic takes N up to 24.0 and α from −128/256), with
the settled code at 32, 32 1/4 and 32 1/2, over 16384 periods after 300. A tone is a
peak of the Hann-windowed spectrum of the output phase that stands 13 dB above its local
floor, the mean of the bins 8 to 48 away on either side taken from their median; its
level is the power of its lobe (three bins either side) less the floor's share, as
sidebands of (A/2)² for a peak deviation of A radians. The worst tone of all runs is the
row's figure.

## Settling time constant for the row agree

`model.agree.phase_error_tau(times, errors)` takes the reference-edge times and phase
errors (oscillator cycles) from the first edge that carries the step, and returns the
time from that edge until the error first falls to 1/e of its value there, interpolated
between edges. `model.agree.model_tau(nint, alpha, kdco_hz, kp, ki, k, step_ps=100.0,
preset_error_hz=0.0, warm_up=0)` runs the model from the settling run's start and
measures it the same way. As in the settling run, the divider is released at reference
edge 0, the FDC starts at the first divider edge, M cycles after edge 1, the filter runs
from reset with the fine code at its preset and the oscillator preset_error_hz off its
target, and every reference edge from edge 2 on is late by step_ps. The transistor run's
phase error from bench/loop.py's phase_error() goes straight into phase_error_tau.

Note that from this start tau depends strongly on the preset's error, because the
frequency error runs the phase while the loop is still starting: at 5.03 GHz, tt, with
the settling run's kp = 139 and ki = 43, tau is 24, 44 and 116 ns for −7, 0 and +7 MHz.
The preset error of the run's oscillator fit must therefore be passed. From lock
(warm_up = 300) tau is 31 to 32 ns whatever the preset error.

## Results

From `signoff sim signoff/pll.toml model --corner CORNER`, the loop model fed by the
transistor schematics of that corner (ASAP7 BSIM-CMG, ideal passives scaled by the
corner, estimated wire loads), with the oscillator's PVT bank at the PV that calibration
chooses. Noise figures are estimates from simulated sensitivities and device noise.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| least bandwidth, 4.0-6.0 GHz | 4.36 MHz | 4.36 MHz | 4.36 MHz | ≥ 2.8 MHz |
| greatest bandwidth | 4.45 MHz | 4.45 MHz | 4.43 MHz | ≤ 5.2 MHz |
| greatest peaking | 1.66 dB | 1.67 dB | 1.65 dB | ≤ 2 dB |
| slowest 10 % hop to ±200 ppm, 16-period mean, presets 4..60 with 62 MHz towards the nearer rail | 0.788 µs | 1.128 µs | 1.028 µs | ≤ 1 µs |
| the same with a 32-period mean | 0.800 µs | 0.968 µs | 1.052 µs | |
| jitter at 6.0 GHz, 10 kHz-125 MHz, 99th-percentile offset draw, worst settled fraction | 3.41 ps | 5.21 ps | 3.06 ps | ≤ 5 ps at ss |
| the same at the median draw | 3.01 ps | 4.60 ps | 2.82 ps | |
| measured offsets, over the eight fractions | 2.47-3.03 ps | 3.81-4.36 ps | 1.94-2.57 ps | |
| linear sum, measured offsets | 2.31 ps | 2.95 ps | 1.84 ps | |
| of it: oscillator | 1.89 ps | 2.47 ps | 1.29 ps | |
| fine-step quantisation after the ΔΣ | 0.44 ps | 0.40 ps | 0.41 ps | |
| FDC quantisation after QNC, comparators | 1.13 ps | 1.45 ps | 1.12 ps | |
| pump (bias block's noise not included) | 0.55 ps | 0.60 ps | 0.57 ps | |
| reference, −150 dBc/Hz floor | 0.07 ps | 0.07 ps | 0.07 ps | |
| worst fractional tone, noise-free | -29.7 dBc | -29.5 dBc | -31.4 dBc | ≤ −40 dBc (stretch) |
| oscillator L(1 MHz) at 6 GHz, free-running | -83.7 dBc/Hz | -81.3 dBc/Hz | -86.8 dBc/Hz | |
| FDC gain k at Nint 16, 20, 24 | 0.972, 0.957, 0.934 | 0.950, 0.910, 0.852 | 0.965, 0.955, 0.939 | |
| KDCO at 4, 5, 6 GHz | 1.14, 1.80, 2.52 MHz | 1.01, 1.62, 2.27 MHz | 1.06, 1.60, 2.36 MHz | |
| C_int | 339 fF | 363 fF | 310 fF | |
| Δ | 32.0 mV | 30.4 mV | 33.6 mV | |
| bench, CPU minutes (cores shared) | 12.4 | 12.2 | 16.7 | |

Every corner has an FDC gain between 0.85 and 0.97, so the linear loop is stable at all
33 points, and the bandwidth and peaking hardly move between corners because gain
normalisation follows KDCO. The slowest hop at tt is 5.38 to 5.91 GHz with one band step;
at ss and ff the slowest are 4.4 to 4.0 GHz from codes near a rail, with two restarts one
band over (model-hop-table-presets.md). With the rounded code the tt study never settled
by the 16-period mean in one of its 2 µs runs.

With the pump's current integrated along each ramp the per-period jitter with the
measured offsets is 0.7 ps (tt and ff) and 1.4 ps (ss) above the linear sum, and it moves
by 0.6 ps with the settled fraction (model-pump-ramp.md, model-offset-draws.md).
At ss the FDC's gain falls to 0.85 at Nint 24, and the share of e_q that QNC then leaves
is part of the FDC's 1.45 ps at 6.0 GHz. The fractional tones stay above −40 dBc
(model-frac-spur.md). The PSD by source at 6.0 GHz, ss, from the linear model, is
plotted in doc/phase_noise_ss.png.

## Limits of the model

- The oscillator is linear in the fine code within a band, with the slope of codes 16 to
  48, and the same slope serves gain normalisation.
- The pump's table is taken at code 20 only and scaled to the other codes by k.
- The pump's noise is taken with the bias nodes held at their mean over the bias
  deck's idle period at ICP 24, so the bias block's own noise is not in it.
- The comparator noise counts the input pair and tail only, not the latch.
- The divider's delay is the div fit at 6 GHz at modulus 24, and enters only the trail.
- The bench needs the dco bench's PV calibration (choose_pv, and measure at a PV).
