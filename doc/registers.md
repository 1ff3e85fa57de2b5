# Registers of atc_ctrl

The loop logic is configured and observed through one register block, atc_regs, on a
synchronous bus clocked by clk_ref. A write takes place at the rising clk_ref edge where
`sel` and `we` are both high. A read needs no clock: while `sel` is high and `we` low,
`rdata` shows the word at `addr`, and it reads zero while `sel` is low. Every register
resets with `rst_n`, the table and PV included (an entry written back after a reset:
DVFS table, below).

| port | width | direction | meaning |
|---|---|---|---|
| sel | 1 | in | bus cycle |
| we | 1 | in | write |
| addr | 7 | in | word address |
| wdata | 16 | in | write data |
| rdata | 16 | out | read data, combinational from addr |

## Control and status

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CMD | W | [2:0] command (table below), [6:4] entry of a hop. A write of command 0 does nothing | |
| | | R | [2:0] command pending, [6:4] its entry, [15] pending | 0 |
| 0x01 | N | RW | [12:8] Nint, [7:0] alpha in 1/256, two's complement. N = Nint + alpha/256. Written only in BIAS, IDLE and ERROR, and loaded with the point in use at every preset (below) | 0x1400 (20.0) |
| 0x02 | MODE | RW | [0] hop mode, [1] QNC enable, [6:4] active entry | 0x0002 |
| 0x03 | CALMASK | RW | [7:0] entries calibrated in hop mode | 0x0001 |
| 0x04 | BANDSTEP | RW | [6:0] band step in fine LSBs, written by every band search with the step it measured. 0 turns re-centring, the restart and the count on RUN off | 54 |
| 0x05 | PV | R | [1:0] PV chosen by the last calibration. A bus write is ignored | 0 |
| 0x06 | STATUS | R | [3:0] state bits 3:0, [4] lock, [5] lost, [7:6] cause of loss bits 1:0, [8] command or write of N refused, [9] cause of loss bit 2, [10] state bit 4, [15] command pending | |
| | | W | a write with [5] set clears lost and the cause | |
| 0x07 | ERROR | R | [3:0] error code, [6:4] entry at fault | 0 |
| 0x08 | DRIFT_LOW | R | drift term in ppm, bits [15:0] | 0 |
| 0x09 | DRIFT_HIGH | R | drift term, bits [23:16], sign-extended | 0 |
| 0x0A | CODES | R | [13:8] band, [6:0] fine code on the DCO, one of the two codes around the loop filter's output | |
| 0x0B | ENTRY | R | [2:0] entry in use | 0 |

Lock, lost and cause come from atc_lockdet. Lock is declared when four 16-period windows in
a row each have the mean of the phase after QNC within a quarter cycle, and end codes twice
running empty the count. Lost is set by a loss and stays set, with its cause, until STATUS
is written with bit 5 set or a CAL, RUN or STOP is taken; lock is looked for again at once.

| cause | loss |
|---|---|
| 1 | ADC end code twice running, in lock |
| 2 | phase beyond 4 cycles, in lock |
| 3 | loop filter output at a rail with no band left for 16 periods running, in lock |
| 4 | reference watchdog: four divider edges without a reference edge |
| 5 | divider check: four reference edges without a divider edge (eight after a release) |
| 6 | pairing check: a reference period without exactly one divider edge, in lock |

Every cause restarts the FDC (see "Loss of lock and the FDC restart" below).

The refused bit is set by a command that the present state does not take, and by a write
of N that is refused. It is cleared by the next command taken. DRIFT holds the drift term
as it was at the last preset or re-centring, without the integrator's live part.

## Commands

| code | name | taken in | action |
|---|---|---|---|
| 1 | CAL | IDLE, ERROR, RUN, LOCK | Clear the error code, open the loop, restart the drift term at 0 and invalidate every entry. In normal mode, copy N into the active entry and calibrate it. In hop mode, calibrate every entry in CALMASK. PV is chosen at the first entry only. Then start the loop at the active entry |
| 2 | RUN | IDLE, ERROR | Clear the error code and start the loop at the active entry from its stored codes, without calibration, after the count on RUN (below) |
| 3 | HOP | RUN, LOCK, hop mode only | Move the running loop to the entry in CMD[6:4] |
| 4 | STOP | IDLE, ERROR, RUN, LOCK | Clear the error code, open the loop and return to IDLE |

A command written during BIAS waits until the bias has settled. A command that arrives
while calibration or a preset is in progress waits for the next state that takes it. A
command is not taken at an edge where N is written, but at the next one, so a CAL still
pending when N is written calibrates the new N.

## N and the point in use

N is the point that a CAL in normal mode calibrates. It takes a bus write only while the
loop is open, in BIAS, IDLE and ERROR. At every preset (after a CAL, a RUN or a hop) N is
loaded with the Nint and alpha of the entry in use, so while the loop runs, N reads the
point the divider runs on. This holds in hop mode too, where the points come from the table.

A write of N in any other state, RUN and LOCK included, is refused in normal and hop mode
alike:

- N keeps the point in use, and the loop runs on undisturbed.
- STATUS[8] (refused) is set until the next command is taken.
- ERROR reads code 15 with the entry in use, unless it already holds another code.

We refuse the write rather than take it as a hop, because a hop presets an entry that was
calibrated at its point (band, fine code, KDCO and gains), and a bare N carries none of
these. Taken as a hop from the codes in use, N = 20 to 21 at 5.0 GHz would preset 250 MHz
off, four times the 62 MHz error a hop is sized to close in 1 us, and the output would run
off frequency until the loop or a restart one band over caught up. Taking it as a
calibration would open the loop unasked.

To move the loop, software stops it, writes N and issues CAL in normal mode, or issues HOP
to a calibrated entry in hop mode. Note that RUN in normal mode starts the active entry at
its own stored point, and N then reads that point, not a value written before the RUN.

## DVFS table

Eight entries sit at 0x40 + 8 j + w (j = 0..7). Words 6 and 7 of each entry read zero.

| word | bits | content |
|---|---|---|
| 0 | [15] valid, [14] settled, [12:8] Nint, [7:0] alpha | point of the entry |
| 1 | [13:8] band, [6:0] fine code | DCO codes |
| 2 | [15:0] | KDCO in kHz per fine LSB |
| 3 | [15:8] Kp, [7:0] Ki | loop gains (3 and 6 fraction bits) |
| 4 | [15:0] | drift stamp in ppm, bits [15:0] |
| 5 | [7:0] | drift stamp, bits [23:16] (reads sign-extended) |

Calibration writes words 1 to 5 and sets valid. It clears settled, because its fine code
is the search's preset (32), not a settled code. The first lock at an entry writes the
settled codes back and sets settled. From then on, each write-back (at lock after a hop,
and before leaving the entry) stores the codes with the drift term of that moment as the
stamp. PV is not part of an entry, so no hop and no table write can change it.

Software may write an entry directly, for example to start the loop from known codes
(the loop benches do so with RUN). Such an entry needs valid, a nonzero KDCO, nonzero Kp
and Ki, and settled if its codes are settled ones. After a reset PV reads 0 until a CAL
chooses it, so an entry written back after a reset and started with RUN before any CAL
fails with error 14, the loop open, wherever calibration would choose another PV (PV 1 at
tt and PV 3 at ss in the README's "Blocks" table).

## Sequencer states

| code | state | divider | PRE | FDC |
|---|---|---|---|---|
| 0 | BIAS, counting BIAS_CYCLES after reset (1024, 4.1 us) | held | high | off |
| 1 | IDLE | held | high | off |
| 2 | CAL, next entry and its N check | held | high | off |
| 3 | SEARCH, band search at D_SEARCH on the search codes | running | high | off |
| 4 | GAIN, gain normalisation | held | high | off |
| 5 | PRESET, entry check and drift conversion started | held, or running in a hop | | |
| 6 | CONVERT, code change from the drift | as above | | |
| 7 | ADJUST, band steps until the fine code lies within 4..60 | as above | | |
| 8 | HOLD, preset codes on the DCO for HOLD_CYCLES | held | high | off |
| 9 | RUN, loop closed | running | low after the first divider edge | on |
| 10 | LOCK | running | low | on |
| 11 | SNAP, drift now and write-back | running | low | on |
| 12 | RECENTRE, drift of a band step | running | low | on |
| 13 | APPLY, hop codes taken | running | low | on |
| 14 | RERUN, FDC restart after a loss or a watchdog, RERUN_CYCLES (4) | held | high | off |
| 15 | ERROR | held | high | off |
| 24 | COUNT, the count on RUN at the entry's preset | running at 16 | high | off |
| 25 | VERIFY, the count at the moved preset | running at 16 | high | off |

The state has five bits. Bits 3:0 read at STATUS[3:0] and bit 4 at STATUS[10], so
software that reads only STATUS[3:0] takes COUNT for HOLD and VERIFY for RUN.

The divider is released on the reference edge that ends HOLD, and the FDC starts at the
first divider edge after it. In RUN the sequencer takes lock only after lock has held for
LOCK_CYCLES (64) reference cycles since the last preset, because a hop leaves the lock
detector's own count running.

In LOCK the filter re-centres the band by BANDSTEP once the write-back is done. In RUN,
out of lock, a loop filter output held beyond 0..64 for 16 reference cycles restarts the
loop one band over, from the fine base with the phase and integrator cleared; this closes a
hop whose preset lies beyond half the fine bank. Only periods whose ADC sample lay inside
its window, with no watchdog report, count towards the 16; the others hold the count.

While the ADC reads end codes twice running, the filter's phase accumulator and
integrator hold. A lone end code is counted, because VC carries its excess into the next
sample.

## Count on RUN

RUN presets the active entry as a hop would, with its fine code moved by the drift term
and band steps of BANDSTEP into 4..60. Before the loop closes, the oscillator is counted
at that preset. The divider runs at D = 16 with PRE high for one window of 256 reference
cycles (1.02 us), timed and crossed into the reference domain as band search's windows
are. The offset is the oscillator cycles counted less the target's 256 N, and one count is
16 cycles (15.6 MHz, 2600 ppm at 6.0 GHz and 3900 ppm at 4.0 GHz).

- An offset of one count or less leaves the preset and the drift term as they are, and
  the loop closes (HOLD, then RUN).
- A larger offset is added to the drift term as offset · 10^6 / (256 N) ppm. The preset is
  then made again from the new drift term, so the band moves by BANDSTEP in one pass and
  the fine code lands within 4..60. One more window (VERIFY) counts the moved preset.
  Within 63 cycles (61.5 MHz, the hop row's preset allowance) the loop closes. The drift
  term keeps the count's offset, so every later hop presets from it and never counts.

From RUN to FDC on takes about 330 reference cycles with one count and 710 with two.
BANDSTEP = 0 turns the count off, since the band could not move. Hops and CAL never
count. A count fails with a code and leaves the loop open:

| code | cause |
|---|---|
| 3 | no divider edges in the window |
| 13 | the reference lost during the window (search watchdog, below) |
| 14 | the verify count is off by more than 63 cycles, the moved preset needs a band beyond 0..63, or a drift correction beyond 4095 codes |

After error 14 the drift term holds the first count's offset.

## Loss of lock and the FDC restart

Every loss of lock restarts the FDC: the three causes judged in lock (end codes, phase,
rail), the pairing check and both watchdogs. The restart keeps the band, the fine code and
the integrator, so the frequency is held while the FDC starts again from VMID.

Three checks watch the clocks while the loop is closed, and the first also watches every
count window with the FDC off.

- The reference watchdog runs on DIV. Armed while the FDC is on and reset with the
  divider, it counts divider edges since the last reference edge seen through a two-flop
  synchroniser, and fires at four. It holds the divider in reset, raises PRE and clears
  LOCK at once, without a reference clock. The shortest moduli in lock take longer than a
  reference period, so a phase-detector wrap never fires it.
- The same watchdog is armed with a limit of six divider edges while a count window of
  band search or of the count on RUN is armed, open or waiting for its count. The fastest
  code that band search counts is PV 3 at band 4 (fine 32) at ff, 15.7 GHz on the dco
  bench, which gives 3.9 divider edges a reference period at D = 16. Six allow five edges
  a period with one edge of synchroniser slip, up to 20 GHz (row search_probe). A report ends the search or the count with error 13,
  writes no entry, PV or BANDSTEP, and sets lost with cause 4. At the slowest window that
  measures KDCO (4.0 GHz at D = 16, one divider edge a reference period) a gap of seven
  reference periods or more is always reported. A shorter gap there is not seen and adds
  one count a missing period to the window. Between windows the divider runs on
  codes that may be no probe's, and the watchdog is not armed.
- The divider check runs on the reference clock. With the loop closed and the divider
  released, it fires after four reference edges in a row without a divider edge (eight
  after a release, since the first divider edge comes Nint + 6 cycles late).
- The pairing check (atc_pairing) counts divider edges in each reference period, in lock.
  The divider counts its own edges in three Gray bits while the FDC is on, and each
  reference edge reads the count against the one it read at the edge before. In lock the divider edge falls at least
  150 ps after a reference edge and its flops have settled about a nanosecond before the
  next, so the count is read with no synchroniser, like the comparator latches, and the
  decision is made at the very edge that would take the sample. Any count but one flags the
  period: a missing reference edge gives two or more (up to five for a gap of three edges
  returning late, hence three bits), and an extra edge gives none, either at the extra edge
  itself when it comes before DIV or at the next edge when it comes after DIV. The level of
  DIV is never sampled, because the trail at 4.0 GHz reaches 3 ns.

A flagged period's sample is discarded: the filter and the QNC register hold at that edge,
and lock falls with cause 6. The sample taken without its reference edge is never
integrated, so one missing edge is not slewed as a phase step. The same hold applies from
the first reference edge back after the reference watchdog has fired, although its report
reaches the sequencer only on the second edge back.

A loss judged in lock, or either watchdog's report, clears LOCK, sets lost with its cause,
and sends the sequencer through the FDC-on path again once it is in RUN or LOCK (a
conversion or a hop under way ends first): RERUN holds the divider and PRE for four
reference edges and releases the divider on a reference edge, and the FDC starts at the
first divider edge. Band, fine code and integrator are kept and the phase accumulator is
cleared, so a returning reference meets VC at VMID and the oscillator at its codes. While
the filter holds, the QNC register takes each sample's estimate, so its first difference
after the restart is taken between two samples of the new start and not against one from
before the loss. A stopped oscillator repeats the restart until it runs again.

A restart that has not reached lock RECOVER_CYCLES reference cycles after it counts as
failed, and the FDC restarts again. Restarts by the watchdogs in between do not reset that
count. After RESTART_LIMIT failed restarts the sequencer opens the loop and runs band
search for the entry in use at the PV in use, then gain normalisation, writes the entry
(valid, not settled) and presets and runs it as after a calibration. The drift term and
the other entries are kept. If that search or its gain normalisation fails, error 11 is
set (a reference lost during the search gives error 13, as in any search). If the loop
then fails RESTART_LIMIT restarts again, error 12 is set. Both open the loop. Lock clears
the count, and so do CAL, RUN, STOP and a hop's preset. During the search STATUS reads
SEARCH and then the states of a preset.

| constant | value | rule |
|---|---|---|
| RERUN_CYCLES | 4 | reference edges the divider is held in a restart |
| RECOVER_CYCLES | 512 | reference cycles a restart has to reach lock before it counts as failed |
| RESTART_LIMIT | 2 | failed restarts before band search of the entry in use |
| RAIL_CYCLES | 16 | periods running in lock at a rail with no band left before loss by the rail (atc_lockdet) |

RECOVER_CYCLES is 512 because a restart from the kept codes reached lock 70 periods after
the loss in every case of the logic bench, against 256 allowed, and because three windows
of 512 end before the acquisition time-out (2048), which must not come first. RESTART_LIMIT
is 2 because one more clock fault during a relock should clear by itself, while a second
failure from the same codes means the codes no longer reach the point (the oscillator has
moved by more than the fine bank), which only a search mends. After a loss the loop is
therefore locked again, or open with error 11 or 12, within six windows of 512 reference
cycles and one band search.

## Acquisition time-out

In RUN, ACQUIRE_CYCLES (2048, 8.2 us) reference cycles without lock since the last preset
set error code 10 with the entry in use, and the loop stays closed. Lock resets the count.
The code is raised once for each acquisition, over no code, over code 15, or over an
earlier 10, so a hop that fails to lock names its own entry. It stays through a later lock
until CAL, RUN or STOP clears it, and the next acquisition can then raise it again. A STOP
also restarts the count, because the write-back keeps the loop closed for a few cycles
after it.

## Error codes

| code | cause |
|---|---|
| 0 | none |
| 1 | band search: target above every band |
| 2 | band search: target below every band |
| 3 | band search or the count on RUN: no divider edges in a count window |
| 4 | band search: KDCO not positive, or a band step not within 1..126 fine LSBs |
| 5 | N outside 16.0..24.0, or Nint ± 6 outside the divider's 8..31 (Nint outside 14..25) |
| 6 | gain normalisation: KDCO zero or a gain beyond 255 |
| 7 | entry not valid, or its KDCO zero |
| 8 | preset needs a band beyond 0..63, a band step while BANDSTEP is 0, or a drift correction beyond 4095 codes |
| 9 | entry's Kp or Ki zero, which would run the loop open |
| 10 | acquisition time-out; the loop stays closed (see above) |
| 11 | loss not recovered: band search of the entry in use after RESTART_LIMIT failed restarts failed, or its gain normalisation did |
| 12 | loss not recovered: no lock after that band search and RESTART_LIMIT more restarts |
| 13 | reference lost during a count window of band search or of the count on RUN |
| 14 | count on RUN: the verify count is off by more than 63 cycles (61.5 MHz), the moved preset needs a band beyond 0..63, or a drift correction beyond 4095 codes |
| 15 | N written while the loop was not open; the write is refused and the loop runs on (see N and the point in use) |

Every error but 10 and 15 opens the loop (divider held, PRE high, FDC off), so the output
never runs at a wrong frequency and lock is never reported. ERROR[6:4] names the entry being
calibrated or preset, or for codes 10 and 15 the entry in use. STOP, CAL or RUN leaves the
error state. Each of them clears the code and its entry wherever it is taken, so CAL and
STOP clear them from RUN and LOCK too. No other event clears a code.

## Hops and the drift term

A hop first takes the drift term now: the drift at the last preset plus the integrator's
offset in ppm, ppm = code · KDCO · 1024 / (256 N). The entry being left is written back
if the loop is locked. The preset of entry j is then its fine code plus

  Δcode = (ppm_now − stamp_j) · 256 N_j / (1024 · KDCO_j),

with KDCO in kHz and 256 N = 256 Nint + alpha, which is (ppm_now − stamp_j) · f_new /
KDCO_new with f = N · 250 MHz. Band steps of BANDSTEP fine LSBs bring the fine code
within 4..60. The filter takes the new codes, Kp and Ki at one reference edge and clears
its integrator. The divider takes the new Nint and alpha at the first divider edge after
that edge, and the filter's alpha follows with the first sample of the new modulus.

In lock, the filter re-centres when its preset plus integrator comes within 4 LSBs of a
rail: the band steps away from the rail and the integrator's whole LSBs move into the
preset less one band step, so the frequency stays put. The LSBs moved are added to the
drift term in ppm with the KDCO of the point in use. Re-centring is off before lock,
because the integrator then holds the preset's own error. For the same reason, the
integrator at the first lock of an entry that is not settled is taken as that entry's
calibration residual and not as drift.
