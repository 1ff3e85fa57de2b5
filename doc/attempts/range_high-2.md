# range_high (and range_low, band_overlap, fine_step at ss and ff), attempt 2

What changed: atc_dco gained a PVT bank PV[1:0] of two gate-switched legs a stage (10 and
25 fins at Lmin beside a 21-fin main stage at 2x Lmin), lost its fixed pads, and got a
128-fin header and 5 % larger bank capacitors (doc/notes/dco-pvt-legs.md). The dco bench
probes bands 4 and 59 at every PV setting, keeps the one that centres 4.0 to 6.0 GHz best,
and measures the 64 bands of that setting only. fmin and fmax are taken over bands 4 to
59, the window that calibration may use.

Figure (transistor schematic, ideal passives, estimated wire loads):

| corner | PV | fmin, bands 4-59 | fmax, bands 4-59 | least overlap | fine step at 6 GHz | spare less drift |
|---|---|---|---|---|---|---|
| tt | 1 | 2.801 GHz | 7.434 GHz | 13.1 % | 2.56 MHz | 7.2 % |
| ss | 3 | 3.013 GHz | 7.481 GHz | 12.8 % | 2.30 MHz | 12.1 % |
| ff | 0 | 3.101 GHz | 8.256 GHz | 13.3 % | 2.43 MHz | 7.7 % |

Every row is met at the three corners. Over all 64 bands the chosen setting spans 2.68 to
8.41 GHz at tt, 2.89 to 8.34 GHz at ss and 2.97 to 9.34 GHz at ff. Both crossings are in
doc/notes/dco-crossings.md.

Run: `signoff sim signoff/pll.toml dco --corner tt` (and ss, ff).
