# cp_err, attempt 3

What changed: a regulated (gain-boosted) cascode on the sinking path, tried as a draft
outside ip/atc_cp.sp. An amplifier holds the source's drain (XN) at a fixed 66 mV from a
divider and drives the cascode's gate, so that the cascode may leave saturation at low VC
without the current following it. The sourcing path was to get the mirror image.

Figures: static sweeps of the pump's currents with both paths held on and VC forced from
0.14 to 0.50 V, at ss (0.665 V, 125 C), transistor schematic with the resistor-referenced
bias of the previous tree, error against the current at 0.30 V:

| version | DN at 0.14 V | DN at 0.50 V | XN | DN current at 0.30 V |
|---|---|---|---|---|
| present pump | −9.0 % | +1.9 % | set by VCASN | 45.8 µA |
| one-stage booster, PMOS pair, 5 µA tail | −13.1 % | +1.2 % | 0.10–0.13 V | 60.8 µA |
| two stages, slvt second stage | −18.9 % | +0.3 % | 0.13–0.22 V | 75.4 µA |
| two stages, lvt second stage (100 nm, 2 fins) | −4.2 % | +2.1 % | 26 mV | 16.3 µA |

None regulates XN to 66 mV. The booster's input sits at 66 mV, so it needs a PMOS input
pair, and a one-stage amplifier of that kind cannot drive its output above its own tail
(0.36 V at ss), while the cascode's gate needs more at VC = 0.14 V. A second stage gives
the range, but its balance then sets the first stage's offset: with a strong second stage
XN settles high, with a weak one it settles at 26 mV and the source carries a third of its
current, and weaker still the loop latches with the cascode off. The row stays missed, and
the pump was not changed.

Run: static sweeps (`dc` of VC) of the draft at ss, outside sign-off. The pump's own row
with the switched-capacitor bias is `signoff sim signoff/pll.toml cp --corner ss`
(icp_err_pct, README and doc/notes/fdc-cp-linearity.md).

## Why a booster does not fit this pump
- Each path would need a two-stage amplifier with its own compensation, and with the
  cascode as the switch the amplifier is cut off between pulses. At every DN edge it
  would have to slew the cascode's gate (some 50 fF) over 0.3–0.4 V within a few tens of
  picoseconds of a 1.0–1.5 ns pulse. Keeping it in the loop means steering the current
  to a dummy node held at VC, and that buffer needs an input range of 0.14–0.50 V at
  0.665 V.
- Moving the trajectory's bottom up by about 40 mV and its top down by as much would
  leave the present cascodes in saturation, but that changes the DR-1 budget (M = 6 and
  Δ = 32 mV fix the drop of 6kΔ), the ladder window and the trail.

## What the remaining error costs
With the switched-capacitor bias the cp bench gives 5.9 % at tt, 17.3 % at ss and 3.7 %
at ff (transistor schematic, atc_adc on VC). The error is a VC-dependent pump current,
so the FDC's gain depends on where in the window each pulse runs. The estimate below is
first order, by hand, from the cp bench's per-level currents, and takes the loop to act on
the charge of each period. The loop model's figures are pending.

Each DN pulse runs from the sample down by about 6kΔ (0.18 V), and each UP pulse ends at
the next sample. Averaged over those spans, the currents move with the sample across
the 0.34–0.50 V window as follows (relative to the current at 0.32 V):

| sample | DN, tt | UP, tt | DN, ss | UP, ss | DN, ff | UP, ff |
|---|---|---|---|---|---|---|
| 0.34 V | 0.987 | 1.004 | 0.979 | 1.008 | 0.990 | 1.003 |
| 0.42 V | 1.000 | 0.999 | 1.000 | 0.993 | 1.000 | 0.999 |
| 0.50 V | 1.008 | 0.989 | 1.009 | 0.946 | 1.008 | 0.995 |

- k spread. The gain that the loop sees moves with the code by about 3 % at ff and tt,
  and by 3 % (DN) and 6 % (UP) at ss, on top of the corner spread of the bias bench.
- Phase error. With UP and DN both near six DCO periods long, the period's charge reads
  as a phase that is off by 6·(g_UP − g_DN) DCO periods, where g is the span's relative
  current. That is a fixed function of two successive ADC codes. Over the window it
  spans about 0.22 DCO periods at tt, 0.16 at ff and 0.56 at ss, peak to peak (37, 27
  and 93 ps at 6 GHz). The constant part only moves the lock point.
- QNC residue. The QNC assumes one gain for the whole window, so this error is not
  cancelled. It is of the order of the quantisation error itself. Taken as white over
  the reference's Nyquist band with the spread of a uniform error, and passed through
  the loop's 4 MHz (a noise bandwidth of π/2 x 4 MHz of 125 MHz), it gives about
  2.4 ps rms at tt, 1.7 ps at ff and 6 ps at ss at 6 GHz. The budget gives the FDC
  1.5 ps after QNC, and the jitter row is 5 ps at ss. This is an upper estimate: the
  error follows the shaped code sequence, and only the model can say how much of it
  lands in band.
- Fractional spur. The same function of the code turns the modulator's periodic pattern
  at a fractional N into a phase tone at α·fref. A tone of A DCO periods is about
  20·log10(π·A) dBc, so the stretch row of −40 dBc needs A below 0.003 periods. Above
  the 4 MHz bandwidth the loop's second-order roll-off helps (about 35 dB at α = 0.125).
  Near-integer channels, whose tone falls inside the bandwidth, get no help: a tenth of
  the ss pattern would stand near −15 dBc, and a tenth of the tt pattern near −23 dBc.

These estimates say that the pump's VC dependence, not the bias block's corner spread,
would set jitter and fractional spurs at ss.
