# Phase detector: UP ended by the reset loop

## What we saw
The first atc_pd took UP from the up flip-flop alone, so UP ended only when the
delayed reset had cleared that flip-flop. In the pd bench at tt, UP fell 184 ps after
DIV and the UP pulse was 107 ps longer than the REF-to-DIV delay. That reset delay
counts against the 150 ps trail. It also pushed the earliest legal CKADC edge
(30 ps after UP falls) past the start of DN at 6 GHz (about 170 ps after DIV).

## Cause
The path was DIV to the divider flip-flop's QN, the OR, two delay inverters, and
then RESETN to the up flip-flop's QN and the output inverter. The kit's
DFFASRHQNx1 is slow from clock and from reset.

## Fix
UP is now NOR(QN(up), Q(div)), which is Q(up) and not Q(div). The divider flip-flop ends
UP directly. The reset loop, with its delay, only clears both flip-flops and is no
longer in the UP path. In the pd bench at tt the reset delay is now 8.6 ps and UP falls
90 ps after DIV. A divider edge ahead of its reference edge now gives no UP pulse
instead of one reset-width pulse.
