# Phase detector: master cleared late in the reset pulse

## What we saw
We drove the own-gate atc_pd through the pd bench's drivers and load with DIV edges
leading REF, lagging by 10 ps and 0.6 ns, and lagging by 3.5 ns so that REF is low when
the reset comes. With the one-shot's minimum keepers (one fin) and three minimum
inverters in the reset delay, the reset pulse was 30 ps at tt. The master node of each
clocked-high cell was still at 0.41 V when RESET fell through half the supply. The cells
cleared, but one stage of delay short of setting again.

## Cause
With CK high the master is closed, and under reset only its keeper clears it. The
keeper starts only after MB has risen, through two one-fin devices in series. The pulse
ends as soon as the slaves have cleared, which takes a single stage.

## Fix
- The master keeper has two fins. It never fights the arming device, which is off while
  the keeper is on, so it can be as strong as a logic gate.
- The middle inverter of the reset delay has a 60 nm channel.

The reset pulse is now 45, 62 and 33 ps at tt, ss and ff. When RESET falls through half
the supply, the master of every cell whose clock is high is at 0.01 V and both slave
nodes are at ground, at each corner and also when REF is already low. The pulse is not
in the UP path, and the pd bench figures at tt moved by less than 0.2 ps.
