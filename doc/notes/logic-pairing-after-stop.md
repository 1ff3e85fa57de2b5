# Logic: the pairing check flagged the divider that STOP had just held

In the logic bench on the tt plant, hop_preset_allowance found the model's filter twin one
code apart from the RTL in one period, on the edge after a STOP issued in lock: the RTL
fine code read 63 where the twin, with the loop open, read the preset 16.

Cause: STOP resets the divider at one reference edge, and the lock detector clears LOCK
only at the next. At that next edge the pairing check was still judging, found no divider
edge since the last one (the held divider had cleared its count), and held the filter for
a restart. A held filter is active, so it drove the PI level instead of the preset for one
period.

Fix: atc_ctrl judges pairing only while LOCK is high and the divider runs (div_rst_n as the
divider sees it, which a reference watchdog report also pulls low). The twin agrees in
every period of the case again.
