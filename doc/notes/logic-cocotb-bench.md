# Logic bench: atc_ctrl closed around the loop model

The `logic` bench (`make -C tb logic`, or `signoff sim signoff/pll.toml logic --corner tt`)
runs the RTL of atc_ctrl in Icarus under cocotb and drives it only through its register
bus, as software would. It runs every case once on each of three plants, built from the
loop model's blocks and the ss, tt and ff block benches, and each plant closes the loop
one divider edge at a time:

- The oscillator's frequency follows PV, CB and the number of FT units on. Within a band
  the period is linear in the fine count between the band's two measured ends (dco bench,
  chosen PV). The other PV settings scale that by the ratio of their band 4 and band 59
  probes, log-linear in the band.
- The divider counts oscillator edges as atc_div does: six cycles after release, a base
  of `base` cycles, then `tail` read and LD raised, then `tail` cycles to DIV, which stays
  high for four cycles. Its output delay is the div bench's figure for the modulus.
- The phase detector's UP runs from each reference edge to DIV, the pump (the model's
  Pump at the ICP code) charges C_int, and the 19 comparators sample VC against the
  ladder taps plus the measured offsets. `therm` changes 100 ps after DIV. DN then
  removes M = 6 oscillator periods of the sink current. PRE holds VC at VMID until the
  FDC is on.
- Device noise comes from fixed seeds. The ring's phase noise at 1 MHz (model bench, at
  6.0 GHz) is taken as white FM, a frequency draw held over each reference period and
  scaled with the frequency. The pump's charge noise is added to VC at each sample, and
  each of the 19 comparators draws its own input noise at each decision.

While band search counts with the FDC off, a clock in the harness (tb/logic_top.sv) at
the plant's divided frequency stands in for the event loop. It is restarted at every
code change. Each count window is 2^14 reference cycles as on the chip, so a Python event
for every edge would cost minutes.

In the drift and hop cases the bench also replays the model's filter twin and its
re-centring gate (model/logic.py) on the RTL's own filter ports, logged each period, and
counts the periods whose code, band or gate differ. The model hops at the load edge and
has no STOP, so the gate is not compared from a HOP or STOP command to its load or to the
loop opening, while the sequencer writes back and converts.

The plants are tests/cases/plant_ss.json, plant_tt.json and plant_ff.json, which
`tests/cases/make_plant.py CORNER` writes from the printed figures of
`signoff sim signoff/pll.toml dco --corner CORNER` and
`signoff sim signoff/pll.toml model --corner CORNER`. Each carries its corner's PV, band
ends and drift, KDCO and band step, the pump's Icp(VC) table and k at ICP 16, 20 and 24,
the comparator offsets, the divider's delays and the three noise figures. The seeds are
fixed, and every run length is a count of reference periods.

The drift cases take the corner's own drift of a fixed code from −40 to 125 °C (dco
bench: 16.7 % at tt, 12.6 % at ss, 21.3 % at ff), so the oscillator slows by 14.3, 11.2
and 17.6 % over 20000 reference periods in lock.

## Cases

Results from the RTL in Icarus around the loop model fed by each corner's block benches,
with noise. The figures for each plant are in README.md and doc/notes/logic-plants.md.

| case | what is checked | result |
|---|---|---|
| cold_start 4.0, 5.0, 6.0 GHz | PV and band as the oscillator predicts, KDCO within 3 counts, Kp and Ki as the gain twin, lock, error < 200 ppm over 64 periods, phase wander at the reference edges over 256 periods within the jitter row's 5 ps | pass on every plant |
| alpha +-0.45 | N where the fine code sits nearest a rail, lock, error, mean fine code against the oscillator, least trail of the last 64 periods at least the cold_trail row's 150 ps | pass on every plant |
| calibration_fails | oscillator slowed until its fastest code gives 0.9 of 6.0 GHz (error 1) and one that never toggles (error 3), loop held open, no lock | pass on every plant |
| n_out_of_range | N = 25.0 and 15.75: error 5, divider never released, entry invalid | pass on every plant |
| loss_of_lock_and_recovery | 4 % jump in lock: lost within 400 periods, cause 2, then STOP and CAL lock again | pass on every plant |
| drift_recentring | calibrated at 5.0 GHz, the corner's drift from -40 to 125 C over 20000 periods: lock held, band steps to the band the oscillator needs, DRIFT against the slow-down, twin agrees | pass on every plant |
| two_hops_each_way | 4.5 -> 4.95 -> 5.445 GHz and back: settle within 1 us, lock, new band, table gains, twin agrees | pass on every plant |
| hop_nint_timing | new Nint at the first divider edge after the codes change, alpha with the first sample of the new modulus | pass on every plant |
| hop_after_drift | table calibrated cold, the corner's drift in lock at 6.0 GHz, DRIFT against it, hops 6-4-6 and 6-4-5 GHz, preset error against 62 MHz, each settling within 1 us | pass on every plant |
| hop_preset_allowance | 4.4 -> 4.0 GHz with the preset 62 MHz off either way, settling within 1 us, twin agrees | pass on tt and ff; listed miss on ss, -62 MHz settles in 1.028 us (logic-plants.md) |
| stale_entry_cooled | table of 6.0 and 4.0 GHz calibrated at 125 C, stopped, RUN at -40 C: count and verify, RUN to FDC on within 1024 periods, preset within 62 MHz, lock within 512 periods of FDC on, DRIFT within two counts of the oscillator, then the hop to 4.0 GHz within 1 us without a count | pass on every plant (logic-stale-entry.md) |
| stale_entry_heated | the same calibrated at -40 C and run at 125 C | pass on every plant |
| search_reference_gap | ten reference periods missing in band search's fine-16 window at 4.0 GHz: the watchdog reports within the gap, error 13, no entry, PV or BANDSTEP written, lost with cause 4, loop held open | pass on every plant |

The bench runs the three plants one after another in about 7 minutes on one core.
