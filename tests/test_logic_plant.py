import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import plant  # noqa: E402

spec = importlib.util.spec_from_file_location("make_plant", ROOT / "tests" / "cases" / "make_plant.py")
make_plant = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plant)


def params(offsets=None, noise=None):
    """A plant whose period grows 1 % a band and 2 % over the fine bank, PV 1 chosen, no noise."""
    period0 = np.array([1 / 8e9 * 1.01 ** band for band in range(64)])
    fast = list(1 / period0)
    slow = list(1 / (period0 * 1.02))
    base4 = 1 / (period0[4] * 1.01)
    base59 = 1 / (period0[59] * 1.01)
    return {
        "generated": "test",
        "corner": "tt",
        "dco": {"pv": 1, "band_fine0_hz": fast, "band_fine64_hz": slow,
                "pv_band4_hz": [0.8 * base4, base4, 1.2 * base4, 1.4 * base4],
                "pv_band59_hz": [0.8 * base59, base59, 1.25 * base59, 1.5 * base59],
                "drift_pct": 10.0, "fine_step_6ghz_hz": 2.5e6},
        "model": {"kdco_hz": {"4e9": 1e6, "5e9": 1.6e6, "6e9": 2.3e6},
                  "band_step_codes": {"4e9": 50.0, "5e9": 50.0, "6e9": 50.0}},
        "pump": {"vc_v": [0.1, 0.5], "up_a": [50e-6, 50e-6], "down_a": [50e-6, 50e-6], "c_int_f": 328e-15,
                 "delta_v": 0.032, "v_low_v": 0.34, "k_of_nint": {"16": 1.0, "20": 1.0, "24": 1.0}},
        "offsets_v": list(np.zeros(19) if offsets is None else offsets),
        "div_delay_s": {"18": 120e-12, "24": 130e-12, "30": 140e-12},
        "noise": noise or {"dco_pn_1mhz_dbc": -400.0, "dco_pn_at_hz": 6e9, "comparator_rms_v": 0.0,
                           "charge_rms_v": 0.0},
    }


# OSCILLATOR

def test_band_ends_and_fine_code():
    dco = plant.Dco(params())
    assert dco.frequency(1, 10, 0) == pytest.approx(8e9 / 1.01 ** 10, rel=1e-12)
    assert dco.frequency(1, 10, 64) == pytest.approx(8e9 / 1.01 ** 10 / 1.02, rel=1e-12)
    # a higher fine code is slower, and half the bank is half the period change
    assert dco.frequency(1, 10, 32) == pytest.approx(8e9 / 1.01 ** 11, rel=1e-12)
    assert dco.kdco(1, 10) > 0


def test_other_pv_meets_its_probes():
    dco = plant.Dco(params())
    assert dco.frequency(2, 4, 32) == pytest.approx(1.2 * dco.frequency(1, 4, 32), rel=1e-9)
    assert dco.frequency(2, 59, 32) == pytest.approx(1.25 * dco.frequency(1, 59, 32), rel=1e-9)
    assert dco.frequency(0, 59, 32) < dco.frequency(1, 59, 32)


def test_fine_for_inverts_the_frequency():
    dco = plant.Dco(params())
    dco.speed = 0.97
    for pv, band, fine in ((1, 20, 10.0), (3, 30, 51.5)):
        assert dco.fine_for(pv, band, dco.frequency(pv, band, fine)) == pytest.approx(fine, abs=1e-6)


def test_expected_band_is_the_nearest_at_fine_32():
    dco = plant.Dco(params())
    target = 0.5 * (dco.frequency(1, 20, 32) + dco.frequency(1, 21, 32))
    assert dco.expected_band(1, target * 1.001) == 20
    assert dco.expected_band(1, target * 0.999) == 21


def test_expected_pv_centres_the_range():
    dco = plant.Dco(params())
    probes = dco.probes()
    assert dco.expected_pv() == max(range(4), key=lambda pv: min(probes[pv][0] / 6e9, 4e9 / probes[pv][1]))


def test_dead_and_slowed_oscillator():
    dco = plant.Dco(params())
    assert dco.reachable(6e9)
    dco.speed = 0.3
    assert not dco.reachable(6e9)
    dco.dead = True
    assert dco.frequency(1, 0, 0) == 0.0


def test_garbled_oscillator_tables_fail():
    bad = params()
    bad["dco"]["band_fine64_hz"] = bad["dco"]["band_fine64_hz"][:63]
    with pytest.raises(ValueError):
        plant.Dco(bad)
    swapped = params()
    swapped["dco"]["band_fine0_hz"], swapped["dco"]["band_fine64_hz"] = \
        swapped["dco"]["band_fine64_hz"], swapped["dco"]["band_fine0_hz"]
    with pytest.raises(ValueError):
        plant.Dco(swapped)
    with pytest.raises(ValueError):
        plant.Dco(params()).frequency(1, 64, 0)


# FRONT END

def test_sample_at_the_centre_and_one_level_up():
    front = plant.Frontend(params())
    assert front.sample(1e-9, 20, held=True) == (1 << 10) - 1
    pump = front.pump(20)
    front.vc = pump.centre()
    front.reference_edge(0.0)
    # UP long enough to raise VC by exactly one level of Delta
    on_time = pump.delta * pump.c_int / pump.source(pump.centre())
    word = front.sample(on_time, 20, held=False)
    assert bin(word).count("1") == 14
    assert front.trails[-1] == pytest.approx(on_time)


def test_divider_edge_before_its_reference_edge_is_a_wrap():
    front = plant.Frontend(params())
    front.vc = front.pump(20).centre()
    front.sample(1e-9, 20, held=False)
    assert front.wraps == 1


def test_discharge_drops_k_m_levels():
    front = plant.Frontend(params())
    pump = front.pump(20)
    front.vc = pump.centre()
    f = pump.sink(front.vc) * 6 / (pump.c_int * pump.delta * 6)
    front.discharge(f, 20)
    assert front.vc == pytest.approx(pump.centre() - 6 * pump.delta)


def test_divider_delay_between_the_fitted_moduli():
    front = plant.Frontend(params())
    assert front.divider_delay(21) == pytest.approx(125e-12)
    assert front.divider_delay(10) == pytest.approx(120e-12)


# MEASUREMENTS

def test_mean_error_known_answer_and_sign():
    n = 20.0
    fast = np.arange(200) * n * (1 + 150e-6)
    slow = np.arange(200) * n * (1 - 150e-6)
    assert plant.mean_error_ppm(fast, n) == pytest.approx(150.0, rel=1e-6)
    assert plant.mean_error_ppm(slow, n) == pytest.approx(-150.0, rel=1e-6)
    # only the last 64 periods count
    start = np.concatenate([np.arange(100) * n * 1.01, 99 * n * 1.01 + np.arange(1, 101) * n])
    assert plant.mean_error_ppm(start, n) == pytest.approx(0.0, abs=1e-6)


def test_mean_error_rejects_short_or_garbled_records():
    with pytest.raises(ValueError):
        plant.mean_error_ppm(np.arange(10) * 20.0, 20.0)
    with pytest.raises(ValueError):
        plant.mean_error_ppm([0.0] * 64 + [float("nan")], 20.0)
    with pytest.raises(ValueError):
        plant.mean_error_ppm(np.arange(100) * 20.0, 0.0)


def test_period_errors_and_settling():
    n = 16.0
    phases = np.concatenate([np.arange(100) * n * 1.002, 99 * n * 1.002 + np.arange(1, 301) * n])
    errors = plant.period_errors_ppm(phases, n)
    assert errors[0] == pytest.approx(2000.0, rel=1e-6)
    assert errors[-1] == pytest.approx(0.0, abs=1e-6)
    settle = plant.settle_time(phases, n)
    assert 99 * plant.T_REF < settle < 140 * plant.T_REF
    assert plant.settle_time(np.arange(400) * n * 1.002, n) is None


def test_preset_error_sign_and_worst():
    assert plant.preset_error_hz(5.03e9, 20.0) == pytest.approx(30e6)
    assert plant.preset_error_hz(4.97e9, 20.0) == pytest.approx(-30e6)
    assert plant.worst_by_magnitude([10e6, -40e6]) == -40e6
    assert plant.worst_by_magnitude([-40e6, 10e6]) == -40e6
    with pytest.raises(ValueError):
        plant.preset_error_hz(0.0, 20.0)
    with pytest.raises(ValueError):
        plant.worst_by_magnitude([])


# PARAMETER FILE

def logs():
    dco = "\n".join([f"# band {b:2d}: {8 - b * 0.05:.4f} to {7.8 - b * 0.05:.4f} GHz" for b in range(64)]
                    + ["pv = 1", "drift_pct = 12.5", "fine_step_mhz = 2.5"]
                    + [f"pv{s}_band4_ghz = {5 + s}" for s in range(4)]
                    + [f"pv{s}_band59_ghz = {2 + s}" for s in range(4)])
    model = "\n".join(["dco_pv = 1", "delta_mv = 32", "vrl_v = 0.34", "c_int_ff = 328"]
                      + [f"k_nint{n} = 0.95" for n in (16, 20, 24)]
                      + [f"pump_{d}_ua_{v:03d} = 48.5" for d in ("up", "dn") for v in (14, 20, 26, 32, 38, 44, 50)]
                      + [f"offset_mv_tap{t:02d} = {t - 9}" for t in range(19)]
                      + [f"div_delay_d{d}_ps = 130" for d in (18, 24, 30)]
                      + [f"kdco_{g}ghz_mhz = {g / 3}" for g in (4, 5, 6)]
                      + [f"band_step_{g}ghz_codes = 54" for g in (4, 5, 6)]
                      + ["dco_pn_1mhz_dbc = -101.5", "comp_noise_uv = 410", "pump_noise_rms_lsb = 0.02"])
    return dco, model


def test_parameter_file_from_the_logs():
    result = make_plant.plant(*logs(), "dco", "model", "ss", "0123abcd")
    assert result["commit"] == "0123abcd" and "on commit 0123abcd" in result["generated"]
    assert list(result)[0] == "generated"
    assert result["dco"]["band_fine0_hz"][2] == pytest.approx(7.9e9)
    assert result["dco"]["band_fine64_hz"][2] == pytest.approx(7.7e9)
    assert result["offsets_v"][0] == pytest.approx(-9e-3)
    assert result["pump"]["delta_v"] == pytest.approx(0.032)
    assert result["dco"]["pv_band59_hz"][3] == pytest.approx(5e9)
    assert result["corner"] == "ss" and "make_plant.py ss" in result["generated"]
    assert "--corner ss" in result["generated"]
    noise = result["noise"]
    assert noise["dco_pn_1mhz_dbc"] == -101.5
    assert noise["comparator_rms_v"] == pytest.approx(410e-6)
    assert noise["charge_rms_v"] == pytest.approx(0.02 * 0.032)


def test_parameter_file_fails_on_a_missing_figure():
    dco, model = logs()
    with pytest.raises(SystemExit):
        make_plant.plant(dco, model.replace("offset_mv_tap07", "offset_mv_tapxx"), "dco", "model", "tt")
    with pytest.raises(SystemExit):
        make_plant.plant(dco.replace("# band 63", "# bend 63"), model, "dco", "model", "tt")
    with pytest.raises(SystemExit):
        make_plant.plant(dco, model.replace("dco_pv = 1", "dco_pv = 2"), "dco", "model", "tt")


def test_parameter_file_fails_without_a_noise_figure():
    dco, model = logs()
    for name in ("dco_pn_1mhz_dbc", "comp_noise_uv", "pump_noise_rms_lsb"):
        with pytest.raises(SystemExit):
            make_plant.plant(dco, model.replace(name, "unknown"), "dco", "model", "tt")


@pytest.mark.parametrize("corner", ["nokit", "xx", "TT", ""])
def test_generator_refuses_a_corner_not_ss_tt_ff(corner, tmp_path):
    with pytest.raises(SystemExit):
        make_plant.main([corner], out_dir=tmp_path)
    with pytest.raises(SystemExit):
        make_plant.plant(*logs(), "dco", "model", corner)
    assert not list(tmp_path.iterdir())


def test_generator_fails_on_a_missing_log_and_writes_nothing(tmp_path):
    dco, model = logs()
    (tmp_path / "dco.log").write_text(dco)
    with pytest.raises(SystemExit):
        make_plant.main(["ff", str(tmp_path / "dco.log"), str(tmp_path / "model.log")], out_dir=tmp_path)
    with pytest.raises(SystemExit):
        make_plant.main(["ff", str(tmp_path / "dco.log")], out_dir=tmp_path)
    assert not (tmp_path / "plant_ff.json").exists()


def git_tree(path):
    """A committed git tree at path, as the runs' clean clone is; returns its commit."""
    def git(*args):
        return subprocess.run(["git", "-C", str(path), "-c", "user.name=bench", "-c", "user.email=bench@localhost",
                               *args], check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (path / "tracked.txt").write_text("tree\n")
    git("add", "tracked.txt")
    git("commit", "-q", "-m", "tree")
    return git("rev-parse", "HEAD")


def test_generator_writes_the_corners_plant(tmp_path):
    commit = git_tree(tmp_path)
    dco, model = logs()
    (tmp_path / "dco.log").write_text(dco)
    (tmp_path / "model.log").write_text(model)
    out = make_plant.main(["ff", str(tmp_path / "dco.log"), str(tmp_path / "model.log")], out_dir=tmp_path)
    assert out == tmp_path / "plant_ff.json"
    written = plant.load(out)
    assert written["corner"] == "ff" and written["commit"] == commit
    assert next(iter(written)) == "generated"


def test_generator_refuses_a_tree_with_changes(tmp_path):
    git_tree(tmp_path)
    (tmp_path / "tracked.txt").write_text("changed\n")
    dco, model = logs()
    (tmp_path / "dco.log").write_text(dco)
    (tmp_path / "model.log").write_text(model)
    with pytest.raises(SystemExit, match="uncommitted"):
        make_plant.main(["ff", str(tmp_path / "dco.log"), str(tmp_path / "model.log")], out_dir=tmp_path)


def test_generator_refuses_a_log_of_another_corner(tmp_path):
    git_tree(tmp_path)
    dco, model = logs()
    for name, text in (("dco", dco), ("model", model)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
        (tmp_path / name / "header.spice").write_text("* ss\n.temp 125\n")
    logs_given = [str(tmp_path / "dco" / "command.log"), str(tmp_path / "model" / "command.log")]
    with pytest.raises(SystemExit):
        make_plant.main(["ff"] + logs_given, out_dir=tmp_path)
    assert make_plant.main(["ss"] + logs_given, out_dir=tmp_path).is_file()


@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_committed_plants_are_generated_and_carry_their_corner(corner):
    params_file = ROOT / "tests" / "cases" / f"plant_{corner}.json"
    first = params_file.read_text().splitlines()[1]
    assert first.lstrip().startswith('"generated": "by tests/cases/make_plant.py ' + corner)
    loaded = plant.load(params_file)
    assert loaded["corner"] == corner
    assert plant.Noise(loaded).fm_relative > 0


def test_parameter_file_takes_the_divider_at_the_moduli_measured():
    dco, model = logs()
    one = "\n".join(line for line in model.splitlines() if not line.startswith(("div_delay_d18", "div_delay_d30")))
    result = make_plant.plant(dco, one, "dco", "model", "tt")
    assert result["div_delay_s"] == {"24": pytest.approx(130e-12)}
    with pytest.raises(SystemExit):
        make_plant.plant(dco, one.replace("div_delay_d24_ps", "div_wait"), "dco", "model", "tt")


# NOISE

def test_fm_rms_known_answer():
    # -100 dBc/Hz at 1 MHz, 250 MHz reference: 1 MHz * sqrt(1e-10 * 2.5e8) = 158.1 kHz
    assert plant.fm_rms_hz(-100.0, 1e6) == pytest.approx(158113.9, rel=1e-6)
    # 6 dB more phase noise is twice the rms
    assert plant.fm_rms_hz(-94.0, 1e6) / plant.fm_rms_hz(-100.0, 1e6) == pytest.approx(10 ** 0.3, rel=1e-9)
    with pytest.raises(ValueError):
        plant.fm_rms_hz(float("nan"), 1e6)


def noisy(seed=plant.SEED):
    return plant.Noise(params(noise={"dco_pn_1mhz_dbc": -100.0, "dco_pn_at_hz": 6e9,
                                      "comparator_rms_v": 500e-6, "charge_rms_v": 0.64e-3}), seed)


def test_fm_draws_give_back_the_phase_noise():
    from scipy import signal
    draws = np.array([noisy().fm_factor() for _ in range(1)])
    noise = noisy()
    factors = np.array([noise.fm_factor() for _ in range(40000)])
    assert draws[0] == factors[0]
    f = 6e9 * (factors - 1)
    assert abs(np.mean(f)) < 4 * 158113.9 / np.sqrt(len(f))
    assert np.sqrt(np.mean(f ** 2)) == pytest.approx(158113.9, rel=0.015)
    # L(1 MHz) from the frequency draws' one-sided PSD, S_f / (2 f^2)
    freqs, psd = signal.welch(f, fs=plant.F_REF, nperseg=1024)
    level = 10 * np.log10(np.interp(1e6, freqs, psd) / (2 * 1e6 ** 2))
    assert level == pytest.approx(-100.0, abs=0.5)


def test_noise_draws_known_seed_known_rms():
    noise = noisy(seed=5)
    comparators = np.array([noise.comparators_v() for _ in range(4000)])
    charges = np.array([noise.charge_v_draw() for _ in range(40000)])
    assert comparators.shape == (4000, 19)
    assert np.sqrt(np.mean(comparators ** 2)) == pytest.approx(500e-6, rel=0.01)
    # every comparator draws its own noise
    assert abs(np.corrcoef(comparators[:, 0], comparators[:, 1])[0, 1]) < 0.05
    assert np.sqrt(np.mean(charges ** 2)) == pytest.approx(0.64e-3, rel=0.015)
    # the same seed gives the same draws, another seed others
    again = noisy(seed=5)
    assert np.array_equal(again.comparators_v(), comparators[0])
    assert not np.array_equal(noisy(seed=6).comparators_v(), comparators[0])


def test_noise_figures_must_be_present_and_sane():
    bad = params()
    del bad["noise"]
    with pytest.raises(KeyError):
        plant.Noise(bad)
    negative = params(noise={"dco_pn_1mhz_dbc": -100.0, "dco_pn_at_hz": 6e9, "comparator_rms_v": -1e-4,
                             "charge_rms_v": 0.0})
    with pytest.raises(ValueError):
        plant.Noise(negative)


def test_comparator_noise_flips_a_tap_at_its_threshold():
    quiet = plant.Frontend(params())
    loud = plant.Frontend(params(noise={"dco_pn_1mhz_dbc": -400.0, "dco_pn_at_hz": 6e9,
                                        "comparator_rms_v": 2e-3, "charge_rms_v": 0.0}))
    counts = {}
    for name, front in (("quiet", quiet), ("loud", loud)):
        pump = front.pump(20)
        found = set()
        for _ in range(200):
            front.vc = pump.v_low + (2.5 + front.taps[10] - 0.001) * pump.delta  # just under tap 10
            front.reference_edge(0.0)
            found.add(bin(front.sample(0.0, 20, held=False)).count("1"))
        counts[name] = found
    assert counts["quiet"] == {10}
    assert {10, 11} <= counts["loud"]


def test_generator_refuses_logs_outside_a_git_tree(tmp_path):
    dco, model = logs()
    (tmp_path / "dco.log").write_text(dco)
    (tmp_path / "model.log").write_text(model)
    with pytest.raises(SystemExit, match="git tree"):
        make_plant.main(["ss", str(tmp_path / "dco.log"), str(tmp_path / "model.log")], out_dir=tmp_path)
    assert not (tmp_path / "plant_ss.json").exists()
