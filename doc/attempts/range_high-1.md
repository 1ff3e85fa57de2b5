# range_high (and range_low, band_overlap, fine_step at ss and ff), attempt 1

What changed: nothing beyond the first cut of atc_dco (three-inverter ring, l = 40 nm,
48 fins a stage, 64 binary-weighted coarse bands, 64 fine units). Faster device flavours
for the ring were tried in scratch runs of band 0 at ss.

Figure: at tt the range is 3.054–7.702 GHz with 14.6 % least overlap and a fine step of
2.03 MHz at 6 GHz. At ss band 0 reaches only 4.97 GHz (limit: at least 6.0 GHz) and the
fine step near 6 GHz would be about 3.5 MHz (limit 2.8 MHz); at ff band 63 bottoms out at
5.17 GHz (limit: at most 4.0 GHz). lvt and slvt rings gave ss/tt speed ratios of 0.662 and
0.674 against 0.645 for rvt.

Run: bench/dco.py's sweep on ss and ff headers made from the limits file, outside
sign-off (partial: 61 of 132 points at ss); `signoff sim signoff/pll.toml dco --corner tt`.

Analysis: the ring's own speed spreads by about 2.6 from ff to ss, against about 1.7 that
64 bands with the required overlap and fine step can cover. A capacitance-tracking starve
current, a regulated ring supply or a seventh coarse bit is needed
(doc/notes/dco-corner-spread.md).
