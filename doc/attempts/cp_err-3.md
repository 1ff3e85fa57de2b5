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
The error is a VC-dependent pump current, so the FDC's gain depends on where in the
window each pulse runs. The estimate below is first order, by hand, from the cp bench's
per-level currents at ss, and takes the loop to act on the charge of each period. The
loop model's figures are pending.

Each DN pulse runs from the sample down by about 6kΔ (0.18 V), and each UP pulse ends at
the next sample. Averaged over those spans, the currents at ss move with the sample
across the 0.34–0.50 V window as follows (relative to the current at 0.32 V):

| sample | DN over the 0.18 V below | UP over the 0.18 V below |
|---|---|---|
| 0.34 V | 0.977 | 1.004 |
| 0.42 V | 1.000 | 0.994 |
| 0.50 V | 1.013 | 0.956 |

- k spread. The gain the loop sees moves by about 4 % (DN) and 5 % (UP) across the
  window at ss, on top of the corner figure of the bias bench. At tt the UP path is flat
  within 2 % and DN moves by about 3 %.
- QNC residue. The QNC assumes one gain for the whole window. A code-dependent gain error
  ε leaves about ε of the quantisation error uncancelled, and a 1 % gain error over a
  six-period pulse is 0.06 DCO periods of phase. Across the window at ss the difference
  of the two spans' gains moves the measured phase by up to about 0.3 DCO periods
  peak to peak (about 50 ps at 6 GHz), as a fixed function of the ADC code. That is of
  the order of the quantisation error itself, so at ss the QNC would cancel only part of
  it. Taken as an in-band share (4 MHz of the 125 MHz Nyquist band) of an error with
  0.09 periods rms, it is some 2–3 ps rms at 6 GHz, against the 1.5 ps that the budget
  gives the FDC after QNC. At tt the same estimate gives about half.
- Fractional spur. The same error, a function of the code, turns the modulator's
  periodic pattern at a fractional N into a phase tone at α·fref. A tone of A DCO periods
  gives about 20·log10(π·A) dBc, so the stretch row of −40 dBc needs A below about
  0.003 periods after the loop's filtering. Above the 4 MHz bandwidth the loop's
  second-order roll-off attenuates the tone (35 dB at α = 0.125), and near-integer
  channels, whose tone falls inside the bandwidth, get no help. There, a tone of even a
  tenth of the 0.3-period pattern would sit near −20 dBc at ss.

These figures say that the pump's VC dependence, not the bias's corner spread, is what
would limit jitter and fractional spurs at ss.
