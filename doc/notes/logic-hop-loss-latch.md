# Logic: a large hop latched loss of lock and lock never came back

The cocotb bench calibrates the DVFS table cold (6.0, 4.0 and 5.0 GHz), heats the plant
in lock at 6.0 GHz and then hops 6 -> 4 -> 6 and 6 -> 4 -> 5 GHz. Every hop preset
within 21 MHz and settled to 200 ppm within 0.5 us, but the sequencer stayed in RUN
after each hop with STATUS 0x0069: lost set, cause 1 (ADC end code twice running).

Cause: the divider period in flight when the filter takes the new codes still counts the
old Nint, and it ends at the new frequency. From 6.0 to 4.0 GHz that period runs up to
half a reference period long, so the pump charges VC past the ladder and the ADC reads an
end code twice. atc_lockdet judged that as a loss, because a hop kept its run input high,
and a latched loss holds off lock until run falls. In hop mode run falls only at STOP or
CAL, so lock never returned and no settled codes were written back.

Fix: atc_ctrl restarts lock detection at the hop, with run = fdc_on && !load. load is the
sequencer's one-cycle APPLY strobe, the same edge at which the filter takes the presets
and clears its integrator. Lock then has to be reached afresh, which the sequencer asked
for already (LOCK_CYCLES after a preset), and loss is judged again from that lock on.
STATUS lost therefore reports a loss since the last preset.

Check: after the fix every hop of the case locks again and writes back (the second
6 -> 4 GHz hop presets within 0.1 MHz), and `make -C tb test` passes every unit bench.
The 10 % hops of the bench (4.5 -> 4.95 -> 5.445 GHz and back) locked again before and
after the fix, since their in-flight period moves the phase far less.
