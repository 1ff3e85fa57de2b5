# cp_err, attempt 2

What changed: the cascode bias of both paths was moved to give the current sources more
drain voltage at the ends of the VC trajectory.

Figure: Icp error 3.6 % at tt (limit 2 %), but k fell to 0.73 and the up/down mismatch rose
to 19 %, so the change was not kept.

Run: `signoff sim signoff/pll.toml cp --corner tt`, transistors.

Analysis: two stacked devices need about 0.2 V to stay within 2 %, while the trajectory
leaves 0.14 V at the bottom and 0.165 V at the top at ss. A regulated (gain-boosted)
cascode, or a narrower VC trajectory under DR-1, is the next step
(doc/notes/fdc-cp-linearity.md).
