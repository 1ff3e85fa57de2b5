# Model: bandwidth and peaking over temperature

The logic normalises the loop gains once, from the KDCO that band search measures at the
calibration temperature, and keeps an entry's gains through re-centring. The loop then
runs on the KDCO of the band that holds the point at the temperature it has drifted to.
The model bench used to take both from one secant at the corner's temperature, so KDCO
cancelled and the bandwidth rows could not move.

## How the bench measures it

At −40 and 125 °C the `model` bench runs the dco bench's deck (same netlist, code drivers
and loads) on the transistor oscillator and repeats calibration on it:

- PV from the probes of bands 4 and 59 at fine 32, by the logic's merit.
- For 4.0 and 6.0 GHz, the band that band search picks, with the PV of the calibration
  end, and the KDCO it writes from the counts at fine 16 and 48.
- Fine codes 4 and 60 of that band, and of the neighbour when the point lies within 12
  codes of a rail, since re-centring can leave the loop in either. The period is linear in
  the fine code, so KDCO at any frequency of the band is f² times the slope between them.

The binary search's answer is found from the two bands that straddle the target at fine
32, starting at the band the probes predict. The frequency at fine 32 falls with the band,
so the search ends on the same pair; tests/test_model_temperature.py holds the two
together over a range of targets and ring speeds. Codes are measured on demand in a few
stepped runs. The bench prints every band used with its KDCO at codes 4 and 60 and at the
point.

Four pairs are formed at the same frequency, each with the logic's gains from the
calibration end's written KDCO and the loop on the run end's KDCO at the point (the least
and the greatest over the bands re-centring may use): cold and cold, hot and hot,
calibrated cold and run hot, calibrated hot and run cold. The rows take the worst of these
and of the run at the corner's own temperature. The pump, k and the other blocks stay at
the corner's temperature.

## Failure with the first gain constants

With KP_NUM = 150000 and KI_NUM = 28000 (4.4 MHz at one temperature) the ff corner broke
the bandwidth row. KDCO at a fixed frequency rises from cold to hot by 15 % at tt and
20 % at ff (2388 → 2869 kHz written at 6.0 GHz, bands 16 and 8, PV 0), and a loop
calibrated cold and run hot is faster by about the same share.

| corner | least bandwidth | greatest bandwidth | greatest peaking |
|---|---|---|---|
| tt | 3.87 MHz (hot, run cold) | 5.07 MHz (cold, run hot) | 1.82 dB (hot, run cold) |
| ff | 3.70 MHz (hot, run cold) | 5.33 MHz (cold, run hot) | 1.88 dB (hot, run cold) |

These figures come from the bench's temperature step run alone on the corner's header and
the oscillator's netlist (schematic), with the loop model on an ideal pump at k = 0.95,
which reproduced the bench's hop figure at tt. The limit is 5.2 MHz.

## Cause

The ring runs above its temperature-inversion point (dco-drift.md), so the band that holds
a point moves by 5 to 12 bands between the ends, and KDCO at the point grows as f² times a
fine unit's period slope, which rises hot. Gains kept through re-centring carry the
calibration end's KDCO to the other end.

## Fix

The gain normalisation's target was lowered to KP_NUM = 142000 and KI_NUM = 23000 in
atc_gainnorm and its twin (model/logic.py), about 4.2 MHz at one temperature. KI_NUM fell
further than KP_NUM, so that the lower bandwidth does not raise the peaking of the
hot-to-cold pair. A sweep of both constants on the measured ends at tt and ff chose them:
150000/24000 kept the peaking but left ff at 5.06 MHz, and 140000/28000 reached 2.01 dB.
The hop settles later with the lower integral gain (0.756 → 0.844 µs at tt).

With the new constants the model bench (`signoff sim signoff/pll.toml model --corner C`,
schematic blocks, loop model) gives:

| pair | tt | ss | ff |
|---|---|---|---|
| at the corner's temperature | 4.02–4.11 MHz, 1.55 dB | 4.04–4.10 MHz, 1.55 dB | 4.01–4.09 MHz, 1.54 dB |
| cold and cold | 3.97–4.09 MHz, 1.57 dB | 3.96–4.10 MHz, 1.56 dB | 4.05–4.14 MHz, 1.55 dB |
| hot and hot | 4.06–4.16 MHz, 1.53 dB | 4.05–4.11 MHz, 1.55 dB | 4.02–4.15 MHz, 1.54 dB |
| calibrated cold, run hot | 4.55–4.66 MHz, 1.42 dB | 4.42–4.58 MHz, 1.44 dB | 4.83–4.93 MHz, 1.36 dB |
| calibrated hot, run cold | 3.57–3.66 MHz, 1.70 dB | 3.65–3.71 MHz, 1.68 dB | 3.41–3.52 MHz, 1.75 dB |

The tt figures come from a second run on the final bench. The first, on the same
constants, read 3.56–4.68 MHz and 1.70 dB, because each stepped run measures the
oscillator's frequency a little differently: three runs of the ends at tt wrote KDCO
within 1.3 % of each other. At ss calibration picks PV 2 cold and PV 3 hot, so each
crossed pair runs on the other end's bands at the calibration PV. The ss and ff figures come from the bench before its
band search took the straddling pair; the later version, run alone at ss on the same
header and netlist, found the same bands with KDCO within 0.3 % and took 4.0 CPU minutes
for the ends against 6.9.

Renormalising the gains from a KDCO updated at each re-centring step would remove the
spread itself. It needs the filter and the sequencer to carry a KDCO per band and is not
built.

atc_gainnorm also rounds a half up; the twin used Python's round(), which takes a half to
the even side (23000 / 1840 kHz gave 12 against the RTL's 13). The twin now rounds as the
RTL does.
