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
CASES += ["n_written_in_lock", "alpha_written_in_lock", "time_out_cal_time_out", "stop_clears_error"]
CASES += ["stale_entry_cooled", "stale_entry_heated", "search_reference_gap"]
CASES += ["ref_gap_1_4.0ghz", "ref_gap_2_4.0ghz", "ref_gap_3_4.0ghz", "ref_runt_0.50ns_4.0ghz",
          "ref_runt_1.05ns_4.0ghz", "ref_runt_1.50ns_4.0ghz", "ref_runt_2.50ns_4.0ghz", "ref_runt_3.50ns_4.0ghz",
          "ref_gap_1_6.0ghz", "ref_gap_2_6.0ghz", "ref_gap_3_6.0ghz", "ref_runt_0.50ns_6.0ghz",
          "ref_runt_1.05ns_6.0ghz", "ref_runt_1.50ns_6.0ghz", "ref_runt_2.50ns_6.0ghz", "ref_runt_3.50ns_6.0ghz",
          "rail_ripple_at_end_band", "rail_held_at_end_band"]

PLANTS = ("ss", "tt", "ff")

# Cases that fail on a plant and stay in as listed misses (signoff/pending, logic_plants,
# with the cause in doc/notes/logic-plants.md): their failed checks are printed and summed
# in listed_failures, not in failures.
LISTED_MISSES = {
    ("ss", "hop_preset_allowance"),  # the -62 MHz hop settles in 0.88-1.03 us over noise seeds
    ("ss", "reference_lost_4.0ghz"),  # the fine code reaches a rail in 41 periods over the returns
    ("ff", "reference_lost_4.0ghz"),  # the same in 92 periods
}
# At 4.0 GHz on ss the settled code sits 5 codes from a rail and touches it in undisturbed
# lock too (doc/notes/logic-loss-recovery.md).
LISTED_MISSES |= {("ss", name) for name in ("ref_gap_1_4.0ghz", "ref_gap_2_4.0ghz", "ref_gap_3_4.0ghz",
                                            "ref_runt_0.50ns_4.0ghz", "ref_runt_1.05ns_4.0ghz",
                                            "ref_runt_1.50ns_4.0ghz", "ref_runt_2.50ns_4.0ghz",
                                            "ref_runt_3.50ns_4.0ghz")}


def summary(results, plant="tt", listed=None):
    """Case lines and totals on one plant: (lines, cases, failures, listed failures).

    A case that never reported counts as one failure."""
    listed = LISTED_MISSES if listed is None else listed
    found = {row["name"]: row for row in results}
    lines, failures, listed_failures = [], 0, 0
    for name in CASES + [name for name in found if name not in CASES]:
        row = found.get(name)
        missed = 1 if row is None else row["failures"]
        is_listed = (plant, name) in listed
        if is_listed:
            listed_failures += missed
        else:
            failures += missed
        tag = " (listed miss)" if is_listed else ""
        if row is None:
            lines.append(f"# case {name} on {plant}: MISS{tag}, did not run to its end")
            continue
        verdict = "PASS" if row["failures"] == 0 else "MISS"
        lines.append(f"# case {name} on {plant}: {verdict}{tag}, {row['checks'] - row['failures']} of "
                     f"{row['checks']} checks; " + "; ".join(row["figures"]))
        for what in row["missed"]:
            lines.append(f"#   missed: {what}")
        if is_listed and row["failures"] == 0:
            lines.append(f"#   listed as a miss on {plant} but passes: take it off the list")
    return lines, len(CASES), failures, listed_failures


def plant_file(plant):
    return ROOT / "tests" / "cases" / f"plant_{plant}.json"


def main(argv):
    if len(argv) < 1:
        raise SystemExit("usage: logic_run.py BUILD_DIR [PLANT ...]")
    build = Path(argv[0]).resolve()
    plants = argv[1:] or list(PLANTS)
    for plant in plants:
        if plant not in PLANTS or not plant_file(plant).is_file():
            raise SystemExit(f"logic_run: no plant {plant} (tests/cases/plant_{plant}.json)")
    build.mkdir(parents=True, exist_ok=True)
    began = time.time()
    sources = sorted((ROOT / "rtl").glob("atc_*.sv")) + [HERE / "logic_top.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="logic_top", build_dir=build, build_args=["-g2012"],
                 always=True, log_file=build / "build.log")
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    print("# RTL atc_ctrl in Icarus through its register bus, closed around the loop model's blocks fed by "
          "each corner's block benches on the transistor schematics, with the ring's FM, the pump's and the "
          "comparators' noise from fixed seeds")
    cases = failures = listed_failures = 0
    for plant in plants:
        started = time.time()
        results = build / f"logic_results_{plant}.json"
        results.unlink(missing_ok=True)
        runner.test(hdl_toplevel="logic_top", test_module="logic_bench", build_dir=build, test_dir=build,
                    extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": path, "COCOTB_LOG_LEVEL": "WARNING",
                               "PLANT": str(plant_file(plant))},
                    log_file=build / f"sim_{plant}.log", results_xml=f"results_{plant}.xml",
                    test_filter=os.environ.get("LOGIC_TESTS"))
        rows = json.loads(results.read_text()) if results.is_file() else []
        lines, count, missed, listed = summary(rows, plant)
        print(f"# plant {plant} (tests/cases/plant_{plant}.json): {(time.time() - started) / 60:.2f} minutes")
        for line in lines:
            print(line, flush=True)
        cases += count
        failures += missed
        listed_failures += listed
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"listed_failures = {listed_failures}")
    print(f"minutes = {(time.time() - began) / 60:.2f}")
    signoff_env.print_cpu_minutes()


if __name__ == "__main__":
    main(sys.argv[1:])
