# The main job stopped on a pending row and said nothing while it ran

`make lock` ran `signoff sim signoff/pll.toml loop --corner tt` and then copied the
plot. On a clean clone it failed in two ways:

- The terminal stayed silent for the whole run of 35 to 40 minutes. The loop bench
  prints its progress each minute, but signoff sends a command bench's output to the
  run's `command.log` and prints it only when the bench has ended.
- make stopped with exit 2 after 40 minutes although the loop had locked (−14.9 ppm),
  so the plot was never copied. `signoff sim` returns non-zero when any row of the
  bench misses, and the settling run also carries the agree row, which is pending.

## Fix

`make lock` now runs `bench/lock_job.py`. It starts `signoff sim` and copies the new
lines of `build/signoff/pll.sim.loop/spec/loop/tt/command.log` to the terminal every two
seconds, skipping a log older than the start because signoff empties the folder first.
When signoff has ended, it reads the values that signoff recorded in
`build/signoff/pll.sim.loop/spec/values.csv` for the rows on `loop.freq_err_ppm` and
`loop.min_trail_ps` (and `loop.lock_held` or a 16-period mean, should a row name them),
and judges them against the limits of those rows as `signoff/pll.toml` and its included
files state them. A lone maximum bounds the magnitude, so a large negative error fails.
The job prints these figures, and `lock_held` and a 16-period mean when the bench prints
them, copies `lock_transient.png` to `doc/lock_tt.png`, and fails only when a lock row
misses or has no value, or no values or plot were written. `signoff sim` keeps judging
every row of the bench, and its exit status is printed.

## Run

`make lock` at tt, on commit cd042a5 with the first version of `bench/lock_job.py`: the
settling run took 3.9 minutes of fits and 37.0 minutes of ngspice (6.73 s a simulated
ns, with other simulations sharing the cores), 41 minutes in all. It printed its
progress each minute and ended with `loop.freq_err_ppm` = −14.88 ppm (limit 200) and
`loop.min_trail_ps` = 786.2 ps (limit 150), both on the schematic with the behavioural
oscillator and divider. `signoff sim` ended with exit 1 on the agree row (20.79 %
against 20 %), and `make lock` with exit 0.
