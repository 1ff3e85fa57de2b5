# Loop logic: alpha crossing from the load strobe to the reference clock

## Failure

The first cut of atc_filter accumulated `y + alpha` with alpha taken straight from the
atc_modctl register that loads on the divider's load strobe (LD). LD rises at the end of
the base count, a trail plus (Nint - 9) DCO periods after the reference edge. That is
about 3.4 ns at 5.06 GHz (Nint = 20), and between 2.5 and 4.0 ns at 6 GHz (Nint = 24) and
at 4 GHz (Nint = 16), so LD can fall on the next reference edge. When alpha changes (a
hop), the phase accumulator's flops would then take a mixture of old and new bits
through the adder's carry chain, or go metastable. The result is a phase step of
arbitrary size, possibly in a high bit.

No bench showed it, because the unit benches change alpha far from the reference edge.
It was found by working the timing budget of the architecture through the three
operating points above.

## Fix

atc_modctl passes the LD register through two flops on DIV (`alpha_stage1`,
`alpha_stage2`), and the filter reads `alpha_sample`. These flops change with the
comparator latches, one trail after a reference edge (at least 150 ps) and well before
the next, which is the timing the filter already relies on for y. Two stages also pair
alpha with the sample that first sees the new modulus. A Nint loaded on LD in period k
sets the base count of period k + 1, and the sample at the end of period k + 1 is the
first to measure it. Until the second DIV edge after release, `alpha_sample` is the port
value, which the divider has run on since release.

This assumes that the divider takes its base count at the start of each period. The
divider bench must confirm it. modctl_tb checks the two-edge delay and the port value at
start-up.

## Hops

The `nint` and `alpha` ports come from reference-clock registers, and LD can fall on a
reference edge, so they are static from release on. A hop brings its values on separate
ports (`nint_hop`, `alpha_hop`) with a toggle that flips at the reference edge where the
filter takes the new codes. The first DIV edge after it, a trail later, loads them into
DIV registers and selects the new Nint for the base count of the period it begins. The LD
registers read only those DIV registers from then on, and `alpha_stage1` takes the new
alpha at the same DIV edge, so the filter's alpha changes with the first sample of the
new modulus. hop_tb checks both edges at seven hops.
