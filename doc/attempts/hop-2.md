# hop, attempt 2

What changed: out of lock, a fine code held at a rail for RAIL_CYCLES = 16 reference edges
now restarts the loop one band over: the band steps towards the rail, the fine code returns
to the base in use, and the phase accumulator and the integrator are cleared, as at a hop
(rtl/atc_filter.sv reload, rtl/atc_seq.sv reload_enable). The sequencer books the band's
codes as drift for an entry that had settled, and nothing for a calibrated entry before
its first lock. In lock, re-centring is unchanged. The twin in model/logic.py follows, and
the logic bench replays it on the RTL's ports with no differing period.

Figures: in the model's unit case of attempt 1 the hop settles in 0.544 µs (+62 MHz) and
0.564 µs (−62 MHz) with one band step. The logic bench (RTL in Icarus around the loop
model fed by the tt block benches, `signoff sim signoff/pll.toml logic --corner tt`) hops
4.4 to 4.0 GHz with the preset exactly 62 MHz off: settled in 0.552 µs (+62 MHz) and
0.356 µs (−62 MHz), locked, one band step each; all 15 cases pass. The corner figures of
the row come from the model bench runs named in the README.
