# lock_tt, attempt 2

What changed: the one-shot's kit flip-flops were replaced by own static flip-flops and a
Johnson count (ip/atc_oneshot.sp); the run keeps trtol at 7 and uses chgtol 1e-16.

Figure: none. The first 46.5 ns ran in 9.5 minutes (12 s a simulated ns), but VC stayed at
its preset for four periods after the FDC started: the bias had not settled from the
supply ramp, so the pump gave a fraction of its current.

Run: the loop deck at tt, by hand, 46.5 ns (doc/notes/loop-runtime.md).
