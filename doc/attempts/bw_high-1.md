# bw_high, attempt 1

What changed: the model bench takes bandwidth and peaking as the worst of four
calibration and run pairs at −40 and 125 °C (doc/notes/model-temperature-gains.md). With
the gain constants of the time, KP_NUM = 150000 and KI_NUM = 28000, calibrated cold and
run hot gave 5.33 MHz at ff (limit 5.2 MHz) and 5.07 MHz at tt. The constants were then
lowered to KP_NUM = 142000 and KI_NUM = 23000 in atc_gainnorm and model/logic.py.

Figure: 4.93 MHz at ff and 4.68 MHz at tt before the bench runs, from the same ends;
the bench's own figures at every corner are in the README's "Loop model".

Run: bench/temperature.py's measure_ends alone on the tt and ff headers with the
oscillator's netlist (schematic), the loop model with an ideal pump at k = 0.95; then
`signoff sim signoff/pll.toml model --corner tt`, `ss` and `ff` on the new constants. Kept.
