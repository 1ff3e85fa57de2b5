Design review
=============

The plan was reviewed twice by reading, against the specification and the locked rows.
Each finding below is a concrete failing case worked through the plan's own numbers. The
first round (DR-1 to DR-9) was fixed in the plan before design work. The second round
(R2-1 to R2-4) came after the first loop was planned; the cases that held are entered
here with their fixes, and the parts they concern that are not built yet carry the rule
in their description and stand in ``signoff/pending``.

Severity: *high* breaks lock or a row at some corner; *medium* costs a row's margin or a
mode; *low* costs test coverage only.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - The sample is followed by DN, so VC drops k·M·Δ below the sampled window; with
       Δ = 75 mV and T_OC of 1.1–2.3 ns the trough falls below ground at 0.665 V.
     - high
     - Budget the whole trajectory [V_L − kMΔ, V_L + 5Δ]; T_OC of M = 6 DCO periods;
       Δ = 32 mV; C_tot with comparator inputs.
     - bench ``cp`` (Icp error over 0.14–0.50 V); ``loop`` and ``lock10`` print VC's
       minimum and maximum
   * - DR-2
     - y[n−1] registered on the reference clock races a divider that binds late; the
       divider then reads Nint − y[n] and the FDC's poles reach the unit circle.
     - high
     - y[n−1], Nint and α load on the divider's own load strobe LD.
     - ``tb/modctl_tb.sv``; ``lock10`` count check from the sampled ADC codes
   * - DR-3
     - y[n] exists only after the divider edge, and a binary 2/3 chain binds its upper
       bits too early; the modulus also swings ±6, not ±2.
     - high
     - Divider D = B + T with the tail T read when the base count ends (t_bind = B/f);
       range 8..31.
     - bench ``div`` (both range ends, count check, t_bind)
   * - DR-4
     - T_OC of 1.1 ns leaves 0.12 ns of trail at 4 GHz; k spread from passives breaks the
       paper's excursion bound.
     - high
     - T_OC = 6 DCO periods; trail counts the PD reset delay; k held by a
       switched-capacitor reference (not built yet).
     - benches ``oneshot`` (T_OC), ``bias`` (k), ``loop`` (trail)
   * - DR-5
     - Cold start from a pump rail winds the phase past zero for about a quarter of
       start phases at ff.
     - high
     - PRE holds VC at VMID; the divider is released on a reference edge and the FDC
       starts at the first divider edge, with a first period of Nint + M.
     - ``tb/seq_tb.sv``; every ``loop`` and ``lock10`` run starts this way
   * - DR-6
     - A hop after drift presets from a stale table and overloads the FDC.
     - high
     - Drift term kept and scaled to the destination; see R2-2 for its form.
     - not built (hop mode)
   * - DR-7
     - Hops keep the old loop gains while KDCO grows as f².
     - medium
     - KDCO measured at each DVFS point; Kp, Ki loaded with the codes.
     - not built (gain normalisation)
   * - DR-8
     - FDC and fine-step jitter terms were budgeted too small.
     - medium
     - Fine step ≤ 2.8 MHz at ss; k held 0.9–1.05; budget re-based.
     - bench ``dco`` (fine step); model jitter by source (not built)
   * - DR-9
     - The band plan misses 4.0 GHz at ff once cfac scales the switched capacitors.
     - high
     - Typical range 3.1–7.6 GHz over 64 bands.
     - bench ``dco`` at every corner
   * - R2-1
     - A hop changes the DCO codes at a reference edge, but the strobe that loads the new
       Nint has usually passed, so one whole period runs at the new frequency with the
       old Nint and the trail falls by about 2.5 cycles, past zero.
     - high
     - The new Nint and α load at the first divider edge after the codes change, before
       that period's base count, and the filter's α is delayed to match; the model
       treats these edges separately.
     - not built (hop mode); the rule stands in the pending row ``hop_mode``
   * - R2-2
     - Writing settled codes back to the table double-counts the single drift term (or
       drops it for points not visited), so a hop presets 134 MHz off against 62 MHz
       allowed.
     - high
     - Each table entry stores the drift term at the time it was written; a hop adds
       only the scaled difference between the present and the stored drift.
     - not built (hop mode); rule in the pending row ``hop_mode``
   * - R2-3
     - Nothing checks the logic's delay from the comparator latches to the divider's P
       and to the filter registers; ordinary port delays against a 4 ns clock pass a
       path that binds a stale P.
     - high
     - The flow's SDC bounds latch-to-P delay from t_bind, and latch-to-filter setup and
       hold from the latest and earliest sample; any such path left unconstrained fails
       the flow bench.
     - not built (flow); rule in the pending row ``flow``
   * - R2-4
     - A slow comparator decision can be read differently by the divider (at t_bind) and
       by the filter (at the next reference edge), leaving the accumulator one count
       wrong.
     - medium
     - t_bind ≥ 1.5 ns leaves regeneration time; the divider built binds at B/f, which
       is 1.72 ns at its worst point (B = 7, 4.125 GHz); the decision time is to be set
       from a stated error rate.
     - bench ``div`` (t_bind at B = 7, 4.125 GHz); error-rate analysis pending
       (``comparator_error_rate``)
