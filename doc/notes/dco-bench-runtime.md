# DCO bench: run time of the band sweep

The first sweep drove each of the 70 code inputs through its own kit inverter. One
transient step took about 7 ms, so the 128 points of the band sweep would have run for
well over an hour at one corner.

Cause: the time goes into evaluating BSIM-CMG devices, about 7 us per device and Newton
iteration, with three iterations per 1 ps step. The 70 drivers add 140 devices and their
parasitic networks to the oscillator's 97 devices. Inside the oscillator, the 64 fine
switches take two thirds of the load time, and they are set by the port list.

Fix:
- Code bits at the same level share one kit inverter. The codes are static for a whole
  run, so the oscillator sees the same gate levels. This cut a step from 7 ms to 2 ms
  (one-point deck, 2 ns, tt).
- Each point is its own small circuit, loaded in turn by one ngspice process
  (`source`, `tran`, `remcirc`). Two such processes run at once.
- Start-up takes four periods before the 20 measured ones, and each run's length is
  set from the frequency just measured, with 15 % margin, instead of from a fixed
  worst-case guess.

What remains is about 16 s per point on average at tt. The whole bench (132 points) ran
for 17 minutes at tt with two processes on a shared machine, well above the few minutes
that were aimed for. A shorter sweep would need fewer fine switches, which the port list
fixes, or fewer points than every band at both ends of the fine range.
