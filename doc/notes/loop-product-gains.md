# Closed-loop runs: the bench's own gains, not the product's

## What we saw
The settling run and lock10 set kp and ki from constants of their own (a phase
correction of 0.1 a period, damping 0.8) and wrote them into entry 0 over the bus. At tt
the fitted fine step is 1.821 MHz (PV 1, band 20), for which those constants gave kp 110
and ki 34, where atc_gainnorm gives 82 and 15. The transistor runs therefore showed a
wider and faster loop than the one the model rows judge.

## Cause
atc_seq takes an entry's gains as they are stored when it starts from RUN. Only
calibration passes KDCO through atc_gainnorm (SEARCH, then GAIN, then the table write),
so a bench that writes its own word 3 bypasses gain normalisation altogether.

## Fix
The wrappers (bench/cosim/settle_top.sv and loop_top.sv) write the fitted KDCO into
word 2 of the entry and run an atc_gainnorm of their own on it before the RUN command,
writing its kp and ki into word 3, as calibration does. The KDCO is the secant over fine
codes 16 and 48 at the band the run uses, the same pair of codes that band search counts.
Band search itself cannot run here, because the stand-in oscillator holds one band.

At the end of the set-up each wrapper writes to logic_gains.txt the gains that the
sequencer hands the filter and the entry's gain word read back over the bus. The bench
prints them as kp_held and ki_held, and it stops if the two disagree, if a gain is zero
or if the two runs of a pair hold different gains. No constant of the bench sets a gain.
settle_tb checks kp 104 and ki 19 for KDCO 1440 kHz.

## Figures
Transistor schematic (ASAP7 BSIM-CMG, ideal passives, estimated wire loads), at tt, on
the logic with the fine code's ΔΣ. Both runs held kp 82 and ki 15 for KDCO 1821 kHz.

| figure | bench's gains (kp 110, ki 34), clean-clone CI run | product's gains |
|---|---|---|
| lock10: share of the planted step removed in ten cycles | 77.7 % | 58.9 % |
| lock10: common drift of the pair | −0.22 cycles | −0.19 cycles |
| lock10: count errors | 0 of 20 | 0 of 20 |
| lock10: least trail | 849 ps | 875 ps |

lock10: `signoff sim signoff/pll.toml lock10 --corner tt`, 29.9 minutes and 56.7
CPU-minutes (30.9 s a simulated ns for the pair side by side). The settling run's
figures are in loop-settling-pair.md and in attempt agree-3.

## For the logic
A RUN from an entry written by software uses word 3 as written, zero included, and
raises no error: the loop then runs open. The register description asks only for valid
and a nonzero KDCO.
