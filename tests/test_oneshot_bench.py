import dataclasses

import numpy as np
import pytest

from bench import loop, oneshot

VDD = 0.7
PERIOD = 200e-12
STEP = 0.5e-12
RAMP = 2e-12


def square(t, edges):
    """A 0/VDD wave with linear ramps of RAMP starting at each (rise, fall) pair."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v += np.clip((t - rise) / RAMP, 0, 1) - np.clip((t - fall) / RAMP, 0, 1)
    return v * VDD


def crossing_at(when):
    """Ramp start that puts the half-supply crossing at the given time."""
    return when - RAMP / 2


def one_event(div_delay=100e-12, ckadc_delay=60e-12, decision=45e-12, dn_delay=70e-12, dn_cycles=6):
    """Two divider edges ten periods apart, each firing the one-shot at E1 and E2."""
    t = np.arange(0, 4.6e-9, STEP)
    clock = [(crossing_at(k * PERIOD), crossing_at(k * PERIOD + PERIOD / 2)) for k in range(23)]
    launches = [2 * PERIOD, 12 * PERIOD]
    div = [(crossing_at(e0 + div_delay), crossing_at(e0 + div_delay + 5 * PERIOD)) for e0 in launches]
    early = [(crossing_at(e0 + 80e-12 + 5 * PERIOD), crossing_at(e0 + 80e-12 + 10 * PERIOD)) for e0 in launches]
    early = [(-1.0, crossing_at(launches[0] + 80e-12))] + early[:1] + [(early[1][0], 1.0)]
    up = [(crossing_at(e0 - 1e-9 + 0.5e-9), crossing_at(e0 + div_delay + 40e-12)) for e0 in launches]
    ckadc = [(crossing_at(e0 + PERIOD + ckadc_delay), crossing_at(e0 + 2 * PERIOD + ckadc_delay)) for e0 in launches]
    dn = [(crossing_at(e0 + 2 * PERIOD + dn_delay), crossing_at(e0 + (2 + dn_cycles) * PERIOD + dn_delay))
          for e0 in launches]
    # comparator 9 decides at SET, 45 ps after CKADC, and flips Q9 10 ps later at the first sample only
    sets = [(crossing_at(e0 + PERIOD + ckadc_delay + decision), crossing_at(e0 + PERIOD + ckadc_delay + decision + 150e-12))
            for e0 in launches]
    q9 = [(crossing_at(sets[0][0] + RAMP / 2 + 10e-12), 1.0)]
    data = {"time": t, "CKDCO": square(t, clock), "DIV": square(t, div), "EARLYB": square(t, early),
            "UP": square(t, up), "CKADC": square(t, ckadc), "DN": square(t, dn), "RSTN": square(t, [(50e-12, 1.0)]),
            "Q9": square(t, q9), f"{oneshot.COMPARATOR}.set": square(t, sets[:1]),
            f"{oneshot.COMPARATOR}.reset": square(t, sets[1:])}
    return data


def test_known_event():
    events = oneshot.measure_events(one_event(), VDD, 50e-12)
    assert len(events) == 2
    first, second = events
    assert second.toc == pytest.approx(6.0, abs=1e-3)
    assert second.d1 == pytest.approx(160e-12, abs=0.5e-12)
    assert second.ckadc_after_up == pytest.approx(120e-12, abs=0.5e-12)
    assert second.width == pytest.approx(200e-12, abs=0.5e-12)
    assert second.decision == pytest.approx(45e-12, abs=0.5e-12)
    assert first.latch == pytest.approx(10e-12, abs=0.5e-12)
    assert np.isnan(second.latch)
    assert second.dn_rise == pytest.approx(210e-12, abs=0.5e-12)
    assert second.early_slack == pytest.approx(120e-12, abs=0.5e-12)
    assert second.early_delay == pytest.approx(80e-12, abs=0.5e-12)
    assert second.div_delay == pytest.approx(100e-12, abs=0.5e-12)
    assert first.early_rise == pytest.approx(2 * PERIOD + 80e-12 + 5 * PERIOD, abs=0.5e-12)
    assert second.period == pytest.approx(PERIOD, rel=1e-4)
    assert second.launch == pytest.approx(12 * PERIOD, abs=0.5e-12)
    assert first.modulus_after == 10 and second.modulus_after == 0
    # DN of the first edge ends at E8 + 70 ps, the next CKADC rises at E11 + 60 ps
    assert first.dn_end_margin == pytest.approx(590e-12, abs=0.5e-12)
    assert np.isnan(second.dn_end_margin)
    figures = oneshot.worst(events)
    assert figures["decision_latch_ps"] == pytest.approx(55, abs=0.5)
    assert figures["ckadc_width_margin_ps"] == pytest.approx(145, abs=0.5)
    assert figures["dn_after_decision_ps"] == pytest.approx(155, abs=0.5)


def test_short_pulse_and_late_clock_are_seen():
    events = oneshot.measure_events(one_event(dn_cycles=5, ckadc_delay=130e-12), VDD, 50e-12)
    assert events[1].toc == pytest.approx(5.0, abs=1e-3)
    assert oneshot.worst(events)["dn_after_decision_ps"] == pytest.approx(85, abs=0.5)


def test_decision_after_ckadc_falls_fails():
    data = one_event(decision=230e-12)
    with pytest.raises(oneshot.MeasureError, match="after CKADC fell"):
        oneshot.measure_events(data, VDD, 50e-12)


def test_missing_signal_or_pulse_fails():
    data = one_event()
    del data["EARLYB"]
    with pytest.raises(oneshot.MeasureError, match="EARLYB"):
        oneshot.measure_events(data, VDD, 50e-12)
    data = one_event()
    data["DN"] = np.zeros_like(data["time"])
    with pytest.raises(oneshot.MeasureError, match="complete DN"):
        oneshot.measure_events(data, VDD, 50e-12)
    data = one_event()
    data[f"{oneshot.COMPARATOR}.reset"] = np.zeros_like(data["time"])
    with pytest.raises(oneshot.MeasureError, match="decision"):
        oneshot.measure_events(data, VDD, 50e-12)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "oneshot.txt"
    path.write_text("time v(ckdco)\n0 0.1\n1e-12 abc\n")
    with pytest.raises(ValueError):
        oneshot.waves.load(path, ["CKDCO"])


def _event(**figures):
    base = dict(div=1e-9, launch=0.9e-9, period=PERIOD, modulus_after=10, toc=6.0, d1=150e-12,
                ckadc_after_up=100e-12, width=200e-12, decision=40e-12, latch=10e-12, early_slack=100e-12,
                early_delay=100e-12, early_rise=2e-9, div_delay=105e-12, dn_rise=200e-12, dn_end_margin=500e-12)
    base.update(figures)
    return oneshot.Event(**base)


def test_worst_in_either_order():
    low = _event(toc=5.995, d1=90e-12, width=190e-12, decision=50e-12, latch=np.nan, dn_rise=160e-12,
                 early_slack=80e-12, early_delay=120e-12, div_delay=124e-12, dn_end_margin=400e-12)
    high = _event(toc=6.003, d1=140e-12, width=210e-12, decision=35e-12, latch=12e-12, dn_rise=230e-12,
                  early_slack=110e-12, early_delay=90e-12, div_delay=100e-12, dn_end_margin=np.nan)
    for events in ([low, high], [high, low]):
        figures = oneshot.worst(events)
        assert figures["toc_cycles"] == pytest.approx(5.995)
        assert figures["d1_ps"] == pytest.approx(90)
        assert figures["d1_max_ps"] == pytest.approx(140)
        assert figures["ckadc_width_ps"] == pytest.approx(190)
        assert figures["latch_ps"] == pytest.approx(12)
        assert figures["decision_latch_ps"] == pytest.approx(62)
        assert figures["ckadc_width_margin_ps"] == pytest.approx(128)
        assert figures["dn_after_decision_ps"] == pytest.approx(98)
        assert figures["early_slack_ps"] == pytest.approx(80)
        assert figures["early_delay_ps"] == pytest.approx(120)
        assert figures["div_delay_ps"] == pytest.approx(124)
        assert figures["early_lead_ps"] == pytest.approx(4)
        assert figures["dn_end_margin_ps"] == pytest.approx(400)
    late = dataclasses.replace(high, toc=6.008)
    assert oneshot.worst([low, late])["toc_cycles"] == pytest.approx(6.008)


def test_worst_needs_events_and_a_flip():
    with pytest.raises(oneshot.MeasureError):
        oneshot.worst([])
    with pytest.raises(oneshot.MeasureError, match="flip"):
        oneshot.worst([_event(latch=np.nan)])


def test_window_change_pairs_edges():
    plain = [_event(div=1e-9), _event(div=4e-9, d1=150e-12)]
    windowed = [_event(div=1e-9 + 1e-12), _event(div=4e-9, d1=153e-12)]
    assert oneshot.window_change(plain, windowed) == pytest.approx(3e-12)
    assert oneshot.window_change(windowed, plain) == pytest.approx(3e-12)
    with pytest.raises(oneshot.MeasureError):
        oneshot.window_change(plain, windowed[:1])
    with pytest.raises(oneshot.MeasureError):
        oneshot.window_change(plain, [windowed[0], _event(div=5e-9)])


def test_moduli_against_the_plan():
    periods = [(7, 3, 4e9), (7, 15, 4e9), (7, 3, 4e9)]
    good = [_event(modulus_after=22), _event(modulus_after=10), _event(modulus_after=0)]
    oneshot.check_moduli(good, periods)
    with pytest.raises(oneshot.MeasureError):
        oneshot.check_moduli([good[1], good[0], good[2]], periods)
    with pytest.raises(oneshot.MeasureError):
        oneshot.check_moduli(good[:2], periods)


def test_code_changes_fall_inside_the_base():
    cycle_periods, launch, code_edges = oneshot.cycle_plan()
    starts = [oneshot.RELEASE_CYCLES + oneshot.RELEASE_EXTRA - 1] + launch[:-1]
    for (base, _, _), start, edge in zip(oneshot.PERIODS, starts, code_edges):
        assert start + 2 <= edge <= start + base - 3
    # the clock runs at one frequency from each divider edge to the end of its down pulse
    for n, k in enumerate(launch):
        f = oneshot.PERIODS[min(n + 1, len(oneshot.PERIODS) - 1)][2]
        for cycle in range(k - 3, k + oneshot.M_CYCLES + 3):
            assert 1 / cycle_periods[cycle] == pytest.approx(f)


def test_window_is_the_settling_run_s_own():
    # DIV high 11 cycles: the window passes E0 to E13, as the stand-in's with DIV_HIGH 11
    rises = np.arange(60) * PERIOD + 0.3e-9
    short = oneshot.window_cycles(rises, [(rises[20] + 25e-12, 11)])
    assert short == set(range(oneshot.START_CYCLES)) | set(range(20, 34))
    long = oneshot.window_cycles(rises, [(rises[20] + 25e-12, 15)])
    assert long == set(range(oneshot.START_CYCLES)) | set(range(20, 38))
    assert max(long) - 20 == loop.window_after(15)


def test_div_high_is_the_base_of_the_period_each_edge_starts():
    assert oneshot.div_high_cycles(3) == [oneshot.PERIODS[1][0], oneshot.PERIODS[2][0], oneshot.PERIODS[3][0]]
    many = oneshot.div_high_cycles(len(oneshot.PERIODS) + 2)
    assert many[-1] == oneshot.PERIODS[-1][0]


def test_window_edges_map_to_their_source_edges():
    rises = np.arange(10) * PERIOD + 0.3e-9
    assert oneshot.window_indices(rises, rises[[2, 7]] + 25e-12) == [2, 7]
    with pytest.raises(ValueError):
        oneshot.window_indices(rises, [0.1e-9])


def test_setting_events_in_either_order():
    slow = _event(toc=6.004, d1=130e-12, ckadc_after_up=70e-12, width=170e-12, decision=62e-12, latch=np.nan,
                  dn_rise=125e-12)
    fast = _event(toc=5.999, d1=210e-12, ckadc_after_up=150e-12, width=250e-12, decision=55e-12, latch=16e-12,
                  dn_rise=210e-12)
    assert oneshot.setting_events([slow, fast]) == {"toc": 0, "d1": 0, "ckadc_after_up": 0, "ckadc_width": 0,
                                                    "dn_after_decision": 0, "latch": 1}
    assert oneshot.setting_events([fast, slow]) == {"toc": 1, "d1": 1, "ckadc_after_up": 1, "ckadc_width": 1,
                                                    "dn_after_decision": 1, "latch": 0}
    # the margins pick the edge with the least width less its own decision, not the narrowest pulse
    narrow = _event(width=160e-12, decision=30e-12, latch=10e-12, dn_rise=300e-12)
    wide = _event(width=180e-12, decision=70e-12, latch=np.nan, dn_rise=300e-12)
    assert oneshot.setting_events([narrow, wide])["ckadc_width"] == 1
    assert oneshot.setting_events([wide, narrow])["ckadc_width"] == 0
    with pytest.raises(oneshot.MeasureError, match="flip"):
        oneshot.setting_events([wide])


def test_sign_off_sweep_keeps_the_full_sweep_s_last_samples():
    assert oneshot.PERIODS == [oneshot.FULL_PERIODS[0]] + oneshot.FULL_PERIODS[2:]
    assert oneshot.OVERDRIVES == oneshot.FULL_OVERDRIVES[1:]
    # a wide step from the power-up state makes comparator 9 flip whatever its offset
    assert oneshot.OVERDRIVES[0] == pytest.approx(-10e-3)
    for periods, overdrives in oneshot.SWEEPS.values():
        _, launch, _ = oneshot.cycle_plan(periods)
        assert len(launch) == len(periods) == len(overdrives)
    cycle_periods, launch, _ = oneshot.cycle_plan()
    assert [round(1e-9 / cycle_periods[k], 3) for k in launch] == [4.0, 5.0, 6.0, 6.0, 6.0]


def test_sweep_name():
    assert oneshot.sweep_name("0") == "ci"
    assert oneshot.sweep_name("1.0") == "full"
    for garbled in ("", "yes", "2"):
        with pytest.raises(SystemExit):
            oneshot.sweep_name(garbled)
