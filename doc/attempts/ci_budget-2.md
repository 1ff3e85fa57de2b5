# ci_budget, attempt 2

What changed: the truncation-error tolerance of the closed-loop runs. ngspice cuts trtol
to 1 with XSPICE devices in the deck unless xtrtol is set, and the decks set 7. The cold
settling run on gear takes 10 and lock10 at tt and ss 14, which saved 13.5 % and 10 % on
40 and 12 ns copies with no edge moved by more than 0.72 and 0.39 ps; at 14 the cold
settling run saved 27 % on its copy but the whole run stopped at 136 ns. The warm settling run and
cold lock10 stop above 7, and so does every looser charge tolerance, from the start or
after the power-up (doc/notes/loop-cpu-time.md, "Truncation error and charge tolerance").
This attempt also carries the product's loop, whose settling pair runs about 400 and
140 ns where the single run ran 330 ns.

Figure: the clean-clone CI run took 88.3 minutes and 613 CPU-minutes (limit 75 and 450),
against 93.1 and 618 before with a settling run of 330 ns. The settling pair took 66.8,
61.6 and 87.3 CPU-minutes at tt, ss and ff (84 minutes at ff, limit 45 a bench) and
lock10 58.6, 56.1 and 74.6.

Run: `.ci/run` on a clean clone of commit 7397cb7 with an empty HOME.
