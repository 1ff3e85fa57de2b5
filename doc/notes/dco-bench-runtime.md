# DCO bench: run time of the band sweep

The first sweep drove each of the 70 code inputs through its own kit inverter. One
transient step took about 7 ms, so the 128 points of the band sweep would have run for
well over an hour at one corner.

Cause: the time goes into evaluating BSIM-CMG devices, about 7 us per device and Newton
iteration, with three iterations per 1 ps step. The 70 drivers add 140 devices and their
parasitic networks to the oscillator's 97 devices. Inside the oscillator, the 64 fine
switches take two thirds of the load time, and they are set by the port list.

First fix:
- Code bits at the same level share one kit inverter. The codes are static for a whole
  run, so the oscillator sees the same gate levels. This cut a step from 7 ms to 2 ms
  (one-point deck, 2 ns, tt).
- Each point was its own small circuit, loaded in turn by one ngspice process
  (`source`, `tran`, `remcirc`), two such processes at once.

That still took about 16 s a point, and the bench (132 points) ran for 17 minutes at tt
on a shared machine. In the whole sign-off run it hit its 20-minute limit per process at
tt and ss, so the range rows were never judged there. Each point paid for its own
operating point, four start-up periods and 20 measured periods at a 1 ps step.

## Stepped codes

The bench now runs many points in one transient and never restarts the ring:
- Code inputs with the same level sequence over the run share one driver (a source
  behind 1 kOhm into a kit inverter), and the codes step at each point's start. The band
  sweep walks the bands in snake order (FT=0, FT=64, then FT=64, FT=0 in the next band),
  so one group changes at a time.
- A point's window drops the code edge (150 ps) and one period, then averages three whole
  periods. Its length comes from a frequency guess: for the band sweep, the period is
  taken as linear in band and fine code between the two calibration probes of the
  chosen PV setting.
- The time step is 2 ps, or a sixtieth of the fastest guessed period of a run where that
  is shorter. Against a 1 ps step this reads about 0.1 % low at 8.5 GHz and 0.01 % low
  at 3.4 GHz. A 4 ps step in the slow half of the sweep left single periods 0.4 ps apart
  at 3.2 GHz, and the ff band overlaps scattered by 5 % points from band to band.
- The points are split into two runs of equal simulated time.

The PVT bank adds 52 devices to the oscillator, and the bench covers one PV setting only
(the one that calibration picks from eight probes). Measured with `signoff sim` on a
machine shared with other simulations:

| corner | minutes | CPU minutes |
|---|---|---|
| tt | 3.9 | 7.6 |
| ss | 4.1 | 7.6 |
| ff | 3.8 | 7.0 |

Repeated codes inside one run agree within about 200 ppm, which sets a scatter of about
1.5 % points in the band overlaps.
