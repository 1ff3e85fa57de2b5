import json
import os
import sys
import time
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.append(str(ROOT))

from bench import signoff_env  # noqa: E402

CASES = ["cold_start_4.0ghz", "cold_start_5.0ghz", "cold_start_6.0ghz", "alpha_plus_0.45", "alpha_minus_0.45",
         "calibration_fails_slow_oscillator", "calibration_fails_dead_oscillator", "n_out_of_range_25.00",
         "n_out_of_range_15.75", "loss_of_lock_and_recovery", "drift_recentring", "two_hops_each_way",
         "hop_nint_timing", "hop_after_drift", "hop_preset_allowance"]
CASES += ["time_to_lock_4.0ghz", "reference_lost_4.0ghz", "time_to_lock_6.0ghz", "reference_lost_6.0ghz",
          "oscillator_stopped", "hop_room_0.9_of_error", "acquisition_never_settles", "error_4_reversed_fine_bank",
          "error_6_fine_bank_40x", "error_7_entry_not_calibrated", "error_8_preset_beyond_band_63",
          "error_9_zero_gain_word"]


def summary(results):
    """Case lines and totals; a case that never reported counts as one failure."""
    found = {row["name"]: row for row in results}
    lines, failures = [], 0
    for name in CASES + [name for name in found if name not in CASES]:
        row = found.get(name)
        if row is None:
            failures += 1
            lines.append(f"# case {name}: MISS, did not run to its end")
            continue
        failures += row["failures"]
        verdict = "PASS" if row["failures"] == 0 else "MISS"
        lines.append(f"# case {name}: {verdict}, {row['checks'] - row['failures']} of {row['checks']} checks; "
                     + "; ".join(row["figures"]))
        for what in row["missed"]:
            lines.append(f"#   missed: {what}")
    return lines, len(CASES), failures


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: logic_run.py BUILD_DIR")
    build = Path(argv[0]).resolve()
    build.mkdir(parents=True, exist_ok=True)
    results = build / "logic_results.json"
    results.unlink(missing_ok=True)
    began = time.time()
    sources = sorted((ROOT / "rtl").glob("atc_*.sv")) + [HERE / "logic_top.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="logic_top", build_dir=build, build_args=["-g2012"],
                 always=True, log_file=build / "build.log")
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(hdl_toplevel="logic_top", test_module="logic_bench", build_dir=build, test_dir=build,
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": path, "COCOTB_LOG_LEVEL": "WARNING",
                           **({"PLANT": os.environ["PLANT"]} if "PLANT" in os.environ else {})},
                log_file=build / "sim.log", test_filter=os.environ.get("LOGIC_TESTS"))
    rows = json.loads(results.read_text()) if results.is_file() else []
    lines, cases, failures = summary(rows)
    print("# RTL atc_ctrl in Icarus through its register bus, closed around the loop model's blocks fed by "
          "the tt block benches (tests/cases/plant_tt.json)")
    for line in lines:
        print(line)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"minutes = {(time.time() - began) / 60:.2f}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main(sys.argv[1:])
