# Logic: a stale QNC register kicked the fine code to the rail after each restart

With every loss restarting the FDC, the logic bench's short reference gaps and runt edges
at 4.0 GHz on the ff plant ended with the fine code at 64 for one period in 3 of 14
disturbances, although the settled code sat at 57 and undisturbed lock never went past 61
in 512 periods.

Cause: the QNC register holds the last estimate while the filter holds, so it kept the
estimate of the last sample before the loss. The first sample after the restart was
differenced against it, and the phase after QNC took a step of up to 3/4 cycle (seen: -0.5
cycle, from an estimate of -1/4 before the loss against +1/4 after). At ff 4.0 GHz the
proportional path turns half a cycle into about 7 codes.

Fix: while the filter holds for a restart, atc_qnc takes each sample's estimate as its
last one, so its first difference after the restart is between two samples of the new
start. The model's twin (model/logic.py) does the same, and the RTL twin test and
filter_tb check it against the RTL. With the fix the ff cases reached no rail in 14
disturbances at either point, and the twin replays of the drift and hop cases still agree
in every period (RTL in Icarus around the loop model fed by each corner's block benches,
`make -C tb logic`).
