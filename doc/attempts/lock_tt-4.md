# lock_tt, attempt 4

What changed: the oscillator, its buffer and the divider became one behavioural stand-in
inside the logic's Icarus simulation (bench/cosim/dco_div_model.sv), fitted at the corner
to the transistor DCO (five fine codes of the band nearest the test point) and to the
transistor divider (delay at moduli 14, 20 and 26); CKDCO reaches the one-shot through a
bridge and a 12-fin gate only from the oscillator edge that ends a divider period until
ten edges after it; the phase detector, pump and bias lost their kit cells; every bridge
drives its analog node through an own gate; the logic's output delay (50 ps) exceeds the
run's longest step (40 ps); the run starts one reference period before the FDC turns on.

Figure: loop.freq_err_ppm = -26.8 ppm at tt (limit 200), over the last 64 of 81 reference
cycles after a +100 ps step. Least trail 653 ps with no slip, VC between 0.161 and
0.457 V, T_OC 6.0036 to 6.0073 DCO periods in every period with the windowed CKDCO.

Run: `signoff sim signoff/pll.toml loop --corner tt` in this tree, 330 ns in 1658 s of
ngspice (5.0 s a simulated ns) after 262 s of fits (doc/lock_tt.png).
