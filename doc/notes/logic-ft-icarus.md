# Logic: the fine-code register costs most of an Icarus run

Closing the loop of atc_ctrl around the loop model needs the chip's count window of 2^14
reference cycles, so one calibration with PV search runs about 300 000 reference cycles.
The first runs took 210 us of wall time a reference cycle with nothing but clk_ref
toggling (100 000 cycles in 21 s, Icarus 13), and a calibration took over a minute.
ctrl_tb needed 36 s although it shortens the window to 2^12.

Cause: atc_filter registered the thermometer word FT one bit at a time, with a loop of
64 non-blocking assignments to bit selects at every clk_ref edge. Icarus schedules each
bit select as its own event. Timed alone, atc_filter took 16 s of the 21 s, and every other
block less than 0.6 s.

Fix: FT is now one vector assignment, all ones at code 64 and otherwise
`~({64{1'b1}} << code_next)`, which sets bit i exactly when i < code_next as before. The
register, its reset and its timing are unchanged. Yosys maps atc_filter alone to 3895
cells against 3900 before, with the same 165 flip-flops. The same 100 000 cycles now take
2.4 s, and a calibration in the cocotb bench about 9 s.

Check: `make -C tb test` passes every unit bench with the new line (filter_tb 69773
checks, ctrl_tb 181901, hop_tb 87, seq_tb 332 among them).
