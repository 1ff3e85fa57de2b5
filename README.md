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
 DIV ───────────┴─►│ one-shot ├───────────────┘   │ bias │      │                         │
  ▲                │ 6 cycles │◄── CKDCO          └──┬───┘      └─────────────────────────┘
  │                └──────────┘                      └─► IBP, IBN, VCASN, VCASP, VRH, VRL, VMID
  └── divider, D = B + T, T read late ◄── CKDCO ◄── buffer ◄── DCO (3-inverter ring) ──► CKOUT (20 fF)
```

## Results

Every figure names the bench and corner that made it and the netlist it ran on. The
closed loop with every block on transistors does not fit 30 minutes a corner, so two runs
serve in its place. The settling run `loop` keeps the FDC's analog blocks on transistors
(reference buffer, phase detector, the one-shot's CKADC and DN output stages, pump, bias,
ladder and 19 comparators) and runs the oscillator, its buffer, the divider and the
one-shot's counter as one behavioural stand-in inside the logic's simulation, fitted at
the same corner to the transistor DCO, divider and one-shot. `lock10` runs ten
reference cycles with every block on transistors. The loop model (model/) is fed by block
benches that the `model` bench runs at the same corner.

### Blocks

All figures below are from the transistor schematics (ASAP7 BSIM-CMG, ideal passives
scaled by the corner, estimated wire loads), from the clean-clone CI run on commit
521426d (see "Run times").

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| PV chosen by calibration | 1 | 3 | 0 | | dco |
| DCO lowest frequency, bands 4..59 | 2.801 GHz | 3.013 GHz | 3.101 GHz | ≤ 4.0 GHz | dco |
| DCO highest frequency, bands 4..59 | 7.436 GHz | 7.483 GHz | 8.257 GHz | ≥ 6.0 GHz | dco |
| least band overlap | 13.32 % | 12.82 % | 13.17 % | ≥ 10 % | dco |
| fine step at 6 GHz | 2.550 MHz | 2.300 MHz | 2.391 MHz | ≤ 2.8 MHz | dco |
| least spare beyond 4.0 and 6.0 GHz, less the drift from −40 to 125 °C | 7.19 % | 12.10 % | 7.75 % | ≥ 0 | dco |
| DCO supply power at 6 GHz | 0.260 mW | 0.268 mW | 0.295 mW | | dco |
| divider range ends | 8, 31 | 8, 31 | 8, 31 | 8, 31 | div |
| divider count errors | 0 | 0 | 0 | 0 | div |
| binding time, B = 5 at 6 GHz | 0.854 ns | 0.861 ns | 0.848 ns | ≥ 0.5 ns | div |
| comparator decision, 1 mV | 38.1 ps | 49.7 ps | 30.1 ps | ≤ 100 ps | sacomp |
| comparator offset sigma, 20 seeds, σ by gate area, worst of the lowest, middle and highest tap | 3.61 mV | 3.66 mV | 3.59 mV | ≤ 4 mV | sacomp_offset |
| worst ADC threshold error | 1.95 mV | 1.99 mV | 2.00 mV | ≤ 4 mV | adc |
| REF edge, 20–80 % | 11.5 ps | 17.5 ps | 7.8 ps | ≤ 20 ps | refbuf |
| T_OC, worst over 4.0–6.0 GHz | 5.9995 | 6.0017 | 5.9983 | 5.99–6.01 periods | oneshot |
| d1, DIV to CKADC | 141.3 ps | 135.4 ps | 145.5 ps | ≥ 30 ps | oneshot |
| UP falling to CKADC rising | 98.6 ps | 75.0 ps | 114.6 ps | ≥ 30 ps | oneshot |
| CKADC width less decision and latch time | 113.5 ps | 95.7 ps | 126.3 ps | ≥ 0 | oneshot |
| DN start after the last comparator decision | 81.0 ps | 49.5 ps | 102.6 ps | ≥ 0 | oneshot |
| Icp error over VC 0.14–0.50 V | 6.1 % | 20.4 % | 3.7 % | ≤ 2 % (out of reach) | cp |
| FDC gain k on the UP path at ICP = 16, 20, 24 | 0.992, 0.997, 0.974 | 0.942, 0.958, 0.903 | 0.993, 0.994, 0.973 | 0.9–1.05 | bias |
| FDC gain k at ICP = 20, from the DN drop | 1.002 | 1.012 | 0.990 | 0.9–1.05 | bias |
| FDC gain k at ICP = 16 and 24, from the DN drop | 1.007, 0.986 | 1.020, 0.989 | 0.993, 0.985 | | bias |
| k on the UP path at ICP = 24 over 20 mismatch seeds, σ by gate area: least, median, greatest | 0.965, 0.988, 1.037 | | | 0.9–1.05 | k_mismatch |
| the same with σ by fins alone, a bound | 0.930, 0.983, 1.138 | | | | k_mismatch |
| logic outputs unknown after reset | 0 | | | 0 | reset (Icarus) |

The one-shot's figures are the worst over 4.0, 5.0 and 6.0 GHz with moduli 10 to 30, with
atc_div driving it and atc_adc on CKADC. At tt the bench runs the one-shot a second
time with CKDCO reaching it only around each divider edge, as the settling run does, with
the same clock loads in both runs; its edges move by 0.0014 ps at most (row
window_change, doc/notes/fdc-oneshot-window.md). The Icp error stays above its limit after three
recorded attempts (doc/attempts/cp_err-1.md to cp_err-3.md), because two stacked devices
need about 0.2 V where the trajectory leaves 0.14 V at 0.665 V. It rose from 17.9 to
20.4 % at ss when the DAC's drain regulator came back and pump and bias took one shared
cascode bias, which hold k within 0.90–1.02 at every corner and code. k on the UP path is
the sample's change for a 25 ps step of the divider edge, in Δ per DCO period. The mismatch
benches draw each device's threshold with σ = 15 mV·√(20 nm/(fins × L)), by gate area, and
print the figure with σ = 15 mV/√fins beside it as a bound. The mismatch row is met at tt
by gate area (rms spread of k 1.9 %) and missed by the fins-only bound, where the 200 nm
devices of the current reference carry the spread (doc/notes/fdc-k-up-path.md,
doc/attempts/k_mismatch-3.md). The dco bench was also run
at the four crossings of the ranges; the fine step missed there once, at ff with slow
passives (doc/notes/dco-crossings.md).

The logic's unit benches (tb/, Icarus) pass, among them the register block, the whole
start-up sequence with its error states, band search, gain normalisation, lock detection,
hop mode with the drift term in ppm, and the whole top against a behavioural oscillator
and divider. Yosys synthesises atc_ctrl with no latches.

The logic's own bench `logic` (tb/logic_bench.py, cocotb on Icarus) closes the loop of
atc_ctrl, driven only through its register bus, around the loop model's blocks one
reference period at a time. It runs every case on three plants, tests/cases/plant_ss.json,
plant_tt.json and plant_ff.json, which `tests/cases/make_plant.py CORNER` generates from
that corner's model bench and the dco bench's full sweep (`make dco-sweep`), both on commit
521426d (the model bench's logs of its clean-clone CI run); each plant names the commit.
Each plant carries its corner's PV, band ends, drift, KDCO, the pump's Icp(VC) and k, the
comparator offsets and the divider's delays, with the ring's white FM, the pump's charge
noise and each comparator's input noise drawn from fixed seeds (doc/notes/logic-plants.md).
The drift cases take the corner's drift of a fixed code from −40 to 125 °C. In the drift,
hop and allowance cases the bench also replays the model's filter twin and band-step gate
on the RTL's own ports; they agree in every period on every plant. Every time the bench
prints is checked against its limit. From one run of every case,
`signoff sim signoff/pll.toml logic` in this tree (RTL in Icarus, plants from the
transistor schematics, noise figures estimated by the model bench): 156 cases, 52 on each
plant, 146 passed, 10 listed misses, 12.6 CPU-minutes.

| case | ss | tt | ff |
|---|---|---|---|
| cold start at 4.0, 5.0 and 6.0 GHz | PV 3, bands 37, 22, 13; 48.3, 10.4, −25.2 ppm | PV 1, bands 33, 20, 12; 5.5, −37.4, 6.5 ppm | PV 0, bands 39, 26, 16; 28.0, 1.5, 10.0 ppm |
| phase wander at the reference edges, 256 periods (limit 5 ps) | 2.76–3.50 ps | 2.24–3.28 ps | 1.73–2.85 ps |
| α = ±0.45 at a band edge, least trail (limit 150 ps) | 725 and 799 ps | 755 and 696 ps | 695 and 711 ps |
| calibration that cannot succeed | error codes 1 and 3 | error codes 1 and 3 | error codes 1 and 3 |
| N out of range (25.0, 15.75) | error code 5 | error code 5 | error code 5 |
| loss of lock and recovery | lost after 8 periods, 25.2 ppm after CAL | lost after 8, 13.1 ppm | lost after 8, 9.4 ppm |
| drift in lock at 5.0 GHz, −40 to 125 °C | 11.2 % slower, 6 band steps, 16.8 ppm | 14.3 %, 7 steps, −2.5 ppm | 17.6 %, 10 steps, 26.2 ppm |
| two 10 % hops each way across bands | 0.128–0.636 µs | 0.128–0.672 µs | 0.128–0.388 µs |
| hop after drift, 6→4→6 and 6→4→5 GHz | presets within 30.1 MHz, 0.244–0.900 µs | 20.3 MHz, 0.244–0.764 µs | 49.6 MHz, 0.156–0.744 µs |
| hop whose preset lands 62 MHz off at 4.0 GHz | 0.540 and 0.992 µs (listed) | 0.480 and 0.300 µs | 0.436 and 0.332 µs |
| time to lock, FDC on at 4.0 GHz and after a hop to 6.0 GHz (limit 512) | 121, 128 periods | 112, 179 | 100, 160 |
| reference stopped in lock for 12, 40 and 400 periods, 12 return phases, 4.0 GHz | cause 4, relock 88 periods, **19 periods at a rail** (listed) | cause 4, 88, none | cause 4, 88, **71 at a rail** (listed) |
| the same at 6.0 GHz | cause 4, relock 88, none | cause 4, 88, none | cause 4, 88, none |
| oscillator stopped at N = 24.0 | LOCK low after 1 edge, cause 5, relock 66 | the same | the same |
| hop with the room to the rail 0.9 of its error | 0.616 and 0.800 µs | 0.328 and 0.816 µs | 0.840 and 0.540 µs |
| acquisition that never settles | error 10 after 2080 periods | the same | the same |
| error codes 4, 6, 7, 8 and 9 | each raised, loop open | the same | the same |
| reference gaps of 1, 2 and 3 edges (on the grid, 0.37 and 0.87 late) and runts 0.5–3.5 ns, 6.0 GHz | cause 6 within 2 edges, relock 70 periods, no rail, no band step | the same | the same |
| the same at 4.0 GHz | the same, but the code touches its rail as in undisturbed lock (**8 listed**) | no rail | no rail |
| settled code 2 from the rail at band 0 or 63 | 167 touches in 1024 periods, LOCK held | 12, held | 132, held |
| code held at the rail with no band left | cause 3 after 17 periods, two restarts, search, error 11 | the same | the same |
| N = 21.0 and α = +0.25 written in lock | refused: N reads 0x1400, error 15, lock held | the same | the same |
| time-out, CAL, time-out; STOP clearing 10 and 15 | error 10 at 2049 periods, again at 2049; cleared | the same | the same |
| calibrated at 125 °C, run at −40 °C, 6.0 GHz, then a hop to 4.0 GHz | FDC on after 711 periods, lock 143 later, hop 0.940 µs | 715, 175, 0.792 µs | 714, 127, 0.696 µs |
| calibrated at −40 °C, run at 125 °C | lock 159 periods after FDC on, hop 0.748 µs | 158, 0.736 µs | 63, 0.704 µs |
| reference gap of 10 periods in band search | error 13 after 8.0 periods, no entry written | 7.6 periods | 7.4 periods |

The listed misses stay in signoff/pending (logic_plants, ref_edge_pairing) with their
causes. At 4.0 GHz on ss the settled code is 5 and undisturbed lock already touches code 0
in 17 of 512 periods, and the restarts after a gap or a lost reference add a start kick
that reaches the rail at ss and ff (doc/notes/logic-loss-recovery.md,
doc/attempts/ref_edge_pairing-1.md). The −62 MHz allowance hop at ss settled in 0.992 µs in
this run and 0.880–1.028 µs over noise seeds, so it stays listed.

The logic watches both clocks while the loop is closed: a reference watchdog on DIV and a
divider check on the reference, and a pairing check (atc_pairing) that counts the divider's
edges in Gray code between reference edges and flags a period with a missing or extra
reference edge. Every cause of loss (end codes, phase, rail after 16 periods, pairing and
both watchdogs) clears LOCK, sets lost with its own cause and restarts the FDC from VMID
with the band, fine code and integrator kept, the period's sample held out of the filter
and QNC. Two restarts that do not lock within 512 periods send the entry in use back to
band search, and only a failure there raises an error code (11 or 12). On RUN a count of
1 µs at the entry's preset moves a stale entry's band in one go and turns the offset into
the drift term, and a second count verifies it (error 14 otherwise); a reference gap in a
count window ends it with error 13. N or α written with the loop closed is refused with
error 15, and CAL and STOP clear the error code (doc/registers.md). Lock is judged on the
16-period mean of the phase after QNC with a bound of a quarter cycle, 13.5 times the mean's
rms at the 99th-percentile comparator-offset draw in the loop model with the ss FDC gain
(doc/notes/logic-lock-bound.md). The filter holds on end codes twice running only
(doc/notes/logic-end-code-hold.md).

A hop whose preset lies beyond half the fine bank (about ±36 MHz at 4.0 GHz) first left
the fine code at its rail for good, because the band stepped in lock only. Out of lock, a
fine code held at a rail for 16 reference cycles now restarts the loop one band over
(doc/notes/logic-hop-rail.md, doc/attempts/hop-1.md, hop-2.md).

The fine code leaves atc_filter through a first-order error-feedback ΔΣ on the PI
output's fraction bits, clocked by the reference, in place of rounding, which cycled the
code between neighbours whenever the settled code lay between two codes. In the logic
bench's cold starts (256 periods after lock, no noise) the worst 16-period frequency
error at 6.0 GHz fell from 262 to 72 ppm and the largest tone from −24.8 to −40.4 dBc
(5.0 GHz: 91 to 68 ppm, −30.7 to −43.1 dBc). At 4.0 GHz, where the settled code lies
0.004 above a code and rounding sat still, the ΔΣ passes the integrator's small steps to
the oscillator and the figures grow from 74 to 162 ppm and from −78 to −36 dBc; the loop
then cycles inside the FDC's resolution (doc/notes/logic-fine-delta-sigma.md). Re-centring
reads the integrator, the clamp, the restart's side and the lock detector's rail read the
PI output, and the write-back and drift term read a 16-period mean of the integrator.

### Loop model

The loop model (model/) is the sampled z-domain loop of the QNC paper's equations with a
per-period run that carries a bit-exact twin of the logic's filter, the fine code's ΔΣ
included (checked against the RTL in Icarus). The `model` bench measures every block at
the corner through the sign-off netlist (oscillator f(PV, CB, FT), KDCO, the ISF from 24
charge kicks and `.noise` at the cycle's bias points, pump current over VC, C_int, Δ and
k from the bias deck, comparator offsets and noise, the divider's delay) and runs the
model on them. The noise figures are estimates from simulated sensitivities and device
noise. From the clean-clone CI run on commit 521426d (see "Run times"), on the gain
constants 142000 and 23000:

| figure | tt | ss | ff | limit | row |
|---|---|---|---|---|---|
| least closed-loop bandwidth over 4.0–6.0 GHz, worst pair over temperature | 3.57 MHz | 3.65 MHz | 3.40 MHz | ≥ 2.8 MHz | bw_low |
| greatest closed-loop bandwidth, worst pair | 4.66 MHz | 4.57 MHz | 4.90 MHz | ≤ 5.2 MHz | bw_high |
| greatest peaking, worst pair | 1.69 dB | 1.68 dB | 1.76 dB | ≤ 2 dB | peaking |
| calibrated and run at the corner's temperature | 4.02–4.10 MHz, 1.55 dB | 4.03–4.10 MHz, 1.55 dB | 4.01–4.09 MHz, 1.54 dB | | |
| calibrated cold and run cold | 3.98–4.09 MHz, 1.57 dB | 3.95–4.10 MHz, 1.56 dB | 3.99–4.09 MHz, 1.56 dB | | |
| calibrated hot and run hot | 4.06–4.17 MHz, 1.53 dB | 4.05–4.11 MHz, 1.55 dB | 4.00–4.13 MHz, 1.55 dB | | |
| calibrated cold and run hot | 4.56–4.66 MHz, 1.42 dB | 4.40–4.57 MHz, 1.44 dB | 4.78–4.90 MHz, 1.36 dB | | |
| calibrated hot and run cold | 3.57–3.66 MHz, 1.69 dB | 3.65–3.71 MHz, 1.68 dB | 3.40–3.48 MHz, 1.76 dB | | |
| slowest 10 % hop to within 200 ppm, presets from table codes 4..60 (16-period mean) | 0.924 µs | 1.468 µs | 0.976 µs | ≤ 1 µs | hop |
| the same with a 32-period mean | 0.916 µs | 1.016 µs | 1.024 µs | | |
| integrated jitter at 6.0 GHz, 10 kHz–125 MHz, 99th-percentile offset draw, worst settled fraction (estimate) | 3.33 ps | 5.44 ps | 2.99 ps | ≤ 5 ps at ss | jitter |
| the same at the median draw | 3.00 ps | 4.73 ps | 2.68 ps | | |
| the measured offsets, over the eight fractions of a fine step | 2.53–2.93 ps | 3.92–4.45 ps | 1.86–2.44 ps | | |
| linear sum by source, measured offsets | 2.26 ps | 2.81 ps | 1.77 ps | | |
| linear sum at the median and 99th-percentile draws | 2.36, 2.60 ps | 2.88, 3.11 ps | 1.88, 2.14 ps | | |
| worst fractional spur | −32.2 dBc | −30.2 dBc | −33.4 dBc | ≤ −40 dBc (stretch) | frac_spur |
| cold starts near 4.1 GHz: phase detector wraps | 0 | 0 | 0 | 0 | cold_wraps |
| cold starts: least trail after the first edge | 871 ps | 929 ps | 870 ps | ≥ 150 ps | cold_trail |
| cold starts: slowest to within 200 ppm | 0.472 µs | 0.484 µs | 0.456 µs | | |

The hop row misses at ss and the jitter row at ss; both stand in signoff/pending with
their causes (doc/notes/model-hop-table-presets.md, model-offset-draws.md). The hops
preset every settled table code from 4 to 60 in steps of 4 with the 62 MHz error towards
the nearer rail (both ways at code 32), as the logic presets; the slowest are 4.4 →
4.0 GHz from a code near a rail, where the loop restarts one band over twice. The jitter
row takes the 99th percentile of 200 seeded draws of the comparators' offsets from the
σ that `sacomp_offset` measures at the ladder's lowest, middle and highest tap, and the
per-period run integrates each path's measured pump current along its ramp
(doc/notes/model-pump-ramp.md); at ss the pump's UP current falls from 47.6 µA at
0.32 V to 39.1 µA at 0.50 V, which raised the per-period figure.

The jitter row takes the worst of eight per-period runs at N = 24.0 with the settled fine
code at 32, 32⅛, … 32⅞, each carrying the oscillator's phase noise as a seeded frequency
track and the pump's, comparators' and reference's noise. At ss, with the measured offsets, the linear
sum splits into 2.52 ps from the oscillator, 0.40 ps from the fine step after its ΔΣ,
1.07 ps from the FDC's quantisation after QNC with the comparators, 0.49 ps from the pump
and 0.07 ps from the reference (doc/phase_noise_ss.png is from the ss model run on these
gains before the pump's ramp integral). With the rounded fine code the per-period runs
read 5.3–6.1 ps between codes (doc/notes/model-fine-code-cycle.md). Gain normalisation
uses kp = 142000/KDCO and ki = 23000/KDCO (KDCO in kHz a code, a half rounded up). The
bandwidth rows take the worst of five cases at 4.0–6.0 GHz: calibrated and run at the
corner's temperature, and four pairs at −40 and 125 °C, each with the gains from the KDCO
that band search writes at the calibration end (with that end's PV) and the loop on the
KDCO at the point in the band that holds it at the run end. The ends are measured on the
transistor oscillator at those temperatures, 4.0 and 6.0 GHz, codes 4, 16, 48 and 60 of
the bands used, which the bench prints (doc/notes/model-temperature-gains.md). KDCO at a
fixed frequency rises from cold to hot by 15 % at tt, 12 % at ss and 20 % at ff, so
calibrated cold and run hot gives the widest loop and calibrated hot and run cold the
narrowest with the most peaking. With the former constants 150000 and 28000 the ff
corner reached 5.33 MHz (doc/attempts/bw_high-1.md). The fractional tones come from noise-free runs at N = 24 − α read
against the local floor; the stretch row misses by 8 to 11 dB because the FDC's error after QNC and the ΔΣ's own pattern repeat at a rational α
(doc/notes/model-frac-spur.md). The cold starts run the loop from FDC-on at N = 16.45 and
16.55 over 16 start phases with the fine preset 2 codes either way (DR-5). The model bench also runs the
reference's return through the logic's FDC restart (model/ref_return.py: band, fine code
and integrator kept, the divider released on a reference edge at 16 phases, 4.0 and
6.0 GHz) and prints the slowest lock afterwards; on the tt blocks of
tests/cases/plant_tt.json it reads 82 periods, with no rail, band step or wrap.

### Closed loop

Both runs start at full supply from the bias block's periodic steady state with VC held
at VMID, release the divider on the first reference edge, turn the FDC on at the first
divider edge and plant a reference phase step one period later. The oscillator fit picks
PV as calibration does, then the band and five fine codes, and the logic's own
atc_gainnorm sets kp and ki from the fitted KDCO, written into the table entry as
calibration writes it; each run prints the gains the logic holds, and no bench constant
sets a gain. The settling run (`loop`) is a pair started three fine codes off the fitted
code, towards the middle of the bank, so that the lock rows are met only by the loop's
action: the + run carries +100 ps from the step on and runs 113 reference edges, and its
partner carries −100 ps and stops after the 32 edges of the fit window. The lock rows
read the + run's last 64 periods, as their mean (lock_tt, lock) and as the worst of its
four 16-period means (lock_swing), and the logic's LOCK bit is brought out (lock_held).
The time constant of row agree is fitted to half the pair's difference over the first 30
edges with the settled value 0, and the model runs the same pair from the run's first
trail with the held gains, k from the DN drop and the pump's UP and DN currents over VC.
The lock and agree rows bound the magnitude of the error; its sign is printed beside it.
`lock10` runs the same start twice with every block on transistors, with +100 ps and
−100 ps, and takes half the difference of their phase errors after ten cycles as the
loop's answer to the step.

From the clean-clone CI run on commit 521426d in "Run times" (transistor schematic, ASAP7
BSIM-CMG, ideal passives, estimated wire loads; the netlist of each run is given below),
with the reference watchdog, the divider check and the lock detector on the 16-period mean
in the logic, the gain constants 142000 and 23000, and the shared cascode bias with the
drain regulator. FDC_ON and the divider reset stayed high from the start, so neither
watchdog fired:

| figure | tt | ss | ff | limit | row |
|---|---|---|---|---|---|
| KDCO written, kp and ki held by the logic | 1821 kHz, 78, 13 | 1614 kHz, 88, 14 | 1693 kHz, 84, 14 | | |
| fine code at the start, fitted code | 22, 19 | 31, 34 | 39, 42 | | |
| mean output frequency error, last 64 reference cycles | +117.6 ppm | −86.7 ppm | −41.1 ppm | ≤ 200 ppm | lock_tt, lock |
| the four 16-cycle windows, oldest first | +140, +161, +97, +72 ppm | −135, −147, +4, −69 ppm | −94, −52, −10, −7 ppm | ≤ 200 ppm | lock_swing |
| LOCK rises at reference cycle, and holds | 63, yes | 63, yes | 79, yes | holds | lock_held |
| least trail of a divider edge after its reference edge | 819 ps | 798 ps | 794 ps | ≥ 150 ps | trail |
| settling time constant, run against model | 37.05 ± 1.93 / 37.28 ± 1.92 ns | 37.30 ± 1.90 / 37.83 ± 2.03 ns | 37.35 ± 1.98 / 37.16 ± 2.02 ns | within 20 % | agree |
| the same as an error, with its standard error | −0.6 ± 7.3 % | −1.4 ± 7.3 % | +0.5 ± 7.6 % | ≤ 20 % | agree |
| pump UP against DN at the window's centre | −2.9 % | −9.5 % | −2.5 % | | |
| first divider edge after its reference edge | 6.10 cycles | 6.25 cycles | 5.90 cycles | | |
| VC minimum and maximum | 0.184, 0.461 V | 0.177, 0.437 V | 0.187, 0.488 V | | |
| settling pair, CPU seconds a simulated ns of ngspice | 1.19 | 1.11 | 1.72 | | |
| lock10: share of the planted step removed in ten cycles | 57.4 % | 55.1 % | 53.7 % | ≥ 10 % | lock10_sign |
| lock10: common drift of the pair | −0.19 cycles | −0.07 cycles | −0.75 cycles | | |
| lock10: preset against the transistor oscillator | −0.72 codes | −1.62 codes | −0.18 codes | | |
| lock10: the FDC's start kick | −0.135 cycles | +0.031 cycles | −0.740 cycles | | |
| lock10: count errors against Nint − (2y[n] − y[n−1]) | 0 of 20 | 0 of 20 | 0 of 20 | 0 | lock10_count |
| lock10: least trail | 859 ps | 787 ps | 784 ps | ≥ 150 ps | trail_tr |

The standard errors are those of the exponential fit; the type-II loop's answer overshoots
and has a slow tail, so they say how well one exponential describes 30 edges. The + run
of the settling pair runs 113 reference edges after the step, so the lock_swing windows
start 50 edges after it, past the tail of the three-code preset that kept the row from
being met at ff on the 97-edge run (doc/attempts/lock_swing-1.md, lock_swing-2.md).
lock10's common drift at ff is the FDC's start kick, from a first divider edge 4.56
cycles after its reference edge, and its preset at ss lies 1.62 codes off the transistor
oscillator; both stand in signoff/pending (lock10_start, lock10_start_kick;
doc/notes/lock10-start.md). The product's loop removes 57 % of
the planted step in ten cycles at tt where the bench's own gains removed 76 %
(doc/notes/loop-product-gains.md, loop-settling-pair.md). doc/lock_tt.png and
doc/lock10_tt.png are the runs at tt.

Netlist: in `loop` the FDC's analog blocks on transistors, the oscillator, buffer, divider
and the one-shot's counter behavioural and fitted at the corner to the transistor DCO,
divider and one-shot (PV 1 band 20 at tt, PV 3 band 22 at ss, PV 0 band 25 at ff); in
`lock10` every block on transistors. The counter stand-in (bench/cosim/dco_div_model.sv)
follows atc_oneshot's flops edge for edge, so FIRE is high from the first to the second
DCO edge after the divider edge and DNQ from the second to the eighth. FIRE and DNQ leave
the logic through a bridge and the bench's own gate into atc_oneshot_drive, the
one-shot's output stages on transistors, so the comparators and the pump see the real
CKADC and DN edges. Each of their edges takes a delay fitted at the corner (about 6 CPU-s)
on the whole transistor one-shot beside a copy of its output stages, and the fit fails
unless each output moves at its own DCO edge. No transistor block is clocked by CKDCO in
`loop`, so CKDCO is not analog there. On 40 ns copies the stand-in moved every edge of DIV,
CKADC, UP and DN by under 0.95 ps and VC at the ADC samples by under 0.9 mV against the
transistor one-shot with CKDCO bridged in windows, at 3.2 (tt) and 2.5 (ff) times less CPU
(doc/notes/loop-oneshot-standin.md). The settling run's maximum step is 20 ps, because an
edge after a quiet stretch stopped it at 40 ps (doc/notes/loop-quiet-edge-stop.md). At
−40 °C it integrates with gear at xtrtol 7 (warm lock10 takes 14, the other runs 7),
because the trapezoidal method stops where the 19 comparator tails fall from VDD together
and at the phase detector's reset release (doc/notes/loop-ff-stop.md, loop-cpu-time.md).

### Closed loop over the range

`make loops` (outside CI) runs the settling run at tt at six points from 4.1 to 5.9 GHz,
with α near ±0.45: N = 16.45, 17.55, 19.45, 20.55, 22.45 and 23.55 (Nint 16, 18, 19, 21,
22 and 24). Each point goes through `signoff sim signoff/pll.toml loop --corner tt` in a
run folder of its own under build/loops, with the bench's arguments for its Nint and α,
and `JOBS` runs side by side (default 2, each about an hour of one core). The loop bench
takes `--nint`, `--alpha`, `--fine-offset` and `--single`; with none it runs the sign-off
point, N = 20.125, as before. At a point of the range the oscillator, divider and bias fits
run at the point's own Nint, the fine code is preset to the fitted code, as the logic
presets it from calibration, and only the +100 ps run goes: its −100 ps partner serves row
agree alone, which stays with the sign-off run.

bench/loops_table.py writes the table doc/loops_tt.md from the run folders: for each point
the 64-period and worst 16-period lock error, the least trail, the VC range, the cycle
at which LOCK rises and whether it holds, the bench's CPU minutes and the run's commit and
command, and for a run that stopped, where and why. Points that did not run are named as
such. `make loops-table` rebuilds it from the folders alone.

At N = 16.45 the + run on trap stopped at the phase detector's reset release, as the cold
settling run does (doc/notes/loop-range-pd-reset.md), so the range runs integrate with
gear at xtrtol 10. The last `make loops JOBS=6` ran all six points side by side on
commit 294ad3984858, with the one-shot's counter in the stand-in and 113 cycles after the
step, 14.1 to 14.7 CPU-minutes a point (doc/loops_tt.md):

| N | 64-period / worst 16-period error | LOCK |
|---|---|---|
| 16.45 | +171.3 / 243.2 ppm | never rises |
| 17.55 | +183.3 / 259.8 ppm | never rises |
| 19.45 | +28.4 / 50.1 ppm | cycle 63, holds |
| 20.55 | +48.5 / 83.2 ppm | cycle 79, holds |
| 22.45 | −11.4 / 53.3 ppm | cycle 63, holds |
| 23.55 | +107.4 / 172.9 ppm | cycle 79, holds |

At N = 16.45 and 17.55 the first divider edge falls 1.0 to 1.6 cycles from the settled
trail, the phase swings by over a cycle, and the integrator's slow tail outlasts the run
(doc/notes/loop-range-start.md, doc/lock_range_16.45_tt.png, doc/attempts/settle_range-1.md). The points stay pending (settle_range) until all six run and lock.

Rows that are not met stand in `signoff/pending` with their reason; `signoff run` prints
them.

## Set-up on a fresh clone

Two commands do all the set-up:

```
make lock    # the main job: the settling loop at typical, plot in doc/lock_tt.png
make test    # the tests: unit benches, measurement tests and signoff run
```

`make lock` runs the settling pair at tt through `signoff sim` (about 15 minutes) and
prints the bench's lines as they come, its progress each minute among them. It ends with
the figures of the lock rows (`loop.freq_err_ppm`, `loop.freq_err_16_ppm`,
`loop.lock_held` and `loop.min_trail_ps`, judged against their limits in the
configuration), copies the plot of phase error, frequency error and VC
to doc/lock_tt.png and prints its path. It fails only when a lock row misses or the run
wrote no figures or plot; the agree row, measured by the same run, is left to sign-off.

`make test` installs the Python packages in `requirements.txt`, builds the logic from
source, runs the logic's unit benches, the Yosys synthesis check and the measurement
tests, and then `signoff run signoff/pll.toml` whole. CI (`.ci/run`) runs the same.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45
with d_cosim, Icarus Verilog, Yosys with read_slang, and Python 3 with the packages of
`requirements.txt`; the ASAP7 kit lies under `$PDK_ROOT`. The loop model takes its
closed-loop bandwidth, peaking and stability from discrete transfer functions of the
`control` package; the noise equations stay in NumPy, and a test holds the two forms of
the closed loop to the same figures.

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

Every bench prints its CPU minutes (`cpu_minutes`), and `make cpu-table` prints each
bench's CPU and wall minutes at each corner of the last whole sign-off run, and the CPU
of each part against the plan's budget. The tables below are its output for the
clean-clone run of `.ci/run` on commit be05ed1 with an empty HOME on this machine's
8 cores, the last run of this tree. It was green (SIGNOFF OPEN, every failed row on the
pending list) and took 39.8 minutes in all, 38.2 of them in the spec check, and 283
CPU-minutes. One ngspice thread a run.

| bench | tt CPU | tt wall | ss CPU | ss wall | ff CPU | ff wall | CPU | wall |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| adc | 1.9 | 2.0 | 1.8 | 1.9 | 2.0 | 2.2 | 5.7 | 6.1 |
| bias | 2.9 | 2.3 | 3.0 | 3.1 | 3.7 | 3.1 | 9.6 | 8.6 |
| cp | 1.3 | 1.4 | 1.3 | 1.4 | 1.5 | 1.8 | 4.1 | 4.6 |
| dco | 4.3 | 3.5 | 4.0 | 3.2 | 4.0 | 3.4 | 12.4 | 10.1 |
| div | 1.7 | 2.1 | 1.6 | 2.0 | 1.6 | 2.3 | 4.8 | 6.4 |
| k_mismatch | 16.1 | 6.5 | – | – | – | – | 16.1 | 6.5 |
| lock10 | 31.8 | 25.4 | 30.3 | 24.5 | 40.3 | 31.4 | 102.4 | 81.2 |
| logic | 12.5 | 16.0 | – | – | – | – | 12.5 | 16.0 |
| loop | 18.4 | 19.1 | 17.2 | 18.0 | 24.2 | 25.7 | 59.8 | 62.7 |
| model | 10.7 | 16.2 | 11.7 | 17.8 | 9.5 | 11.8 | 31.9 | 45.7 |
| oneshot | 7.8 | 8.8 | 4.0 | 5.0 | 4.9 | 6.0 | 16.7 | 19.8 |
| refbuf | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.2 | 0.2 |
| reset | 0.0 | 0.0 | – | – | – | – | 0.0 | 0.0 |
| sacomp | 0.3 | 0.4 | 0.3 | 0.3 | 0.3 | 0.4 | 0.8 | 1.1 |
| sacomp_offset | 2.0 | 2.6 | 2.0 | 2.4 | 2.0 | 2.4 | 6.1 | 7.4 |
| total | 111.8 | 106.3 | 77.1 | 79.6 | 94.2 | 90.6 | 283.1 | 276.4 |

| part | benches | budget | CPU | state |
|---|---|---:|---:|---|
| lock10 | lock10 | 190 | 102.4 | within |
| settling pair | loop | 110 | 59.8 | within |
| model | model | 36 | 31.9 | within |
| block benches | adc, bias, cp, dco, div, k_mismatch, oneshot, refbuf, sacomp, sacomp_offset | 110 | 76.5 | within |
| logic and reset | logic, reset | 25 | 12.5 | within |
| spur | spur | 35 | – | not built, about 40 expected |
| power | power | 10 | – | not built, about 10 expected |
| flow | flow | 10 | – | not built, about 10 expected |
| four faults | fault | 50 | – | not built, about 80 expected |
| total, with the estimates of parts not built | | 576 | 423.1 | within |

Two earlier clean-clone runs give the spread on this machine: on commit 521426d (81 logic
cases) 33.8 minutes and 238.8 CPU-minutes on a quiet machine, and on ceb26a8 46.1 minutes
and 315 CPU-minutes beside one more logic bench run, where every bench took 25 to 35 % more
CPU.

The run on be05ed1 used 283 CPU-minutes against the plan's 450 and took 39.8 minutes against 75,
and its longest bench, lock10 at ff, 31.4 minutes against 45. With the estimates of the
parts not yet built (reference spur, power, the logic's flow and the four faults) the
budget's parts sum to 423 CPU-minutes, about 57 minutes at this run's use of the cores
(7.4 of 8), so ci_budget stays in `signoff/pending` until the whole specification runs
(doc/attempts/ci_budget-4.md). The settling pair costs 1.55, 1.44 and 2.10 CPU-s a
simulated ns at tt, ss and ff in this run (1.19, 1.11 and 1.72 in the quiet run on 521426d;
`run_cpu_seconds_per_ns`, both runs together) and lock10 16.7, 15.9 and 21.2, against 7.4,
6.7, 10.1 and 32, 30, 45 on commit c034b13, where the
spec check took 101.8 minutes and about 750 CPU-minutes. What paid: the one-shot's counter
in the settling run's stand-in (doc/notes/loop-oneshot-standin.md), the block benches cut
to the cases that set their rows with the full sweeps kept as make targets
(doc/notes/block-bench-budget.md, block-sweeps.md), the model bench's shared decks
(doc/notes/model-bench-runtime.md) and lock10's start (doc/notes/lock10-start.md). With
every block on transistors a settling run of 400 ns would take 1.5 to 2 hours at lock10's
cost, which is why `loop` keeps the oscillator, buffer, divider and the one-shot's counter
behavioural and `lock10` carries the transistors, as the specification allows. The
settling run prints its progress each minute (simulated ns and minutes left), which
`make lock` shows on the terminal.

## Repository

| folder | contents |
|---|---|
| ip/ | one analog block a file, hand-written SPICE on ASAP7 |
| rtl/ | the logic in SystemVerilog |
| bench/ | ngspice benches, the loop bench with its fits and stand-in (bench/cosim), and the measurement code (bench/post) |
| tb/ | unit benches and the reset test of the logic (Icarus) |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code, with their own inputs in tests/cases |
| doc/ | design rules, the design review table, notes on design failures, attempts, plots, the generated table of the settling runs over the range (doc/loops_tt.md) |
