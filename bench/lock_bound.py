"""The lock detector's bound from the loop model: the 16-period mean of the phase after QNC
over seeded comparator-offset draws at a given FDC gain, and the slowest cold-start lock.

    python3 bench/lock_bound.py PLANT_JSON K [DRAWS]
"""
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import plant  # noqa: E402
from bench import signoff_env  # noqa: E402
from model import lock_bound, logic  # noqa: E402

SIGMAS = 5


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: lock_bound.py PLANT_JSON K [DRAWS]")
    began = time.time()
    params = plant.load(argv[0])
    k = float(argv[1])
    draws = lock_bound.offset_draws(int(argv[2]) if len(argv) == 3 else lock_bound.DRAWS)
    corner = lock_bound.at_gain(plant.corner_of(params), k)
    print(f"# loop model on {argv[0]} ({params['corner']} block benches) with k = {k} at every Nint, "
          f"{len(draws)} comparator-offset draws of sigma {lock_bound.OFFSET_SIGMA_V * 1e3:.2f} mV "
          f"(seed {lock_bound.DRAW_SEED}), N = {lock_bound.N_VALUES}, noise-free, {lock_bound.PERIODS} periods "
          f"after {lock_bound.WARM_UP}")
    worst = lock_bound.mean_sigma_study(corner, draws)
    index = lock_bound.percentile_draw(worst)
    sigma = worst[index]
    chosen = logic.LOCK_BOUND
    print(f"# 16-period mean of the phase after QNC, rms over the draws: median {np.median(worst):.2f}, "
          f"largest {worst.max():.2f} (1/256 cycle)")
    print(f"mean_sigma_p{lock_bound.PERCENTILE} = {sigma:.3f}")
    print(f"draw = {index}")
    print(f"bound_{SIGMAS}_sigma = {int(math.ceil(SIGMAS * sigma))}")
    print(f"bound = {chosen}")
    print(f"bound_sigmas = {chosen / sigma:.2f}")
    drawn = lock_bound.with_offsets(corner, draws[index])
    slowest = lock_bound.slowest_lock(drawn, chosen)
    print(f"# cold starts at N = 16.45 and 16.55, 16 start phases, presets -2/0/+2 codes, bound {chosen}, "
          f"the {lock_bound.PERCENTILE}th-percentile draw")
    print(f"slowest_lock_periods = {'never' if slowest is None else slowest}")
    print(f"minutes = {(time.time() - began) / 60:.2f}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main(sys.argv[1:])
