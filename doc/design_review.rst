Design review
=============

The plan was first reviewed by reading, against the specification and the locked rows
(DR-1 to DR-9), and again within the project once the first loop was planned (R2-1 to
R2-4). The first loop's netlists, benches and runs were reviewed next (DR-10 to DR-15),
then the revised plan (DR-16 to DR-20), the corners landing with its revised plan
(DR-21 to DR-39), and three more landings with a clean-clone CI run (DR-40 to DR-57). Each case is a concrete failure worked
through the plan's or the run's own numbers, and the plan carries its fix. Severity is
*high* when the case breaks lock or a row at some corner, *medium* when it costs a row's
margin or a mode, and *low* when it costs test coverage only.

Results come from the transistor schematics, each from the bench in its row at the
corner given, with ``signoff sim signoff/pll.toml BENCH --corner`` in this tree unless
the cell names the whole sign-off run or a partial sweep outside sign-off. The logic's
unit benches run in Icarus. A result marked as the model's comes from the loop model fed
by that corner's block benches. No result comes from an extracted layout.
A result marked *pending* is not met or not built, and the part or row it needs stands
in ``signoff/pending`` where named.

.. list-table::
   :header-rows: 1
   :widths: 6 27 7 24 18 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Latest result
   * - DR-1
     - The sample is followed by DN, so VC drops k·M·Δ below the sampled window. With
       Δ = 75 mV and T_OC of 1.1–2.3 ns the trough falls below ground at 0.665 V.
     - high
     - Budget the whole trajectory [V_L − kMΔ, V_L + 5Δ]. T_OC of M = 6 DCO periods,
       Δ = 32 mV, C_tot counted with the comparator inputs.
     - bench ``cp`` (Icp error over 0.14–0.50 V); ``loop`` and ``lock10`` print VC's
       minimum and maximum
     - Icp error over 0.14–0.50 V is 6.0, 17.9 and 3.8 % (tt, ss, ff; cp with the
       switched-capacitor bias and the ADC on VC) against 2 %, out of reach after three
       recorded attempts (doc/attempts/cp_err-3.md gives its cost in jitter and spur). The
       settling run kept VC between 0.172 and 0.502 V at tt and between 0.192 and 0.472 V
       at ss.
   * - DR-2
     - y[n−1] registered on the reference clock races a divider that binds late. The
       divider then reads Nint − y[n] and the FDC's poles reach the unit circle.
     - high
     - y[n−1], Nint and α load on the divider's own load strobe LD.
     - ``tb/modctl_tb.sv``; ``lock10`` at ss 6.0 GHz and ff 4.0 GHz checks each divider
       count against Nint − (2y[n] − y[n−1]) from the sampled ADC codes
     - modctl_tb passed 1232 checks. ``lock10`` at tt in the whole sign-off run had no
       count error in 10 periods. *Pending* at ss and ff, where ``lock10`` stops at its
       oscillator fit.
   * - DR-3
     - y[n] exists only after the divider edge, and a binary 2/3 chain binds its upper
       bits too early. The modulus also swings ±6, not ±2.
     - high
     - Divider D = B + T with the tail T read when the base count ends (t_bind = B/f),
       range 8..31.
     - bench ``div`` (both range ends, count check, t_bind) at every corner
     - Range ends 8 and 31 and no count error at tt, ss and ff. t_bind at B = 5 and
       6 GHz is 0.855, 0.863 and 0.849 ns (tt, ss, ff).
   * - DR-4
     - T_OC of 1.1 ns leaves 0.12 ns of trail at 4 GHz, and the spread of k from the
       passives breaks the paper's excursion bound.
     - high
     - T_OC = 6 DCO periods. The trail counts the PD reset delay. k is held by a
       switched-capacitor reference.
     - benches ``oneshot`` (T_OC), ``pd``, ``bias`` (k at every corner); ``loop`` and
       ``lock10`` (trail)
     - T_OC 5.9999, 6.0024 and 5.9983 periods, worst over 4.0–6.0 GHz (oneshot at tt, ss,
       ff). k = 0.957, 0.910 and 0.955 from the switched-capacitor reference (bias). The
       settling run's least trail is 271 ps at tt and 304 ps at ss; lock10 at ss 782 ps.
   * - DR-5
     - Cold start from a pump rail winds the phase past zero for about a quarter of
       start phases at ff.
     - high
     - PRE holds VC at VMID. The divider is released on a reference edge and the FDC
       starts at the first divider edge, with a first period of Nint + M.
     - ``tb/seq_tb.sv``; every ``loop`` and ``lock10`` run starts this way; model cold
       start over start phases at ff 4.1 GHz, α = ±0.45
     - seq_tb passed 332 checks with the whole sequencer, and settle_tb shows the settling
       run's wrapper releasing the divider at 1000 ps and turning the FDC on at the first
       divider edge. Every loop and lock10 run starts this way. The logic bench (cocotb,
       RTL around the loop model fed by the tt block benches) cold-starts at 4.0, 5.0 and
       6.0 GHz and at α = ±0.45 near a band edge, each locked within 18 ppm. The model
       bench cold-starts the loop from FDC-on near 4.1 GHz (N = 16.45 and 16.55) over 16
       start phases with the preset 2 codes either way, 96 runs a corner (rows cold_wraps
       and cold_trail): at ff no wrap, least trail 858 ps, every run within 200 ppm by
       0.468 µs (model fed by the ff block benches, ``signoff sim`` at ff).
   * - DR-6
     - A hop after drift presets from a stale table and overloads the FDC.
     - high
     - Drift term kept and scaled to the destination. R2-2 and DR-16 give its form.
     - model and logic bench: calibrate at −40 °C, drift to 125 °C locked, hop 10 %
       across a band
     - hop_tb (Icarus) calibrates cold, drifts 4 % at 6.0 GHz in lock and hops across
       bands, with preset errors of 1.1, 0.3, 1.0 and 2.3 MHz against 62 MHz. Logic bench
       (cocotb, RTL around the loop model, tt): calibrated cold, slowed 14.3 % at 6.0 GHz
       in lock, then 6→4→6 and 6→4→5 GHz with presets of −21.6, −2.6, +0.1 and −10.5 MHz,
       settled in 0.14–0.49 µs. Hops landing 62 MHz off at 4.0 GHz settle in 0.552 and
       0.356 µs by a band step from the rail (doc/attempts/hop-2.md). Model hop settling
       0.768, 0.768 and 0.816 µs (tt, ss, ff).
   * - DR-7
     - Hops keep the old loop gains while KDCO grows as f².
     - medium
     - KDCO measured at each DVFS point, and Kp, Ki loaded with the codes.
     - logic bench with two successive hops each way; model bandwidth and peaking after
       each
     - atc_gainnorm built: kp = round(KP_NUM/KDCO), ki = round(KI_NUM/KDCO), gainnorm_tb
       30032 checks. The logic bench (tt) hops twice each way by 10 % across bands
       (4.5→4.95→5.445 GHz and back), each with a new band, KDCO, Kp and Ki, settled in
       0.128 to 0.556 µs. The model prints bandwidth 4.36–4.45 MHz and peaking at most
       1.67 dB over 4.0–6.0 GHz after normalisation at every corner (rows bw_low, bw_high,
       peaking).
   * - DR-8
     - FDC and fine-step jitter terms were budgeted too small.
     - medium
     - Fine step ≤ 2.8 MHz at ss, k held 0.9–1.05, budget re-based to ≤ 3.3 ps.
     - bench ``dco`` (fine step at 6 GHz, every corner); model jitter by source
     - Fine step at 6 GHz 2.557, 2.301 and 2.427 MHz at tt, ss and ff for the chosen PV
       (dco), 3.04 MHz at the ff crossing with slow passives (doc/notes/dco-crossings.md,
       *pending*, crossings). Model jitter by source: see the row jitter.
   * - DR-9
     - The band plan misses 4.0 GHz at ff once cfac scales the switched capacitors.
     - high
     - Typical range 3.1–7.6 GHz over 64 bands.
     - bench ``dco`` at every corner, and again at wfac = 2
     - For the PV that calibration picks, bands 4..59 span 2.801–7.434 GHz at tt,
       3.013–7.481 GHz at ss and 3.101–8.256 GHz at ff, with least overlap 13.10, 12.75
       and 13.34 % (dco). wfac = 2 not run (*pending*, wire_doubling).
   * - R2-1
     - A hop changes the DCO codes at a reference edge, but the strobe that loads the new
       Nint has usually passed, so one whole period runs at the new frequency with the
       old Nint and the trail falls by about 2.5 cycles, past zero.
     - high
     - The new Nint and α load at the first divider edge after the codes change, before
       that period's base count, and the filter's α is delayed to match. The model
       treats these edges separately.
     - hop_tb (Icarus)
     - hop_tb checks, at nine hops, the old Nint up to the first divider edge after the
       code change and the new Nint from that edge, with the filter's α one sample later.
       The logic bench (cocotb, tt) checks the same at four hops across bands around the
       loop model (case hop_nint_timing, passed).
   * - R2-2
     - Writing settled codes back to the table double-counts the single drift term (or
       drops it for points not visited), so a hop presets 134 MHz off against 62 MHz
       allowed.
     - high
     - Each table entry stores the drift term at the time it was written, and a hop adds
       only the scaled difference between the present and the stored drift.
     - regs_tb, hop_tb (Icarus)
     - Each table entry keeps the drift stamp in ppm at the time it was written (regs_tb;
       hop_tb: the 4 GHz entry written back with the drift term of that moment). The logic
       bench's hop after drift (tt) presets within 21.6 MHz of the target against the 62
       MHz allowance.
   * - R2-3
     - Nothing checks the logic's delay from the comparator latches to the divider's P
       and to the filter registers. Ordinary port delays against a 4 ns clock pass a
       path that binds a stale P.
     - high
     - The flow's SDC bounds latch-to-P delay from t_bind, and latch-to-filter setup and
       hold from the latest and earliest sample. Any such path left unconstrained fails
       the flow bench.
     - flow bench
     - Not built (*pending*, ``flow``).
   * - R2-4
     - A slow comparator decision can be read differently by the divider (at t_bind) and
       by the filter (at the next reference edge), leaving the accumulator one count
       wrong.
     - medium
     - t_bind ≥ 1.5 ns leaves regeneration time. The divider built binds at B/f, which
       is 1.72 ns at its worst point (B = 7, 4.125 GHz). The decision time is to be set
       from a stated error rate.
     - bench ``div`` (t_bind at B = 7, 4.125 GHz); error-rate analysis
     - t_bind 1.72, 1.73 and 1.71 ns (tt, ss, ff). Analysed at ss (doc/notes/adc-decision-
       error-rate.md): regeneration time constant 2.4 ps (bound 3.5 ps), so a decision
       still open at t_bind has a probability below 1e-179; with CKADC only one DCO period
       wide and the latch not counted it is up to 3e-14.
   * - DR-10
     - The FDC turns on the period before the planted +100 ps step, with the preset
       about −500 ppm off. The phase then falls 0.05–0.08 cycles a period at −2500 to
       −4100 ppm, and the run printed 106 % where Kp = 0.1 predicts 71 %. Preset drift
       alone over nine periods is 18 %, above the 10 % row, and the run does not start
       in lock.
     - low
     - Two runs of one start, with +100 ps and −100 ps planted at the same edge. The
       correction is half the difference of their phase errors after ten cycles, and
       the model comparison uses the same separation.
     - ``lock10`` at each corner prints the correction from the pair and the unpaired
       drift
     - lock10 pair at ss (every block on transistors): 79.2 % of the step removed, common
       drift −0.05 cycles, no count error in 20 periods; tt and ff in the README's closed-
       loop table. The row agree compares the settling run with the model, which starts
       from the run's measured first divider edge, on the phase error less its settled
       value: +20.8 % at tt, +20.9 % at ss, +10.8 % at ff (*pending*, agree).
   * - DR-11
     - At 11.7 s of CPU a simulated ns the 340 ns run takes 62 minutes at tt. A
       continuous 6 GHz analog clock costs about 50 time points a DCO period, the kit
       cells' RC raises an iteration from about 5 to 7.5 ms, and every deck stops with
       "timestep too small" 30–60 ps after a digital edge enters transistors.
     - low
     - Oscillator and buffer as one stand-in and the divider in the digital domain,
       CKDCO bridged into the one-shot only around each divider edge, own gates in place
       of kit cells in the FDC blocks, 50 ps maximum step, Newton failures traced to
       their cause.
     - ``loop`` prints its CPU seconds a simulated ns; ``lock_tt`` met within its time
     - Settling run with every FDC block on transistors at all three corners: −14.9, −26.4
       and −6.7 ppm (tt, ss, ff), least trail 786 to 815 ps, about 5 s of CPU a simulated
       ns at tt and ss and 10.7 s at ff, progress printed each minute. The ff stop was the
       trapezoidal method at fast edges of our own gates at −40 °C; the cold run
       integrates with gear (doc/notes/loop-ff-stop.md).
   * - DR-12
     - ARM, launched by DIV, is caught by the first CKDCO edge that meets setup. At
       6 GHz and tt the next edge comes 75 ps after DIV and CKADC is high 73 ps, and at
       7.0 GHz the flop misses it and CKADC is 193 ps. At ss the switch point falls
       inside 4–6 GHz, where CKADC is a 25–45 ps runt against a 45 ps decision and DN
       comes out short. The bench hid this with a kit flip-flop on DIV, a lumped 41 fF
       load and a modulus of 8 at 6 GHz.
     - high
     - DN's start taken from the divider's registered state in the CKDCO domain, and
       CKADC made a fixed-width pulse.
     - bench ``oneshot`` with atc_div driving DIV and atc_adc on CKADC, swept over
       4.0–6.0 GHz at every corner, with rows for CKADC width and DN start after the
       decision
     - Built: EARLYB from the divider, caught at E1 in the CKDCO domain, and a CKADC pulse
       of a little over one period. oneshot with atc_div and atc_adc over 4.0–6.0 GHz:
       CKADC width less decision and latch time 113.5, 95.3 and 126.3 ps, DN after the
       last decision 81.0, 49.1 and 102.5 ps, d1 141.3, 130.3 and 142.6 ps (tt, ss, ff).
       The windowed run at tt, with equal clock loads and the one-shot cleared by its
       first clock edges, moves no edge by more than 0.0014 ps (row window_change).
   * - DR-13
     - Benches count 300 fF plus 60 fF of comparator input, but the ADC presents
       24.4 fF while UP and DN flow, so C_int ≈ 328 fF at tt. The DN drop of
       0.182–0.193 V in ``lock10`` gives k ≈ 0.99 at tt against the printed 0.944, and
       the printed 1.208 at ff is about 1.27–1.34, near the FDC's pole at k = 4/3.
     - high
     - Pump and bias benches load VC with the real atc_adc and print k from the DN drop
       in Δ. The switched-capacitor reference is sized on C_int.
     - bench ``bias`` (k at every corner); DN drop in ``lock10``
     - Built: the bias and cp benches load VC with atc_adc and print k from the DN drop. k
       = 0.957, 0.910 and 0.955 at ICP = 20 (tt, ss, ff; bias) with CS resized for the
       widened comparators (doc/attempts/k_fdc-2.md). k at ICP = 24 was 0.852 at ss; with
       the drain regulator restored and one shared cascode bias (DR-30) k from the DN drop
       at ICP 20 is 1.002, 1.012 and 0.990 and on the UP path at ICP 24 0.974, 0.903 and
       0.973 (tt, ss, ff; ``bias``).
   * - DR-14
     - Band 0 at ss reaches 4.97 GHz (row ≥ 6.0) and band 63 at ff bottoms at 5.17 GHz
       (row ≤ 4.0). The ring runs at 0.645 (ss) and 1.55–1.69 (ff) of its tt speed, so
       covering both would need 2.4–9.3 GHz at tt and a fine step near 4.8 MHz at ss.
       DR-9 allowed for cfac only.
     - high
     - A PVT bank of gate-switched ring legs, chosen once at calibration, with 64 bands
       and 64 fine units under it.
     - bench ``dco`` at every corner for the chosen PV (range, overlap, fine step), and
       at the crossings
     - Built: atc_dco has PV[1:0] of gate-switched legs. The calibration picks PV 1, 3 and
       0 at tt, ss and ff, and 4.0–6.0 GHz lies inside bands 4..59 at every corner (dco;
       figures in DR-9).
   * - DR-15
     - 132 points took 17 minutes at tt alone, and in the whole sign-off run the tt and
       ss sweeps hit the 20-minute limit, so the range rows were never judged there.
     - low
     - Each band's two ends measured in as few ngspice processes as possible, and only
       for the PV that band search would choose.
     - the time of bench ``dco`` at each corner in the whole sign-off run
     - Built: the dco bench steps the codes inside one transient and sweeps only the
       chosen PV, 3.9, 4.1 and 3.8 minutes at tt, ss and ff on two processes (signoff
       sim); its time in the whole sign-off run is in the README.
   * - DR-16
     - Calibrate cold, heat 4 % at 6.0 GHz (118 codes at 2.03 MHz a code, written back),
       hop to 4.0 GHz (177 codes, written back) and back to 6.0 GHz at the same
       temperature. Scaling stamped code differences by f_old/f_new presets 39 codes
       (80 MHz) where 0 is right, beyond the 62 MHz allowance, and \|α + e\| reaches 0.82.
     - high
     - Drift term and stamps kept in ppm. The preset's code change is
       (ppm_now − ppm_entry)·f_new/KDCO_new.
     - logic bench: calibrate cold, drift at 6.0 GHz, hop 6→4→6 and 6→4→5 GHz, preset
       error printed against the allowance
     - hop_tb (calibrate, drift 4 % at 6.0 GHz, hop 6→4→6 and 4→5 GHz) gives preset errors
       of 1.21, −0.15 and −0.75 codes (1.1, 0.3 and 1.0 MHz) against the 62 MHz allowance,
       where scaled raw codes would give 39 codes. The logic bench around the model (tt,
       14.3 % drift at 6.0 GHz) prints presets of −21.6, −2.6, +0.1 and −10.5 MHz for
       6→4→6 and 6→4→5 GHz against 62 MHz, every hop settled and locked.
   * - DR-17
     - Bands 4..59 of the tt plan cover a speed window of 1.48 while a PV step is about
       1.26. The first PV that fits can put 4.0 GHz at band 59 with 3.8 % of speed-up
       left, less than the ≥ 4 % drift from −40 to 125 °C, so a chip locked at 4.0 GHz
       while heating ends with its fine code at a rail and no band left.
     - high
     - Band search picks the PV that best centres 4.0–6.0 GHz.
     - bench ``dco`` prints the spare beyond both ends and the drift of a fixed code
       over temperature at the corner, in its own row of spare ≥ drift
     - Built: dco prints spare and drift, and its row spare_margin (spare less drift ≥ 0)
       holds at 7.2, 12.1 and 7.7 % (tt, ss, ff), and at 4.8–12.5 % at the four crossings.
       Drift from −40 to 125 °C is 12.6–21.3 %, far above the 4 % first assumed.
       atc_bandsearch picks PV by the same centring rule (bandsearch_tb).
   * - DR-18
     - Six ``lock10`` runs at 33 minutes plus fits, the settling run at 26–48 minutes a
       corner and the dco bench come to 450–515 CPU-minutes, at least 56–64 minutes on
       8 cores. A pair run back to back in one bench takes 73 minutes, past that bench's
       50-minute limit. A clean-clone CI of the first loop took 59 minutes on 8 cores,
       and ``dco`` and ``lock10`` at tt gave no value there.
     - low
     - Both closed-loop runs start from the bias and pump operating point near FDC-on
       (about 26 of ``lock10``'s 66.5 ns came before the ten cycles). The pair runs as
       concurrent processes, and CI is planned at 45–60 minutes.
     - each bench prints its minutes; README records CI's time
     - Both runs start from the bias block's periodic steady state one reference period
       before FDC-on, and the pair runs as two processes. The last clean-clone CI
       (commit cc0f4db) took 93.1 minutes and 618 CPU-minutes on 8 cores and ended
       ``SIGNOFF OPEN``; the settling run at ff (gear at −40 °C) was the longest bench at
       82 minutes (README, "Run times").
   * - DR-19
     - The first cut's divider delay moves by tens of ps with the modulus, and D spans
       10..30 in lock. 30 ps is 0.18 cycles at 6 GHz against 54 ps of trail margin at
       ss, which one fitted delay cannot show.
     - low
     - The stand-in's delay taken from a table over D made by the div bench at the
       corner.
     - ``loop`` prints the fitted delays
     - Built: the stand-in reads a delay for each modulus from the transistor divider at D
       = 14, 20 and 26: 103.3 ps at tt and 143.2 ps at ss, flat over D within 0.04 ps,
       with EARLYB 23.4 and 33.4 ps ahead of DIV.
   * - DR-20
     - Restoring a table saved at another temperature, or a hop that loads PV, steps the
       frequency by a PV step (20–26 %), so \|α + e\| ≈ 4–5 against 0.75 and lock is lost.
     - high
     - One PV register, written only by calibration. PV is not part of a table entry.
     - regs_tb, hop_tb
     - Built: PV is one register, read-only on the bus and written only by calibration
       (regs_tb), and unchanged through nine hops (hop_tb).
   * - DR-21
     - The closed-loop runs set kp and ki from the bench's own constants (kp 139, ki 43
       at tt) over the table entry, where atc_gainnorm sets 104 and 19. The model gives
       6.5 MHz and 2.0 dB for the bench's gains and 4.4 MHz and 1.6 dB for the product's.
     - high
     - The benches write KDCO into the table and atc_seq with atc_gainnorm sets the gains.
       Each run prints the kp and ki that the logic holds. The settling run is lengthened
       to about 97 edges.
     - ``loop`` and ``lock10`` print kp and ki read back from the logic
     - Built. Both runs write KDCO and the logic's atc_gainnorm sets the gains (kp, ki
       78, 13 at tt; 88, 14 at ss; 84, 14 at ff on the constants 142000/23000, read back
       from the logic). The settling run is a pair of 97 and 32 edges after the step.
       lock10 removes 57.4, 55.1 and 53.7 % of the step in ten cycles, 0 count errors
       (clean-clone CI on c034b13).
   * - DR-22
     - The fine code is preset to the nearest code of the stand-in's own table, within
       half a step (≤ 143 ppm at tt). With kp = ki = 0 the model gives ±139 ppm over the
       last 64 periods, so the lock row passes with the loop open.
     - high
     - The settling run presets the fine code three codes off (about 860 ppm). LOCK is
       brought out, and the bench prints the cycle at which it rises and whether it holds.
     - ``loop``: rows lock, lock_held
     - Built. The fine code starts three codes off (22 against 19 at tt, 31 against 34
       at ss, 39 against 42 at ff). Frequency error over the last 64 periods 116.8, 112.9
       and 97.4 ppm; LOCK rises at cycle 63, 63 and 79 and holds (clean-clone CI on
       c034b13). The lock rows now read
       the error's magnitude, since their limits bound it from above only.
   * - DR-23
     - The settled phase is set by the first edge's trail. Over a ±0.7 MHz preset error
       and first trails of 5.9–6.3 cycles the model's time constant spans 29.6–54.7 ns, so
       a 20.8 % miss lies inside the method's own spread.
     - medium
     - The settling run is a concurrent pair, +100 ps and −100 ps at the same edge. τ is
       fitted to half their difference over the first ~30 edges with the settled value 0,
       and the model runs the same pair with the measured UP and DN currents.
     - ``loop``: row agree, with the fit's confidence
     - Met. τ run against model 36.94 / 37.28 ns at tt (−0.9 ± 7.3 %), 37.21 / 37.95 ns
       at ss (−1.9 ± 7.3 %), 37.51 / 37.09 ns at ff (+1.1 ± 7.6 %), clean-clone CI on
       c034b13; the row reads the error's magnitude (doc/attempts/agree-3.md).
   * - DR-24
     - The one-shot's clock window passes edges 0–10 after the divider edge while DIV stays
       high for 11, so the one-shot's base stages keep their state across the gap and
       CKADC rises 3.7 ps late.
     - medium
     - The window stays open until at least DIV_HIGH + 2 edges, asserted where the deck is
       written. The one-shot bench's windowed case uses the same window.
     - ``loop`` (assertion at deck writing); ``oneshot`` row window_change
     - Built. The window stays open 13 edges after each divider edge (DIV high 11),
       asserted when the deck is written; the one-shot bench's windowed case uses it.
   * - DR-25
     - CI took 101.5 of its 120 minutes on a clean clone (114.9 minutes and 614
       CPU-minutes with other simulations sharing the machine), with the spur, power,
       flow and fault runs still to come.
     - high
     - Every bench prints its CPU minutes. The −40 °C stop is cured at its cause, the
       maximum step between edges is longer, the runs start at their blocks' idle state,
       the divider is fitted at one modulus and the model bench is cut.
     - the clean-clone ``.ci/run``; README's CPU table
     - Partly built. Every bench prints cpu_minutes and ``make cpu-table`` makes the
       README's table from a whole run. The divider fit runs at one modulus in one run
       (126 to 68 CPU-s at tt), and the model bench dropped from about 27 to 17–19
       CPU-minutes under load. ff on trap, a longer step, an idle start and a longer
       lock10 step were measured and did not pay (doc/notes/loop-cpu-time.md). *Pending*
       (ci_budget): the clean-clone CI on commit 7397cb7, with the settling pair on the
       product's gains, took 88.3 minutes and 613 CPU-minutes against 75 and 450 (93.1
       and 618 on commit cc0f4db with the single run); the xtrtol levers paid 13.5 % on
       the cold settling run and 10 % on warm lock10 (doc/attempts/ci_budget-2.md), and
       trap at ff stops in the phase detector's reset release (ci_budget-3.md).
   * - DR-26
     - The rounded fine code is a limit cycle. At ss and N = 24.0 the per-period model
       gives 3.04 ps at an integer code and 5.3–6.1 ps between codes. The RTL at 6.0 GHz
       cycles the code 9–13, with a −35 dBc tone at 20.9 MHz.
     - high
     - A first-order error-feedback ΔΣ on the filter's fraction bits at clk_ref, in the
       RTL and its twin. The model takes the jitter row from the worst settled fraction
       and the tones from noise-free runs at N = 24 − α.
     - ``tb/filter_tb.sv``; the twin test; ``model`` jitter over the fraction sweep
     - Built. filter_tb: over 4096 edges at nine fixed PI outputs the mean code equals
       the output within 2⁻⁸ and only the two codes around it occur, and a ramp passes
       every code. The twin matches the RTL bit for bit (tests/test_model_rtl_twin.py).
       Model at ss (``model``, clean-clone CI run on c034b13): with the measured offsets
       3.92–4.45 ps over eight settled fractions, now that the pump is integrated along
       each ramp; the row takes the 99th-percentile offset draw (DR-31). Worst fractional
       tone −30.2 dBc (stretch row, doc/notes/model-frac-spur.md).
   * - DR-27
     - The model normalises with and runs on the same KDCO, so bandwidth cannot move with
       the corner. At tt and 6.0 GHz KDCO is 2.44, 2.51 and 2.74 MHz at −40, 25 and
       125 °C: calibrated cold and run hot the bandwidth is 4.87–4.97 MHz, calibrated hot
       and run cold the peaking is 1.80 dB.
     - medium
     - The model bench measures KDCO at both temperature ends and prints the worst of the
       three calibration and run pairs.
     - ``model`` rows bw_low, bw_high, peaking over temperature pairs;
       tests/test_model_temperature.py
     - Built (model part). The rows take the worst of the corner's own temperature and four
       pairs at −40 and 125 °C. With the former constants ff reached 5.33 MHz, so the
       gains were retargeted to KP_NUM 142000 and KI_NUM 23000
       (doc/notes/model-temperature-gains.md). Model, ``signoff sim`` at each corner:
       3.57–4.66 MHz and 1.70 dB at tt, 3.65–4.58 MHz and 1.68 dB at ss, 3.41–4.93 MHz and
       1.75 dB at ff. The logic bench's drift case is not part of this row.
   * - DR-28
     - The reference stops for 20 periods in lock: LOCK stays high, drops one period
       after the reference returns, the saturated FDC rails the fine code, the rail
       restart steps a band, and the IP sits in RUN without lock or error code.
     - high
     - A reference watchdog drops LOCK with its own cause and holds the filter. The
       accumulator, integrator and rail counter hold on end codes. The detector re-arms
       with a sticky lost bit, and an acquisition time-out raises a status code.
     - unit benches lockdet, seq, filter, watchdog; logic bench case reference_lost
       (tb/logic_bench.py); the settling run ``loop --corner tt`` with the new logic
     - Built. Logic bench (RTL in Icarus, tt plant): the reference stopped for 12, 40 and
       400 periods at 4.0 and 6.0 GHz, back at 12 phases each, drops LOCK within 6 divider
       edges with cause 4, no rail, no band step, lock again within 88 periods (limit 256)
       without recalibration; lost stays until written. Time-out: code 10 after 2080
       periods, loop closed. Filter holds on end codes twice running only
       (doc/notes/logic-end-code-hold.md). On the ss and ff plants the fine code touches a
       rail in three of the six reference-loss cases (listed misses, DR-32). The settling
       runs of the clean-clone CI on c034b13 carry this logic: LOCK rises at cycle 63, 63
       and 79 and holds, and neither watchdog fired.
   * - DR-29
     - The model presets fine code 32 after every hop, the logic the settled table code.
       4.4 → 4.0 GHz with a −62 MHz preset error at ss needs 0.948 µs in the RTL against
       the model's 0.484 µs.
     - high
     - The model presets from settled table codes over 4..60 with the adverse error and
       states its averaging window. Band search measures the band step.
     - ``model`` row hop, with both windows printed; band step: unit bench bandsearch,
       seq
     - Model part built, row *pending* at ss (hop_preset_table). Model (``model``, 384
       hops a corner, presets 4..60, 16-period mean, gains 142000/23000, clean-clone CI
       run on c034b13): 0.924 µs at tt, 1.468 µs at ss, 0.976 µs at ff; by the 32-period
       mean 0.916, 1.016 and 1.024 µs. The slow cases are 4.4 → 4.0 GHz from a code near a
       rail, which needs two restarts one band over. A restart after 8 rail periods
       instead of 16 gave 0.908 µs at ss on the former gains, but the revised plan keeps
       16 (DR-35); doc/notes/model-hop-table-presets.md, doc/attempts/hop-3.md.
       Band step built: band search measures it at fine 16 against the next band and
       calibration writes BANDSTEP; the unit bench reads 55–56 codes against the
       oscillator's 55.4–55.6 with the product window.
   * - DR-30
     - The FDC's gain is set by the UP path, but the row takes it from the DN drop: UP
       gives 0.881 at ss. The model takes Icp at the start of each ramp, where the path is
       flat.
     - high
     - k rows on the UP path at ICP 16, 20 and 24. One shared cascode bias with matched
       devices, the drain regulator restored, a seeded mismatch run of bias and pump, and
       the model integrating both paths' Icp(VC) along each ramp.
     - ``bias`` rows k_up_16, k_up_20, k_up_24 (the sample's change for a 25 ps step of
       the divider edge); ``k_mismatch`` (20 seeds, tt); ``cp``; ``loop`` at ss
     - Circuit part built: the drain regulator and one cascode generator with 32-fin
       diodes for pump and bias. k on the UP path at ICP 16, 20, 24 is 0.991, 0.996,
       0.974 (tt), 0.942, 0.958, 0.903 (ss) and 0.993, 0.994, 0.973 (ff); from the DN
       drop at ICP 20 it is 1.002, 1.012 and 0.990. The mismatch run with σ by gate
       area (DR-50) is met: 0.965 to 1.037 over 20 seeds at tt (0.930 to 1.138 by fins
       alone). cp_err at ss rises from 17.9 to 20.4 %
       (out of reach). The settling run at ss on this circuit locks (LOCK at cycle 63,
       100.8 ppm, agree −3.8 %; doc/notes/fdc-k-up-path.md). Model part built: the
       per-period run integrates each path's measured Icp(VC) along its ramp, exactly on
       each linear piece of the table (model/fdc.py, doc/notes/model-pump-ramp.md).
   * - DR-31
     - Comparator offsets of σ 3.47 mV against a level of Δ/4 leave the QNC residue at
       1.6x ideal at the median and 2.1–2.35x at the 99th percentile. The offsets were
       measured at one common mode, and the jitter row uses one draw.
     - medium
     - Offsets measured at the taps' common modes, and the jitter at the 99th percentile
       of at least 200 seeded draws.
     - ``sacomp_offset``; ``model`` jitter over offset draws
     - Built, jitter row *pending* (offset_draws). ``sacomp_offset`` at tt: σ 3.43, 3.46
       and 3.61 mV at the lowest, middle and highest tap (0.348, 0.420, 0.492 V), 3.61 mV
       in the row; at ss 3.40, 3.46 and 3.66 mV and at ff 3.44, 3.47 and 3.59 mV (run
       alone after an operating point that did not converge at ff was given a retry from
       initial conditions, doc/notes/adc-sacomp-offset-operating-point.md). Model (``model``, 200 draws of the measured σ, per-period run at the
       worst fraction, gains 142000/23000, clean-clone CI run on c034b13): 3.33 ps at tt,
       5.44 ps at ss, 2.99 ps at ff at the 99th percentile; 3.00, 4.73 and 2.68 ps at the
       median. The pump's ramp integral (DR-30)
       raised the ss run with the measured offsets from 3.33 to 4.36 ps
       (doc/notes/model-offset-draws.md, doc/attempts/jitter-1.md).
   * - DR-32
     - The logic's bench has one noise-free tt plant, so PV 3 and 0, k of 0.85–0.91 and
       the pump's non-linearity never meet the logic, and error codes 4, 6, 7 and 8 are
       never raised.
     - medium
     - Plants for ss, tt and ff from one generator, with the DCO's FM and the
       comparators' noise. Every printed time is checked, and each error code has a case.
     - ``logic`` on three plants
     - Built, with listed misses. ``tests/cases/make_plant.py CORNER`` makes the ss, tt and ff plants
       from each corner's dco and model runs, with the ring's white FM, the pump's and
       each comparator's noise from fixed seeds; the bench runs every case on each, and
       every printed time is checked (hop_after_drift's settling among them).
       ``logic`` (RTL around the model fed by schematic benches, with the watchdog's cases,
       clean-clone CI run on c034b13): 81 cases, 27 on each plant, 77 pass; error codes 1
       and 3 to 10 are each raised by a case, code 2 (target below every band) by none. *Pending* (logic_plants), four listed misses: the
       −62 MHz allowance hop at ss settles in 1.028 µs against 1 µs
       (doc/notes/logic-plants.md), and in the reference-loss cases at 4.0 GHz on ss and
       ff and 6.0 GHz on ff the fine code touches a rail in 8, 68 and 5 periods over 36
       returns (the settled code at 4.0 GHz on ss sits at 5–7, outside re-centring's
       reach). The plants take the pump's current at the start of each UP ramp.
   * - DR-33
     - Measured at the calibration band, KDCO falls hot, while at a fixed frequency it
       rises. The model would print about 3.7 MHz for calibrated cold and run hot,
       hiding the true 4.87–4.97 MHz.
     - medium
     - At each temperature end the band that holds each point is found as band search
       would, and KDCO is measured at codes 4 and 60 there.
     - ``model`` prints the bands used
     - Built. At each end PV is chosen as calibration does, 4.0 and 6.0 GHz are placed
       in the band that band search picks, with the calibration end's PV, and KDCO is taken
       at the point from codes 4 and 60 of that band and of a neighbour that re-centring
       can reach. The bands move by 5–12 between the ends, and KDCO written at 6.0 GHz rises
       from 2388 to 2869 kHz at ff (schematic oscillator, ``model --corner ff``).
       Logic part built: the logic bench's drift cases take each corner's drift of a fixed
       code from −40 to 125 °C (11.2, 14.3 and 17.6 % slower at ss, tt and ff) and hold
       lock, re-centre to the band needed and hop within 1 µs after it (``logic``).
   * - DR-34
     - Without REF every divider edge sinks its DN, so VC rails and the reference returns
       at an arbitrary phase. A PD wrap is itself two divider edges without a reference
       edge. A stopped oscillator leaves LOCK high with no clock.
     - high
     - A watchdog armed only with the FDC on counts four divider edges, and a mirror check
       in the reference domain needs DIV to toggle every period. Either reruns the FDC-on
       path.
     - unit bench watchdog; logic bench cases reference_lost (4.0 and 6.0 GHz, 24 returns)
       and oscillator_stopped (N = 24.0, y latched at 0); the model's return,
       model/ref_return.py, printed by ``model``
     - Built. Logic bench (tt plant): LOCK low within 6 divider edges of a stopped
       reference and within 7 reference edges of a stopped oscillator (cause 5), no band
       walk, lock again 71 periods after the oscillator runs. The divider check fires after
       four reference edges without a divider edge, not one, since a wrap or a late
       synchroniser can leave a single period without one. Unit bench: wraps with the
       divider at 1.5, 2.1 and 9 ns fire neither check. Model (tt blocks): 32 returns at
       4.0 and 6.0 GHz lock again within 82 periods, no rail, no band step, no wrap.
   * - DR-35
     - A restart judged on the integrator adds 9–43 periods to every band-changing hop.
     - medium
     - The restart stays on the code asked beyond 0..64 for 16 periods, counting only
       periods with the ADC inside its window and the watchdogs clear.
     - logic bench case hop_room_0.9_of_error; unit bench seq (rail counter with end
       codes)
     - Built. Logic bench (tt plant): 4.4 → 4.0 GHz with the room to the rail at 0.9 of
       the preset error settles in 0.324 µs (+62.7 MHz) and 0.744 µs (−19.2 MHz), limit
       1 µs, each after a restart one band over.
   * - DR-36
     - The lock bound was set at tt with one offset draw. At ss with the 99th-percentile
       draw first lock took 36–965 periods or never in 1500.
     - medium
     - Lock judged on the 16-period mean of the phase with a bound at five sigma from the
       model at ss, and the time-out a status code that leaves the loop closed.
     - bench/lock_bound.py on the loop model; logic bench time_to_lock at 4.0 and 6.0 GHz
     - Built. Model (tt blocks, k = 0.881, 200 offset draws): the 16-period mean's rms is
       4.73/256 cycle at the 99th percentile, so the bound of 64/256 is 13.5 sigma; the
       slowest cold start locks in 130 periods against the 2048-period time-out. Logic
       bench: lock 98 periods after FDC-on at 4.0 GHz, 178 after a hop to 6.0 GHz. ss and
       ff blocks: *pending* (lock_bound_corners).
   * - DR-37
     - 97 edges and a partner of 40 at the landed rates come to about 594 CPU-minutes,
       about 110 minutes of CI.
     - high
     - Budget of 75 minutes and 450 CPU-minutes. The settling run at ≤ 3.8 s a simulated
       ns before it is lengthened, the partner stopped at the end of the fit window, and
       lock10's step by the 50-steps-a-cycle rule.
     - ``loop`` and ``lock10`` print CPU seconds a simulated ns
     - *Pending* (ci_budget): the settling run costs 4.1, 5.0 and 9.6 CPU-s a simulated
       ns at tt, ss and ff over 20 cycles after the step (doc/notes/loop-cpu-time.md),
       against 3.8. With the pair on the product's gains the bench took 68.7, 61.4 and
       90.9 CPU-minutes; a looser truncation error saved 13.5 % on the cold settling run
       and 10 % on warm lock10 (doc/attempts/ci_budget-2.md).
   * - DR-38
     - The settling run at tt with the step at −100 ps meets the row at −20 ppm while its
       four 16-period windows read +280, −158, −114 and −89 ppm.
     - medium
     - An own row on the worst 16-period mean over the last 64 periods (≤ 200 ppm).
     - ``loop`` rows lock_swing, lock_held
     - Row lock_swing, with the + run at 113 edges after the step and the one-shot's
       counter in the stand-in (``signoff sim`` alone at each corner): 160.7 ppm at tt,
       147.0 at ss and 94.5 at ff, met (doc/attempts/lock_swing-2.md). On 97 edges ff had
       missed with 240.1 ppm in the first window, still in the tail of the three-code
       preset (clean-clone CI on c034b13).
   * - DR-39
     - N and α are constants and the divider fit's moduli are fixed at 14, 20 and 26. Near
       N = 16.45 on trap at tt the run stops with "timestep too small" 107 ps after a
       divider edge while UP falls.
     - medium
     - N and α as the bench's arguments (``--nint``, ``--alpha``; none gives the sign-off
       run), the divider fit at the point's own Nint, the preset at the fitted code, and
       ``make loops`` over six points from 4.1 to 5.9 GHz with α near ±0.45, the + run
       alone, on gear since trap stops at the phase detector's reset release.
     - ``make loops`` outside CI at tt, table doc/loops_tt.md; tests/test_loop_range.py
     - ``make loops`` at tt on commit 294ad3984858, the one-shot's counter in the stand-in,
       113 edges after the step, gear (doc/loops_tt.md): N = 19.45, 20.55, 22.45 and 23.55
       lock (worst window 50.1 to 172.9 ppm, LOCK held); N = 16.45 and 17.55 run to their
       ends without LOCK (worst window 243.2 and 259.8 ppm), still in the slow tail of a
       start 1.0 to 1.6 cycles from the settled trail (doc/notes/loop-range-start.md,
       doc/attempts/settle_range-1.md). *Pending* (settle_range).
   * - DR-40
     - A reference gap of one or two periods, or one runt edge 1.05–2.5 ns after a normal
       one, at 6.0 GHz on the ff plant: LOCK falls with cause 1, the FDC is never
       restarted, and the loop stays closed at −6000 to +9160 ppm.
     - high
     - Every cause of loss takes the FDC restart path, and a bounded number of failed
       restarts falls back to band search from the stored band. A pairing check of
       reference and divider edges holds a period with a missing or extra edge out of the
       filter and QNC.
     - logic bench cases on every plant at 4.0 and 6.0 GHz: gaps of 1, 2 and 3 edges at
       three return phases, one runt edge 0.5–3.5 ns after a normal edge
     - Built (atc_pairing, restart on every cause, two failed restarts then band search
       of the entry in use, errors 11 and 12). Logic bench on the plants of 521426d: every
       gap of 1, 2 and 3 edges (on the grid, 0.37 and 0.87 late) and runt of 0.5 to 3.5 ns
       at 4.0 and 6.0 GHz drops LOCK within 2 edges with cause 6 and locks again 70
       periods later, no band step, on every plant. *Pending* (ref_edge_pairing): at
       4.0 GHz on ss the fine code touches its rail in 48 of 1537 periods over the 14
       disturbances, as undisturbed lock at the settled code 5 does (17 of 512); the eight
       cases are listed misses (doc/notes/logic-loss-recovery.md).
   * - DR-41
     - A table calibrated at 125 °C, the loop stopped and cooled to −40 °C, RUN at
       6.0 GHz: +119 000 ppm for 2560 periods, no band step, error 10 with the loop
       closed.
     - high
     - On RUN the frequency at the preset is counted and the band moved by the measured
       band step (how, in DR-53).
     - logic bench cases on the ss and ff plants, calibrated at one temperature end and
       run at the other, then a hop
     - Built (count on RUN, DR-53). Logic bench on the plants of 521426d, calibrated at
       125 °C and run at −40 °C at 6.0 GHz: RUN to FDC on in 711, 715 and 714 periods,
       lock 143, 175 and 127 periods later (limit 512), the hop to 4.0 GHz in 0.940, 0.792
       and 0.696 µs on ss, tt and ff (limit 1 µs); the reverse locks in 159, 158 and 62
       periods, hops in 0.748, 0.736 and 0.704 µs (doc/notes/logic-stale-entry.md).
   * - DR-42
     - N rewritten to 21.0 in lock at 5.0 GHz is read back while the divider stays at 20,
       with STATUS and ERROR unchanged.
     - medium
     - N or α written in RUN or LOCK without a hop is refused with the STATUS refused bit
       and an error code, or taken as a hop. The register map says which.
     - logic bench case on every plant; unit bench regs
     - Built: refused, in normal and hop mode, since a bare N has no calibrated entry
       (doc/registers.md). Logic bench on the plants of 521426d: N = 21.0 and α = +0.25
       written in lock are refused on ss, tt and ff (N reads 0x1400, STATUS refused bit,
       ERROR 15, lock held, −12.7 to +11.0 ppm); N reads the running point after every
       preset. Other registers written while running stay open (writes_while_running).
   * - DR-43
     - Error 10 survives CAL and STOP, and the time-out fires only while the code is zero,
       so it cannot be raised again.
     - medium
     - CAL and STOP from RUN or LOCK clear the error code and its entry.
     - logic bench case: time-out, CAL, time-out
     - Built. Logic bench on the plants of 521426d: error 10 raised at 2049 periods, CAL,
       and raised again at 2049 on ss, tt and ff; STOP clears 10 from RUN and 15 from LOCK
       (doc/notes/regs-writes-and-error-clear.md).
   * - DR-44
     - On the first two edges after a reference gap the filter integrates the gap's rail
       sample and kicks the fine code by about 35 codes at 4 GHz, ss.
     - medium
     - The loss itself holds the filter and QNC from the first returning edge.
     - logic bench reference-gap cases (DR-40)
     - Built: the watchdog's report holds the filter and QNC from the first returning edge,
       and the QNC register takes each estimate while the FDC restarts. The gap cases show
       no band step and relock in 70 periods (DR-40 for the rail at ss).
   * - DR-45
     - Ten missing reference periods in band search's fine-16 window raise KDCO by about
       4.6 %, and a longer gap writes a wrong band, both as valid.
     - medium
     - The divider-side watchdog is armed in search, and a report ends the search with its
       error code.
     - logic bench case: a gap of 10 periods during band search
     - Built. A gap of 10 periods in the fine-16 window at 4.0 GHz is reported 7.4 to 8.0
       periods after its first missing edge and ends the search with error 13, no entry
       written, on every plant. Gaps shorter than 7 periods in a 4.0 GHz window are not
       caught (up to about 5 % of KDCO; pending, search_short_gap).
   * - DR-46
     - A settled code within a few codes of a rail at band 0 or 63 drops LOCK on one period
       of proportional ripple, relocks and repeats.
     - low
     - The rail counts as a loss only after 16 periods running.
     - unit bench lockdet
     - Built and met. Unit bench lockdet; logic bench rail_ripple_at_end_band (settled code
       2 from the rail: 167, 12 and 132 touches on ss, tt and ff with no loss) and
       rail_held_at_end_band (cause 3 after 16 periods, two restarts, search, error 11).
   * - DR-47
     - plant_ss.json predates the shared cascode bias and the drain regulator, and the
       README's logic tables come from runs of 45 and 27 cases.
     - medium
     - Plants regenerated whenever a block's figures move, each naming the commit and runs
       it came from.
     - tests/cases/make_plant.py at ss, tt and ff; one logic bench run of every case
     - Built. Plants from the clean-clone CI run on 521426d (model bench) and the dco
       bench's full sweep on that commit, each naming it; the README's logic tables come
       from one run of every case on them (README, "Blocks"). Listed misses in
       signoff/pending (logic_plants).
   * - DR-48
     - Jitter at ss is a limit cycle of the pump's slope: the row crosses 5 ps at about
       17.5 % UP current error, and the pump gives 20.4 %.
     - high
     - A pump whose currents hold within 10 % over the VC range the loop uses at ss, then
       the ring's share by scaling the ring if still needed.
     - ``model`` row jitter at ss; ``cp``, ``bias``, ``k_mismatch`` on the new pump
     - *Pending* (pll:spec:jitter): 5.44 ps at ss on the clean-clone CI run of c034b13.
   * - DR-49
     - At ss 62 MHz at 4.0 GHz is 61 codes, more than the band step of 54.4, so a restart
       one band over reloads the preset and table codes 4, 8, 56 and 60 restart twice.
     - high
     - A restart that moves to the frequency the FDC measured over the railed periods
       (DR-54), and gear shifting after a hop, in the logic and the model's twin.
     - ``model`` row hop at every corner; logic bench hop cases on three plants
     - *Pending* (pll:spec:hop): 1.468 µs at ss on the clean-clone CI run of c034b13.
   * - DR-50
     - σ = 15 mV/√fins gives the 16-fin, 200 nm master of the pump's current reference
       3.75 mV where its gate area gives 1.19 mV, and k_mismatch's miss sits in that
       master.
     - medium
     - σ = 15 mV·√(A_min/A) with A = fins × L in every seeded bench, the fins-only figure
       printed beside it as a bound.
     - ``k_mismatch``, ``sacomp_offset``
     - Built. ``k_mismatch`` at tt, 20 seeds: k 0.965 to 1.037, median 0.988, worst seed
       17, rms spread 1.9 % (row met; by fins alone 0.930 to 1.138, 5.1 %).
       ``sacomp_offset``: 3.61, 3.66 and 3.59 mV at tt, ss and ff under both rules, since
       every comparator device is 20 nm long.
   * - DR-51
     - The clean-clone run took 110.3 of CI's 120 minutes and 730 CPU-minutes before the
       spur, power, flow and fault runs exist. Most of the settling run's time points are
       the one-shot's counter in its CKDCO windows.
     - high
     - The settling run takes the one-shot's counter into the behavioural stand-in, and
       the model bench is cut to 12 CPU-minutes a corner.
     - ``loop`` and ``model`` CPU minutes at every corner; the whole sign-off run
     - Built. ``loop`` with the counter in the stand-in, ``signoff sim`` alone on a shared
       machine: 1.35, 1.33 and 2.13 CPU-s a simulated ns (16.4, 15.6 and 24.1 CPU-minutes)
       at tt, ss and ff, every row met, lock_swing now at ff too (94.5 ppm, 113 edges
       after the step). ``model``: 10.4, 11.2 and 10.4 CPU-minutes alone, every figure
       within its run-to-run spread (doc/notes/model-bench-runtime.md). Clean-clone CI on
       commit 521426d: pair 1.19, 1.11 and 1.72 CPU-s a simulated ns (47.3 CPU-minutes in
       all), model 27.1 CPU-minutes, every row met before still met; whole run in DR-56.
   * - DR-52
     - lock10 at ff does not start in lock: the pair's common drift is −0.75 cycles in ten
       reference cycles, larger than the correction it measures.
     - medium
     - Print the preset's frequency error against the transistor oscillator and the FDC's
       start kick separately, and start within one fine code of the transistor
       oscillator.
     - ``lock10`` at every corner
     - Printed (``lock10`` alone at each corner, transistors): the preset is −0.72, −1.62
       and −0.18 fine codes off the transistor oscillator at tt, ss and ff, and the FDC's
       start kick −0.135, +0.031 and −0.740 cycles, so the drift at ff is the kick, from a
       first divider edge 4.56 cycles after its reference edge against a settled 6.0
       (doc/notes/lock10-start.md). Rows met as before. *Pending* (lock10_start at ss,
       lock10_start_kick).
   * - DR-53
     - A stale-entry count on every hop would take band search's 65.5 µs gate, and a
       band walk with a recount at each step about 0.46 ms.
     - medium
     - Count on RUN only with a gate of about 1 µs, move the band in one go, verify with
       one more count, and keep the offset as the drift term.
     - logic bench stale-entry cases (DR-41)
     - Built. The count at D = 16 over 256 reference cycles (1.02 µs, 15.6 MHz a count)
       adds its offset to the drift term and presets again, and a second count verifies
       it within 63 counts (error 14 otherwise). Hops and CAL never count. RUN to FDC on
       takes about 710 periods with two counts.
   * - DR-54
     - A restart that only keeps the frequency still restarts twice from codes below 6.6
       or above 57.4 at ss and 4.0 GHz.
     - high
     - The restart reads the frequency error the FDC measured over the railed periods,
       moves as many bands as it says and presets the fine code to the target.
     - ``model`` row hop; logic bench hop cases
     - *Pending* (pll:spec:hop).
   * - DR-55
     - A kit inverter after a bridge would stop the settling run, and the one-shot
       stand-in's saving was overstated.
     - medium
     - The counter alone behavioural, driving atc_oneshot's own output stages on
       transistors through loop_gate, its saving measured on a 40 ns copy first.
     - 40 ns copies of ``loop`` at tt and ff against the windowed deck
     - Built. Edges of DIV, CKADC, UP and DN within 0.93 ps (tt) and 0.95 ps (ff), VC at
       the ADC samples within 0.89 and 0.50 mV; CPU 150.6 → 47.4 s at tt (3.2 times) and
       184.7 → 73.0 s at ff (2.5 times): Newton iterations 2.5 times fewer, each 1.3 times
       cheaper without the counter's 353 equations (doc/notes/loop-oneshot-standin.md).
       ff stays on gear: a trap copy stopped at 32.4 ns.
   * - DR-56
     - lock10 and the other benches already take 466 CPU-minutes, and with the whole
       specification in about 720, about 133 minutes of CI.
     - high
     - A budget by bench summing to at most 600 CPU-minutes with the whole specification
       in, held by every landing; ci_budget (75 minutes, 450 CPU-minutes) stays the
       target.
     - ``make cpu-table`` on the clean-clone CI run; README "Run times"
     - Budget by part in bench/cpu_table.py, summing to 576 CPU-minutes. The clean-clone
       CI run on commit 521426d took 33.8 minutes and 238.8 CPU-minutes, every built part
       within its budget (lock10 86.7 of 190, settling pair 47.3 of 110, model 27.1 of 36,
       block benches 70.0 of 110, logic and reset 7.7 of 25); with the estimates of the
       parts not built, 379. ci_budget met by the tree as it stands and kept pending until
       the whole specification runs (doc/attempts/ci_budget-4.md).
   * - DR-57
     - The divider-side watchdog armed in band search would fire on the PV 3 probe at ff,
       about 17 GHz at D = 16.
     - medium
     - In search the watchdog's limit from the fastest probe, or the probes at D = 31;
       the dco bench prints the fastest probe's frequency.
     - ``dco`` at every corner; logic bench search-gap case
     - Built: limit 6 divider edges a reference period at D = 16, armed only while a count
       window is open. Fastest probe (``dco``, schematic, run on its own at each corner):
       10.79 GHz at tt, 8.21 at ss and 15.68 at ff (3.92 edges a period), under the
       row search_probe (20 GHz).
