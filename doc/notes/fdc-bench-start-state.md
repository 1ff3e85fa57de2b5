# One-shot bench: phase detector stuck one period out

## What we saw
The first oneshot bench found no falling UP edge. UP never rose.

## Cause
The phase detector in the bench (a load on DIV) came out of the operating point with
its divider flip-flop set. The first REF edge only reset both flip-flops. After that
every DIV edge set the divider flip-flop ahead of the next REF edge, so the detector
saw DIV leading by most of a period, and UP stayed low (the wrap case).

## Fix
Both the oneshot and pd benches now put a divider edge ahead of the first reference
edge, and a reference edge after it, so the detector starts from a known state
whatever the operating point. In the loop this start-up case is handled by
releasing the divider aligned to the reference (DR-5).
