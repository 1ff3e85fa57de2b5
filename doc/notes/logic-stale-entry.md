# Logic: a stale entry on RUN, and a watched band search

A table entry carries the codes of its point and a stamp of the drift term at the time it
was written. A hop presets the new entry's fine code from the drift term, so a table stays
valid as long as the loop runs and the drift term follows the oscillator. After a STOP it
does not. A table calibrated at 125 °C, stopped and cooled to −40 °C, ran RUN at 6.0 GHz
on the ss plant at +119 000 ppm for 2560 periods with end codes throughout, and raised
error 10 with the loop closed (DR-41). RUN now counts the oscillator at the preset before
it closes the loop, and band search is watched for a lost reference (DR-45, DR-57).

## Count on RUN

RUN makes the preset as before: the entry's codes, the drift correction and band steps
into 4..60. The divider is then released at band search's modulus (D = 16) with PRE high,
and band search's counter counts it over one window of 256 reference cycles (1.02 µs),
with the same arm handshake and crossing as its own windows. The sequencer takes the
offset as the cycles counted less the target's 256 N. One count is 16 cycles, 15.6 MHz.

- An offset of one count or less closes the loop at the preset as it stands.
- A larger offset is converted to ppm of the target and added to the drift term. The
  sequencer makes the preset again from the new drift term, so the band moves by BANDSTEP
  in one pass (DR-53), and a second window counts the moved preset. Within 63 cycles
  (61.5 MHz) the loop closes, and otherwise it stops with error 14.

The drift term keeps the offset, so the hops that follow preset every entry from it and
never count. The states are COUNT (24) and VERIFY (25), with state bit 4 in STATUS[10].

## Search watchdog

The reference watchdog on DIV is armed with a limit of six divider edges while a count
window of band search or of the count on RUN is armed, open or waiting for its count. A
report holds the divider as in lock. When the reference returns, the sequencer ends the
search or the count with error 13 and aborts band search's counter, so no KDCO, band, PV
or band step is written, and STATUS shows lost with cause 4.

## Choices

- **Count on RUN only.** A 2^14-cycle window on every hop would take 65.5 µs against the
  hop row's 1 µs (DR-53). In lock the drift term already tracks the oscillator, and CAL
  has just counted, so only RUN needs it.
- **256 cycles.** One count is 2600 ppm at 6.0 GHz and 3900 ppm at 4.0 GHz, 15.6 MHz
  either way. The preset lands within 42 MHz on every plant, inside the fine bank, and the
  loop closes the rest. Two windows and the conversions take about 710
  reference cycles (2.8 µs) from RUN to FDC on.
- **The offset into the drift term, then the same preset path.** The count measures a
  fractional frequency, which is what the drift term holds (DR-16), so the band and fine
  code come from the tested conversion and band steps of a hop, and the hops after it are
  right with no further step.
- **No move within one count.** The count cannot resolve less, and adding its rounding
  to a good drift term would move every later hop by up to 15.6 MHz.
- **The verify at 61.5 MHz.** That is the hop row's preset allowance, the error the loop
  is sized to close from a preset. The count's rounding and the band steps left at most
  42 MHz on the plants, so the verify fails on a wrong band step or entry, not on those.
- **BANDSTEP = 0 turns the count off.** The band could not move, and the loop benches
  (bench/cosim) start with RUN and BANDSTEP 0, so their decks are unchanged.
- **Six edges at D = 16, not the probes at D = 31.** The fastest code band search counts
  is PV 3 at band 4 (fine 32) at ff, 15.68 GHz, 3.92 divider edges a reference period at
  D = 16. Six edges leave five a period and one edge of synchroniser slip, up to 20 GHz,
  27 % above it. D = 31 would halve the resolution of every count (KDCO from 7.6 to
  14.8 kHz a count) and the divider's rate, so a gap would show half the edges and a
  10-period gap at 4.0 GHz would go unseen.
- **Armed only in a window.** At the start of a search the divider runs for two
  reference cycles on the sequencer's codes before the probe codes reach the DCO, and a
  gap between windows spoils no count.
- **A three-bit Gray count of the reference.** With two bits, a probe whose divider edge
  comes every fourth reference edge sees the count standing still and fires. The slowest
  probe, PV 0 at band 59 at ss (1.08 GHz), is 3.7 reference periods a divider edge. Three
  bits move the alias to eight periods a divider edge, 0.5 GHz at D = 16.

## Measured

Logic bench (`tb/logic_run.py`, RTL in Icarus around each corner's plant), run on this
branch after its merge of main, on the plants made from the clean CI run on 521426d. The
speeds follow the plants' drift model: speed 1 is −40 °C, and 125 °C is slower by the
corner's drift of a fixed code (12.6, 16.7 and 21.3 %).

| case | figure | ss | tt | ff |
|---|---|---|---|---|
| stale_entry_cooled | frequency at the entry's preset | +12.6 % | +16.7 % | +21.3 % |
| | RUN to FDC on, periods (limit 1024) | 711 | 715 | 714 |
| | band, entry to preset | 8 to 13 | 19 to 28 | 8 to 16 |
| | preset error | −12.4 MHz | −34.8 MHz | −7.9 MHz |
| | FDC on to lock, periods (limit 512) | 143 | 175 | 127 |
| | DRIFT against the oscillator, ppm | 125 000 / 126 056 | 166 667 / 167 353 | 213 542 / 213 330 |
| | hop to 4.0 GHz, settling (limit 1 µs) | 0.940 µs | 0.792 µs | 0.696 µs |
| stale_entry_heated | frequency at the entry's preset | −11.2 % | −14.3 % | −17.6 % |
| | RUN to FDC on, periods | 712 | 713 | 714 |
| | band, entry to preset | 13 to 7 | 12 to 5 | 16 to 8 |
| | preset error | +27.3 MHz | +41.6 MHz | −2.5 MHz |
| | FDC on to lock, periods | 159 | 158 | 62 |
| | DRIFT against the oscillator, ppm | −110 374 / −111 945 | −139 869 / −143 361 | −179 284 / −175 418 |
| | hop to 4.0 GHz, settling | 0.748 µs | 0.736 µs | 0.704 µs |
| search_reference_gap | report after the first missing edge, periods | 8.00 | 7.62 | 7.37 |
| | error code, STATUS | 13, 0x022f | 13, 0x022f | 13, 0x022f |
| CPU seconds of the three cases | | 26.8 | 29.6 | 29.5 |

Every check passes on every plant. The preset errors stay within the verify's 61.5 MHz.
The largest, +41.6 MHz at tt, holds the count's rounding (up to 15.6 MHz) and the band
steps taken at BANDSTEP against the plant's own steps over five to nine bands; we have not
separated the two. The hop to 4.0 GHz presets an entry that never locked (fine 32 from the
search, up to half a band off) and lands up to 68 MHz off at tt, which the loop closes in
0.79 µs. The gap case stops the reference for ten periods in the fine-16 window at
4.0 GHz, the slowest divider of the windows that measure KDCO.

The same cooled case on the RTL of main (without the count) reproduces DR-41 on the ss
plant: the preset 755.6 MHz fast, no lock, +119 029 ppm over the last 64 periods, DRIFT 0,
and the hop to 4.0 GHz never settles (7 of 11 checks missed).

The whole bench runs 34 cases a plant. On this machine, with two runs sharing it, its CPU
time went from 7.6 CPU-minutes (81 cases, main before the merge) to 10.9 CPU-minutes (102
cases); the three cases here take 1.43 of them, and the count adds about 330 to 710
reference cycles to every RUN of the other cases.

The dco bench now prints the fastest code band search counts (`fastest_probe_ghz`,
`signoff sim signoff/pll.toml dco --corner CORNER` on this branch, transistor schematic):

| corner | fastest probe | code | divider edges a reference period at D = 16 |
|---|---|---|---|
| tt | 10.79 GHz | PV 3, band 4 | 2.70 |
| ss | 8.21 GHz | PV 3, band 0 | 2.05 |
| ff | 15.68 GHz | PV 3, band 4 | 3.92 |

At ss the chosen PV's band 0 is the fastest, so the figure takes it as well as band 4 of
every PV. The row search_probe holds it at 20 GHz or less.

The unit benches cover the same ground at the block level: tb/watchdog_tb.sv (no report
at 3.9 and 5 edges a period or at four reference periods a divider edge, a report after 6
to 9 divider edges in a 10-period gap), tb/bandsearch_tb.sv (a window of 2^8 cycles, a
held divider, aborts), tb/seq_tb.sv (no move, a move and its verify, a wrong BANDSTEP,
band 64, no edges, a lost reference in the count and in the search, BANDSTEP 0) and
tb/ctrl_tb.sv (a 5 % faster oscillator on RUN through the whole atc_ctrl, and a gap in
the fine-16 window).

## Failures on the way

- **The watchdog fired at the start of a search.** Armed from the divider's release, it
  reported error 13 in error_6_fine_bank_40x on the ff plant instead of error 6: the first
  two cycles ran on band 0, fine 0 at the wide bank's 37 GHz. Cause: the probe codes
  reach the DCO two cycles after the divider is released. Fix: armed only from a window's
  arming, when the codes have settled for four cycles.
- **The model twin disagreed after a RUN.** In hop_preset_allowance on tt, 102 of 335
  periods. Cause: the bench cleared the twin's log at the end of the count, as after a
  search, while atc_qnc keeps its last sample across an open loop. Fix: the log runs on
  through the count, where the filter is open and the twin stays in step.
- **Two Gray bits alias.** A unit bench on a copy with two bits fired at 16 ns a divider
  edge. Fix: three bits.

## Open

- A gap shorter than seven periods in a 4.0 GHz window is not seen. It adds one count a
  missing period to a 2^14-cycle window, up to 5 % of KDCO at 4.0 GHz.
- Software that reads only STATUS[3:0] takes COUNT for HOLD and VERIFY for RUN.
- After error 14 the drift term keeps the first count's offset.
