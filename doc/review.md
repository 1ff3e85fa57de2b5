# Review coverage

Each fault found in the review of the plan (doc/design_review.rst) has a test or run that
shows whether its fix holds. This table gives that test and its latest result. All
results are from the transistor schematics at the typical corner unless the row says
otherwise; "not built" means the part the fix lives in does not exist yet, and the case
stands in `signoff/pending`.

| case | fix in the design | test or run | result |
|---|---|---|---|
| DR-1 VC swing | whole trajectory budgeted, T_OC = 6 DCO periods, Δ = 32 mV, C = 300 fF plus comparator inputs | bench `cp`: Icp error over VC = 0.14–0.50 V; `loop` and `lock10`: VC minimum and maximum | pump: Icp error 4.3 % at tt, 14.1 % at ss (limit 2 %, unmet, pending); lock10 at tt: VC between 0.196 and 0.453 V |
| DR-2 y[n−1] races the divider | y[n−1], Nint and α load on the divider's LD strobe (rtl/atc_modctl.sv) | tb/modctl_tb.sv; `lock10`: each divider count against Nint − (2y[n] − y[n−1]) from the sampled ADC codes | modctl_tb 1232 checks passed; lock10 at tt: no count error in 10 periods; ss at 6.0 GHz and ff at 4.0 GHz not run |
| DR-3 late binding, range 8..31 | divider D = B + T, T read when the base of B cycles ends (ip/atc_div.sp) | bench `div` | range ends 8 and 31 counted, no count error in six periods with T changed after each edge, t_bind 0.855 ns at B = 5 and 6 GHz, 1.72 ns at B = 7 and 4.125 GHz; ss and ff not run |
| DR-4 T_OC and k | T_OC counted as 6 DCO periods; PD reset delay counted in the trail; k from a switched-capacitor reference | benches `oneshot`, `pd`, `bias`; `loop` trail | T_OC 5.997 periods; PD reset delay 8.5 ps; k = 0.944 at tt but 0.750 at ss and 1.208 at ff with the resistor reference (switched-capacitor reference not built); lock10 at tt: least trail 910 ps |
| DR-5 cold start | PRE holds VC at VMID, divider released on a reference edge, FDC on at the first divider edge (rtl/atc_seq.sv, ip/atc_cp.sp) | tb/seq_tb.sv; every `loop` and `lock10` run starts this way | seq_tb 18 checks passed; the first 46.5 ns of a settling run at tt showed the release on a reference edge and the FDC starting at the first divider edge with VC at its preset; the model's cold start over start phases is not built |
| DR-6 hop after drift | drift term with each table entry | model and logic bench | not built |
| DR-7 hop gains | KDCO at each point, Kp and Ki loaded on a hop | logic bench, model | not built |
| DR-8 jitter terms | fine step ≤ 2.8 MHz at ss, k held 0.9–1.05 | bench `dco` fine step; model jitter by source | fine step 2.03 MHz at 6 GHz at tt; about 3.5 MHz at ss from a partial sweep outside sign-off (unmet); model not built |
| DR-9 band plan | typical range 3.1–7.6 GHz over 64 bands | bench `dco` at every corner | 3.054–7.702 GHz, least overlap 14.6 % at tt; ss tops out at 4.97 GHz and ff bottoms at 5.17 GHz in partial sweeps outside sign-off (unmet, see doc/notes/dco-corner-spread.md) |
