# Settling run at N = 16.45: "timestep too small" at the phase detector's reset

## What we saw
The first `make loops` run at the low end of the range (Nint 16, α = 115/256, N = 16.449,
tt, the + run alone on trap as the sign-off run integrates, fine code preset to the fitted
code 31 of PV 1 band 31, KDCO 1233 kHz, divider fitted at D = 16) stopped at 142.5707 ns
with "Timestep too small; timestep = 5e-23: cause unrecorded", 33 reference cycles after
the step and 19.1 minutes into the bench (commit 9529fc3, transistor schematic of every
FDC block, behavioural oscillator and divider).

The loop was running normally up to the stop. From the waves that ngspice wrote up to
that instant, the trail of each divider edge after its reference edge alternated between
about 1250 and 1740 ps with the fraction, with no slip, and VC stayed between 0.20 and
0.25 V after the start. The last events were:

| time (ns) | event |
|---|---|
| 141.116 | REF rises, UP rises |
| 142.465 | DIV rises (trail 1349 ps) |
| 142.507 | UP falls through half supply |
| 142.571 | stop, 106 ps after the divider edge, with UP at 0 V |

An earlier run of the same point with the fine code three codes off stopped in the same
way at 18.9 ns, 107 ps after a divider edge while UP fell. Both stops fall at the same
place in the phase detector's cycle as the stop of the cold settling run on trap in
loop-ff-stop.md: the reset that ends UP is released in both edge flip-flops, their reset
inverse rises within a few picoseconds, and a long trapezoidal step across that edge
leaves Newton with a NaN solution that every shorter retry starts from. We did not save
the inner nodes of this run, so the match rests on the timing. A preset at the
fitted code moved the stop from 18.9 to 142.6 ns but did not remove it.

## Cause
This is the trapezoidal rule's step across the phase detector's reset release. The reset
inverse swings about 0.2 fC, close to the charge tolerance, so the step control does not
shorten the step there. The state of the circuit at the stop is sound (loop-ff-stop.md
restarted the FDC from such a state and ran on). The stop comes from the integration
method, not from the design, and which divider edge meets it depends on the whole
trajectory.

## Fix
A run over the range takes gear at xtrtol 10 (`--gear`, with `--single`), the method
and truncation error that carry the cold settling run through the same edge. `make loops`
passes it for every point. The sign-off run at N = 20.125 keeps trap at tt and ss, since
its deck, figures and CPU stay as they are. Dividing the charge tolerance by ten also
carried trap past the stop at ff, at more CPU than gear.

The point at N = 16.45 ran again on gear to its end, 397.5 ns in 43.7 CPU-minutes with
its fits (5.9 CPU-s a simulated ns, against 6.5 for the N = 23.55 run on trap), so gear
cost no more here. Its figures are in doc/loops_tt.md, and why that run had not settled
is in loop-range-start.md.
