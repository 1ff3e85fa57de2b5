import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import cp as cp_bench  # noqa: E402
from bench import model as model_bench  # noqa: E402
from bench import sacomp_offset  # noqa: E402


def cp_figures(up_of_level, down_of_level):
    found = {}
    for level in cp_bench.LEVELS:
        found[f"icp_up_ua_{round(level * 100):03d}"] = up_of_level(level)
        found[f"icp_dn_ua_{round(level * 100):03d}"] = down_of_level(level)
    return found


def test_pump_table_keeps_levels_and_gives_amperes(monkeypatch):
    figures = cp_figures(lambda v: 50.0 + 10 * v, lambda v: 60.0 - 10 * v)
    monkeypatch.setattr(model_bench, "block_run", lambda *args: figures)
    vc, up, down = model_bench.pump_table("h", "n", Path("."), 0.7, {})
    assert list(vc) == cp_bench.LEVELS
    assert up[0] == pytest.approx(51.4e-6) and up[-1] == pytest.approx(55.0e-6)
    assert down[0] == pytest.approx(58.6e-6) and down[-1] == pytest.approx(55.0e-6)
    assert np.all(np.diff(up) > 0) and np.all(np.diff(down) < 0)


def test_pump_table_without_a_level_fails(monkeypatch):
    figures = cp_figures(lambda v: 50.0, lambda v: 50.0)
    del figures["icp_dn_ua_026"]
    monkeypatch.setattr(model_bench, "block_run", lambda *args: figures)
    with pytest.raises(SystemExit):
        model_bench.pump_table("h", "n", Path("."), 0.7, {})


@pytest.mark.parametrize("missing", ["k16", "k24", "delta_mv", "vrl_v", "ibn_idle_v"])
def test_bias_figures_need_every_gain_and_the_ladder(monkeypatch, missing):
    figures = {"k": 0.957, "k16": 0.97, "k24": 0.93, "delta_mv": 32.0, "vrh_v": 0.50, "vrl_v": 0.34,
               "ibp_idle_v": 0.31, "ibn_idle_v": 0.40, "vcasn_idle_v": 0.33, "vcasp_idle_v": 0.30, "vmid_idle_v": 0.33}
    monkeypatch.setattr(model_bench, "block_run", lambda *args: figures)
    assert model_bench.bias_figures("h", "n", Path("."), 0.7, {})["k24"] == 0.93
    figures[missing] = 0.0
    with pytest.raises(SystemExit):
        model_bench.bias_figures("h", "n", Path("."), 0.7, {})


def idle_waves(levels):
    """Bias nodes at `levels` over the bias deck's idle period and 0.1 V off elsewhere."""
    from bench import bias as bias_bench
    idle = bias_bench.FIRST_EDGE + bias_bench.IDLE * bias_bench.T_REF
    time = np.linspace(0, idle + 4e-9, int((idle + 4e-9) / 1e-11) + 1)
    idle = bias_bench.FIRST_EDGE + bias_bench.IDLE * bias_bench.T_REF
    inside = (time > idle - 0.6e-9) & (time < idle + 3.6e-9)
    waves = {"time": time}
    for name, level in levels.items():
        waves[f"v({name})"] = np.where(inside, level, level + 0.1)
    return waves


def test_pump_bias_is_read_over_the_idle_period(monkeypatch):
    from bench import bias as bias_bench
    decks = []
    waves = idle_waves({"ibp": 0.17, "ibn": 0.49, "vcasn": 0.33, "vcasp": 0.30, "vmid": 0.40})
    monkeypatch.setattr(bias_bench, "figures", lambda waves, vdd: {
        "k": 0.9, "k16": 0.95, "k24": 0.85, "delta_mv": 30.0, "vrh_v": 0.48, "vrl_v": 0.32})
    monkeypatch.setattr(model_bench, "block_run", lambda name, text, workdir, read: decks.append(text) or read(waves))
    found = model_bench.bias_figures("h", "n", Path("."), 0.7, {})
    assert found["ibp_idle_v"] == pytest.approx(0.17)
    assert found["ibn_idle_v"] == pytest.approx(0.49)
    assert found["vmid_idle_v"] == pytest.approx(0.40)
    assert found["vcasn_idle_v"] == pytest.approx(0.33)
    assert "wrdata waves.txt v(IBP) v(IBN) v(VCASN) v(VCASP) " in decks[0]

    del waves["v(ibn)"]
    with pytest.raises(KeyError):
        model_bench.bias_figures("h", "n", Path("."), 0.7, {})


# COMPARATOR OFFSET SEARCH

def full_search(threshold):
    from bench import sacomp_offset
    return sacomp_offset.bisect(lambda v: v > threshold, -sacomp_offset.SPAN, sacomp_offset.SPAN,
                                sacomp_offset.ITERATIONS)


@pytest.mark.parametrize("threshold, guess", [(2.3e-3, 2.0e-3), (2.3e-3, -6.0e-3), (-8.4e-3, 3.0e-3),
                                              (-8.4e-3, -8.4e-3), (0.0, 0.0), (31e-3, -30e-3)])
def test_offset_bracket_ends_on_the_full_search_grid(threshold, guess):
    runs = []

    def reads_above(v):
        runs.append(v)
        return v > threshold

    found = model_bench.grid_offset(reads_above, guess)
    assert found == pytest.approx(full_search(threshold), abs=1e-12)
    assert abs(found - threshold) < 0.04e-3
    if abs(threshold - guess) < 1e-3:
        assert len(runs) == 7


def test_offset_bracket_moves_outwards_both_ways():
    # an inverted decision would walk the bracket the wrong way, so both sides are checked
    assert model_bench.grid_offset(lambda v: v > 12e-3, -12e-3) > 11.9e-3
    assert model_bench.grid_offset(lambda v: v > -12e-3, 12e-3) < -11.9e-3


def test_offset_bracket_leaves_the_span_to_the_full_search():
    assert model_bench.grid_offset(lambda v: v > 0.0399, 0.0) is None
    assert model_bench.grid_offset(lambda v: True, 0.0) is None


def test_offset_guess_follows_the_input_pair():
    devices = [("ninp", 56.0, 20e-9), ("ninn", 56.0, 20e-9), ("nlatp", 24.0, 20e-9), ("nlatn", 24.0, 20e-9)]
    # +5 mV on NINP moves the trip point to -5 mV, as sacomp_offset's planted check finds
    assert model_bench.offset_guess(devices, [5e-3, 0.0, 0.0, 0.0]) == pytest.approx(-5e-3)
    assert model_bench.offset_guess(devices, [0.0, 5e-3, 0.0, 0.0]) == pytest.approx(5e-3)
    assert abs(model_bench.offset_guess(devices, [0.0, 0.0, 4e-3, 0.0])) < 2e-3
    with pytest.raises(KeyError):
        model_bench.offset_guess(devices[1:], [0.0, 0.0, 0.0])


def test_offset_guess_takes_the_comparator_netlist_devices():
    # the list the model bench passes in, read from the product's comparator netlist
    text = (ROOT / "ip" / "atc_sacomp.sp").read_text()
    devices = sacomp_offset.devices(text, sacomp_offset.CELL)
    shifts = [0.0] * len(devices)
    shifts[[device[0] for device in devices].index("ninp")] = 5e-3
    assert model_bench.offset_guess(devices, shifts) == pytest.approx(-5e-3)


# CORNER TEMPERATURE AND SOLVER

def test_header_temperature_reads_the_temp_card(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n")
    assert model_bench.header_temperature(header) == 125.0
    header.write_text("* ff\n.TEMP -40\n")
    assert model_bench.header_temperature(header) == -40.0
    header.write_text("* no temperature\n.param vdd=0.7\n")
    assert model_bench.header_temperature(header) is None
    header.write_text(".temp hot\n")
    assert model_bench.header_temperature(header) is None


def test_klu_runs_first_and_the_default_solver_after_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.dco_bench, "pdk_root", lambda: tmp_path)
    seen = []

    def run():
        seen.append("option klu" in (tmp_path / ".spiceinit").read_text())
        if len(seen) == 1:
            raise SystemExit("singular matrix")
        return 3

    assert model_bench.with_klu(tmp_path, run) == 3
    assert seen == [True, False]
    assert "option klu" not in (tmp_path / ".spiceinit").read_text()
    with pytest.raises(SystemExit):
        model_bench.with_klu(tmp_path, lambda: (_ for _ in ()).throw(SystemExit("fails both ways")))
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()

