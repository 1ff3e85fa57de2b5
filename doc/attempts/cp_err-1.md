# cp_err, attempt 1

What changed: first cut of atc_cp. Long lvt current sources (200 nm, 40 fins) whose wide
cascodes act as the UP and DN switches, gates moved between a cascode bias and the rail;
bias from atc_bias at ICP = 20.

Figure: Icp error over VC = 0.14–0.50 V of 4.3 % at tt and 14.1 % at ss (limit 2 %);
up/down mismatch 3.8 % at the middle at tt.

Run: `signoff sim signoff/pll.toml cp --corner tt` and `--corner ss`, transistors.
