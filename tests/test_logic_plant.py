import importlib.util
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


def params(offsets=None):
    """A plant whose period grows 1 % a band and 2 % over the fine bank, PV 1 chosen."""
    period0 = np.array([1 / 8e9 * 1.01 ** band for band in range(64)])
    fast = list(1 / period0)
    slow = list(1 / (period0 * 1.02))
    base4 = 1 / (period0[4] * 1.01)
    base59 = 1 / (period0[59] * 1.01)
    return {
        "generated": "test",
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
                      + [f"band_step_{g}ghz_codes = 54" for g in (4, 5, 6)])
    return dco, model


def test_parameter_file_from_the_logs():
    result = make_plant.plant(*logs(), "dco", "model")
    assert list(result)[0] == "generated"
    assert result["dco"]["band_fine0_hz"][2] == pytest.approx(7.9e9)
    assert result["dco"]["band_fine64_hz"][2] == pytest.approx(7.7e9)
    assert result["offsets_v"][0] == pytest.approx(-9e-3)
    assert result["pump"]["delta_v"] == pytest.approx(0.032)
    assert result["dco"]["pv_band59_hz"][3] == pytest.approx(5e9)


def test_parameter_file_fails_on_a_missing_figure():
    dco, model = logs()
    with pytest.raises(SystemExit):
        make_plant.plant(dco, model.replace("offset_mv_tap07", "offset_mv_tapxx"), "dco", "model")
    with pytest.raises(SystemExit):
        make_plant.plant(dco.replace("# band 63", "# bend 63"), model, "dco", "model")
    with pytest.raises(SystemExit):
        make_plant.plant(dco, model.replace("dco_pv = 1", "dco_pv = 2"), "dco", "model")


def test_parameter_file_takes_the_divider_at_the_moduli_measured():
    dco, model = logs()
    one = "\n".join(line for line in model.splitlines() if not line.startswith(("div_delay_d18", "div_delay_d30")))
    result = make_plant.plant(dco, one, "dco", "model")
    assert result["div_delay_s"] == {"24": pytest.approx(130e-12)}
    with pytest.raises(SystemExit):
        make_plant.plant(dco, one.replace("div_delay_d24_ps", "div_wait"), "dco", "model")
