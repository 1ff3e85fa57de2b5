# Comparator decision error rate

A comparator whose input sits very close to its threshold regenerates from a tiny
imbalance, so its decision time grows without bound as the overdrive falls. If Q is
still moving when the divider reads the code at t_bind and has settled when the filter
reads it at the next reference edge, the two disagree and the accumulator is left one
count wrong (design review case R2-4). This note gives the rate of that event for
atc_sacomp.

## Regeneration time constant
We measured the time from CK (half VDD) to Q (half VDD) of one atc_sacomp at ss (0.665 V,
125 C) for overdrives from 10 mV down to 100 nV. The circuit was that of bench/sacomp.sp
with both inputs on ideal DC sources, one clock edge from the operating point, Q starting
low, CK high for 300 ps, and reltol 1e-5:

| overdrive | CK to Q (ps) |
|---|---|
| 10 mV | 44.1 |
| 1 mV | 49.2 |
| 100 uV | 54.0 |
| 10 uV | 60.6 |
| 1 uV | 68.7 |
| 100 nV | 74.4 |

Between 10 mV and 10 uV the decision time grows by 16.5 ps over three decades, so the
regeneration time constant is tau = 2.4 ps. Below 10 uV the steps are uneven (8.1 and
5.7 ps a decade), because reltol then sets a floor of a few microvolts on what the
simulator resolves. We take the largest step, 8.1 ps a decade or tau = 3.5 ps, as a
bound. The decision time then follows

    t_Q(v) = 44 ps + tau ln(10 mV / v)

## Probability of a late decision
A decision is still open at time t after CK when |v| < v_min(t) = 10 mV exp(-(t - 44 ps) / tau).
With a density p of the sampled input around the threshold, the probability a decision is

    P(t) = 2 p v_min(t)

In lock the sampled VC spreads over the 8 mV between thresholds, so p is about 1/(8 mV).
A pattern that returns VC to nearly the same value every cycle cannot concentrate it
beyond the thermal noise of VC itself, 0.13 mV rms on 330 fF at 125 C, so p never
exceeds 3.1 per mV. We use that bound.

| time from CK to read | P at tau = 2.4 ps | P at tau = 3.5 ps |
|---|---|---|
| 1.5 ns (t_bind less d1, with room for decode) | 2e-262 | 1e-179 |
| 300 ps (CK width of the benches) | 3e-45 | 1e-30 |
| 167 ps (one DCO period at 6 GHz) | 4e-21 | 3e-14 |

The divider binds at B/f, at least 1.72 ns after its edge, and the comparators are
clocked d1 later, so at least 1.5 ns is left for the decision. At that time the
probability is negligible, and the slow-decision hazard of case R2-4 does not set the
comparator's size.

The rows for a short CK pulse matter only if CKADC falls before Q has settled. The
StrongARM stage then stops regenerating and the set-reset latch starts from a nearly
balanced state. It keeps regenerating on its own until t_bind, but its own time constant
was not measured. With CKADC one DCO period wide (DR-12), the worst figure, 3e-14 for
each decision at 167 ps and tau = 3.5 ps, would be about one event in a day and a half at
250 MHz if the latch never resolved afterwards. A CKADC width of 300 ps takes it to 1e-30
without counting on the latch.

## Limits of this estimate
- The transient is noiseless. Comparator noise widens the input density, which only
  lowers p.
- The time constant was measured at ss only, the slowest corner.
- Offset moves each threshold but does not change the density around it.
