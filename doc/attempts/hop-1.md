# hop, attempt 1

What changed: the loop model's twin of the filter and sequencer was made to follow the
logic, which re-centres the band in lock only. With that twin the tt model run left 32 of
48 hops with a 62 MHz preset error unsettled, every hop landing below about 5.2 GHz, so
hop_settle_us read the run length, 2.0 µs (doc/notes/logic-hop-rail.md). The logic was then
changed to let the band step out of lock once the fine code had sat at a rail for 16
reference edges, with the filter's usual re-centring step (the integrator's whole codes
moved into the base, less one band).

Figure: in the model's unit case (tests/test_model_corner.py, 0.9 MHz a code at 4 GHz, a
hop from N = 17.6 to 16.0 with +62 MHz preset error) the hop settled in 1.224 µs with
three band steps. The proportional term holds the code at the rail for about 90 periods
before the integrator reaches the step's margin, and the phase gathered meanwhile carries
the loop past the new band and back.

Run: model/ in Python on the unit case, not a corner run. Not kept.
