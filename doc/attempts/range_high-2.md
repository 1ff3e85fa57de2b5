# range_high (and range_low, band_overlap, fine_step at ss and ff), attempt 2

What changed: atc_dco gained a PVT bank PV[1:0] of two gate-switched legs a stage (13 and
25 fins at Lmin beside a 21-fin main stage at 2x Lmin), lost its fixed pads, and got a
128-fin header and 5 % larger bank capacitors (doc/notes/dco-pvt-legs.md). The dco bench
probes bands 4 and 59 at every PV setting, keeps the one that centres 4.0 to 6.0 GHz best,
and measures the 64 bands of that setting only. fmin and fmax are taken over bands 4 to
59, the window that calibration may use.

Figure (transistor schematic, ideal passives, estimated wire loads):

| corner | PV | fmin, bands 4-59 | fmax, bands 4-59 | least overlap | fine step at 6 GHz | spare less drift |
|---|---|---|---|---|---|---|
| tt | 1 | 3.062 GHz | 7.904 GHz | 13.4 % | 2.32 MHz | 14.5 % |
| ss | 3 | 3.135 GHz | 7.656 GHz | 12.9 % | 2.22 MHz | 15.2 % |
| ff | 0 | 3.097 GHz | 8.229 GHz | 13.4 % | 2.39 MHz | 7.8 % |

Every row is met at the three corners. Over all 64 bands the chosen setting spans 2.93 to
8.89 GHz at tt, 3.01 to 8.51 GHz at ss and 2.96 to 9.31 GHz at ff.

Run: `signoff sim signoff/pll.toml dco --corner tt` (and ss, ff).
