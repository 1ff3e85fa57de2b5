# Model bench: where its time went

The model bench took 27 minutes a corner on a quiet machine and up to 40 in the whole
sign-off run. It now prints the CPU minutes (its own and its simulations') of every
measurement and `cpu_minutes` for the whole run. We timed it at ss with
`signoff sim signoff/pll.toml model --corner ss`, before and after the cuts below. Both
runs shared the machine's 8 cores with other simulations (load average 8 to 11), so the
figures are CPU minutes under load, not those of a quiet machine.

| measurement | before | after | cut |
|---|---|---|---|
| bias steady state at ICP 20 | 1.26 | 2.20 | |
| bias deck: k at ICP 16, 20, 24, Δ, VRH, VRL | 2.61 | 5.02 | |
| cp deck: Icp(VC) at seven levels | 2.71 | 5.24 | |
| C_int | 0.16 | 0.24 | |
| comparator offsets, 19 seeds | 1.51 | 2.22 | |
| oscillator: PV, bands and KDCO near 4, 5 and 6 GHz | 1.18 | 1.32 | |
| divider's delay | 1.83 | 1.58 | one modulus, not three |
| ISF from charge kicks | 4.58 | 1.05 | 24 kicks three periods apart at a 0.8 ps step, not 32 kicks five periods apart at 0.5 ps |
| ring noise at 12 bias points | 0.04 | 0.02 | |
| bias steady state at ICP 24, for the pump's noise | 2.54 | none | the bias deck's idle period at ICP 24 holds the same state |
| pump and comparator noise | 0.01 | 0.01 | |
| model: hops, jitter runs, tones | 0.1 | 0.4 | eight jitter runs and fifteen tone runs added |
| whole bench | 18.55 | 19.27 | |

The bias and cp decks did not change, yet took 1.9 times as long in the second run,
which is how much the load rose between the two. At the first run's load the cuts take
about 7 of its 18.6 CPU minutes away, leaving about 11.5. A repeat of the second run at
ss gave the same figures to the last digit in 17.3 CPU minutes (its bias deck 4.12); at
tt and ff the bench took 16.7 and 18.6 CPU minutes under the same sharing.

What each cut rests on:

- The divider's delay moves by less than 0.11 ps over D = 14 to 26 (at ss 143.096,
  143.049 and 143.048 ps at D = 18, 24 and 30), and it enters only the trail.
- The ISF's kicks need two periods for the ring to settle (KICK_SETTLE) and one clean
  period before the next. 200 steps a cycle at 6 GHz is 0.83 ps. At ss the new
  deck gives an rms ISF of 0.0359 against 0.0352 rad/fC and L(1 MHz) of −81.3 against
  −81.6 dBc/Hz. Trials with 24 kicks four periods apart, and 32 kicks three periods
  apart at 0.5 ps, gave −82.1 and −81.6 dBc/Hz, so the estimate moves by about 0.4 dB
  with where the kicks fall, whatever their spacing.
- The bias deck's last period idles at ICP 24, the top frequency's code. Over it, at
  ss, IBP, IBN and VMID average 0.1729, 0.4864 and 0.3994 V, against 0.1728, 0.4883 and
  0.4012 V from the 500 ns steady-state run at ICP 24.

We also tried running the cp deck with the ADC's ladder alone, without its 19
comparators, which would save about half of that deck. The pump's currents moved by
0.4 to 0.8 % (UP up, DN down), so the deck keeps the comparators.

Running all 19 comparators of the offset search in one deck for each step of the
bisection took about 80 s a step, where the 19 decks of one comparator each take about
8 s together, so the search stays one seed at a time.
