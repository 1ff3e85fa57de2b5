import numpy as np
import pytest

from bench import bias, cp

VDD = 0.7
DELTA = 0.032


def _ramp(time, start, stop, low=0.0, high=VDD, edge=20e-12):
    """A pulse with linear edges centred on start and stop."""
    return np.interp(time, [start - edge / 2, start + edge / 2, stop - edge / 2, stop + edge / 2],
                     [low, high, high, low])


def _period(k, width, leak=0.0):
    """VC falling at the rate of gain k while DN is high, with an optional steady leak."""
    time = np.arange(0, 4e-9, 1e-12)
    start = 1.0e-9
    dn = _ramp(time, start, start + width)
    rate = 6 * k * DELTA / bias.t_oc(20)
    vc = 0.42 - rate * np.clip(time - start, 0, width) + leak * time
    vrh = np.full_like(time, 0.50)
    vrl = vrh - 5 * DELTA
    return time, vc, dn, vrh, vrl


# GAIN FROM THE DN DROP

def test_drop_gain_reads_k_and_delta():
    time, vc, dn, vrh, vrl = _period(0.95, bias.t_oc(20))
    k, delta, width = bias.drop_gain(time, vc, dn, vrh, vrl, VDD, (0.5e-9, 3.9e-9), 20)
    assert k == pytest.approx(0.95, rel=2e-3)
    assert delta == pytest.approx(DELTA)
    assert width == pytest.approx(1.2e-9, abs=1e-12)


def test_drop_gain_scales_a_short_pulse_to_six_periods():
    time, vc, dn, vrh, vrl = _period(0.95, 1.1e-9)
    k, _delta, _width = bias.drop_gain(time, vc, dn, vrh, vrl, VDD, (0.5e-9, 3.9e-9), 20)
    assert k == pytest.approx(0.95, rel=2e-3)


def test_drop_gain_takes_off_a_steady_leak():
    time, vc, dn, vrh, vrl = _period(0.95, bias.t_oc(20), leak=2e6)
    k, _delta, _width = bias.drop_gain(time, vc, dn, vrh, vrl, VDD, (0.5e-9, 3.9e-9), 20)
    assert k == pytest.approx(0.95, rel=2e-3)


def test_drop_gain_uses_the_code_for_t_oc():
    time, vc, dn, vrh, vrl = _period(0.95, bias.t_oc(20))
    k, _delta, _width = bias.drop_gain(time, vc, dn, vrh, vrl, VDD, (0.5e-9, 3.9e-9), 24)
    assert k == pytest.approx(0.95 * 20 / 24, rel=2e-3)


def test_drop_gain_fails_without_a_dn_pulse():
    time, vc, _dn, vrh, vrl = _period(0.95, bias.t_oc(20))
    with pytest.raises(ValueError):
        bias.drop_gain(time, vc, np.zeros_like(time), vrh, vrl, VDD, (0.5e-9, 3.9e-9), 20)


def test_drop_gain_fails_when_vc_rises_under_dn():
    time, vc, dn, vrh, vrl = _period(-0.5, bias.t_oc(20))
    with pytest.raises(ValueError):
        bias.drop_gain(time, vc, dn, vrh, vrl, VDD, (0.5e-9, 3.9e-9), 20)


def test_rise_gain_reads_the_up_pulse():
    time = np.arange(0, 4e-9, 1e-12)
    up = _ramp(time, 1.0e-9, 2.2e-9)
    rate = 6 * 0.9 * DELTA / bias.t_oc(20)
    vc = 0.24 + rate * np.clip(time - 1.0e-9, 0, 1.2e-9)
    vrh = np.full_like(time, 0.50)
    gain = bias.rise_gain(time, vc, up, vrh, vrh - 5 * DELTA, VDD, (0.5e-9, 3.9e-9), 20)
    assert gain == pytest.approx(0.9, rel=2e-3)


# STIMULUS

def test_pulses_pwl_inverts_for_the_bench_gate():
    words = bias.pulses_pwl([(1e-9, 2e-9)], VDD).split()
    values = [float(v) for v in words[1::2]]
    assert values == [VDD, VDD, 0.0, 0.0, VDD]


def test_pulses_pwl_starts_high_for_a_pulse_held_from_zero():
    words = bias.pulses_pwl([(0.0, 2e-9)], VDD).split()
    times = [float(t) for t in words[0::2]]
    assert float(words[1]) == 0.0
    assert times == sorted(times) and times[0] == 0.0


def test_code_pwl_switches_only_the_bits_that_change():
    codes = [(0.5e-9, 20), (8.5e-9, 16), (16.5e-9, 24)]
    assert bias.code_pwl(codes, 4, VDD) == f"{0:.6e} 0"
    bit3 = bias.code_pwl(codes, 3, VDD).split()
    assert [float(v) for v in bit3[1::2]] == [VDD, VDD, 0.0]


def test_crossing_finds_the_edge_in_the_asked_direction():
    time = np.arange(0, 3e-9, 1e-12)
    signal = _ramp(time, 1e-9, 2e-9)
    assert bias.crossing(time, signal, VDD / 2, True, 0, 3e-9) == pytest.approx(1e-9, abs=1e-13)
    assert bias.crossing(time, signal, VDD / 2, False, 0, 3e-9) == pytest.approx(2e-9, abs=1e-13)


# PUMP CURRENTS

def _holding_current(up_amps, dn_amps, base=1e-6):
    edge = 5e-9
    time = np.arange(edge - 1e-9, edge + 3e-9, 1e-12)
    up = _ramp(time, edge + cp.UP_PULSE[0], edge + cp.UP_PULSE[1])
    dn = _ramp(time, edge + cp.DN_PULSE[0], edge + cp.DN_PULSE[1])
    current = base + up_amps * up / VDD - dn_amps * dn / VDD
    return time, current, up, dn, edge


def test_pulse_currents_read_up_and_down_with_the_base_taken_off():
    time, current, up, dn, edge = _holding_current(52e-6, 48e-6)
    up_amps, dn_amps = cp.pulse_currents(time, current, up, dn, VDD, edge)
    assert up_amps == pytest.approx(52e-6, rel=1e-3)
    assert dn_amps == pytest.approx(48e-6, rel=1e-3)


def test_pulse_currents_fail_without_a_dn_pulse():
    time, current, up, _dn, edge = _holding_current(52e-6, 48e-6)
    with pytest.raises(ValueError):
        cp.pulse_currents(time, current, up, np.zeros_like(up), VDD, edge)


def test_worst_error_picks_the_largest_deviation_either_way():
    assert cp.worst_error([50.0, 49.0, 52.0], 1) == pytest.approx(100 * 3 / 49)
    assert cp.worst_error([52.0, 49.0, 50.0], 1) == pytest.approx(100 * 3 / 49)
    assert cp.worst_error([46.0, 49.0, 50.0], 1) == pytest.approx(100 * 3 / 49)


def test_worst_error_refuses_a_current_that_is_not_positive():
    with pytest.raises(ValueError):
        cp.worst_error([50.0, 49.0, -1.0], 1)


def test_read_waves_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vc) v(dn)\n" + "1e-12 0.4 0\n" * 12 + "2e-12 0.4\n")
    with pytest.raises(ValueError):
        bias.read_waves(path)


# POWER

def test_supply_power_splits_the_clocked_charge_from_the_static_current():
    start = 10e-9
    time = np.arange(start - 1e-9, start + 5e-9, 1e-12)
    spike = np.where((time > start + 0.5e-9) & (time <= start + 0.55e-9), 200e-6, 0.0)  # 10 fC
    current = -(100e-6 + spike)  # ngspice's supply current flows into its + terminal
    total, clock = bias.supply_power(time, current, VDD, start)
    assert total == pytest.approx(VDD * (100e-6 + 10e-15 / bias.T_REF), rel=1e-3)
    assert clock == pytest.approx(VDD * 10e-15 / bias.T_REF, rel=2e-2)


def test_supply_power_fails_outside_the_run():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        bias.supply_power(time, -np.ones_like(time) * 1e-4, VDD, 1e-9)


# PERIOD PLAN

def test_codes_after_a_step_are_read_two_periods_later():
    first = {}
    for period, (code, _active) in enumerate(bias.PLAN):
        first.setdefault(code, period)
    for code, period in bias.MEASURED.items():
        assert bias.PLAN[period] == (code, True)
        if first[code] > 0:
            assert period - first[code] >= 2
    assert bias.PLAN[bias.IDLE][1] is None


# GAIN ON THE UP PATH

def _up_period(k, code, shift=0.0, length=6e-9, span=5 * DELTA, curve=0.0):
    """One period as the bias deck records it: UP from 1 ns to the divider edge moved by
    shift, VC rising at gain k while UP is high (slowing by curve per volt of rise), and the
    comparator clock after the divider edge."""
    time = np.arange(0, length, 1e-12)
    start = 1.0e-9
    fall = start + bias.t_oc(code) + shift
    up = _ramp(time, start, fall)
    clock = _ramp(time, fall + bias.CKADC_AFTER_DIV, fall + bias.CKADC_AFTER_DIV + bias.CKADC_WIDTH)
    rate = k * DELTA * code / bias.T_REF
    on = np.clip(time - start, 0, fall - start)
    vc = 0.24 + rate * on - curve * (rate * on) ** 2
    vrh = np.full_like(time, 0.50)
    return {"time": time, "v(vc)": vc, "v(up)": up, "v(ckadc)": clock, "v(vrh)": vrh, "v(vrl)": vrh - span}


def _up_gain(base, shifted, code, shift=bias.SHIFT):
    window = (0.5e-9, base["time"][-1])
    readings = [bias.sample_rise(w["time"], w["v(vc)"], w["v(up)"], w["v(ckadc)"], VDD,
                                 (window[0], w["time"][-1])) for w in (base, shifted)]
    return bias.up_gain(readings[0], readings[1], DELTA, code, shift)


@pytest.mark.parametrize("code", [16, 20, 24])
def test_up_gain_reads_k_from_the_divider_edge_step(code):
    gain = _up_gain(_up_period(0.97, code), _up_period(0.97, code, bias.SHIFT), code)
    assert gain == pytest.approx(0.97, rel=2e-3)


def test_up_gain_reads_the_slope_at_the_sample_not_along_the_ramp():
    # the ramp slows as VC rises: the step reads the slope at its end, below the mean
    base, shifted = _up_period(1.0, 20, curve=0.5), _up_period(1.0, 20, bias.SHIFT, curve=0.5)
    rise = 6 * DELTA
    assert _up_gain(base, shifted, 20) == pytest.approx(1 - rise, rel=5e-3)


def test_up_gain_uses_the_code_for_the_dco_period():
    base, shifted = _up_period(0.97, 20), _up_period(0.97, 20, bias.SHIFT)
    assert _up_gain(base, shifted, 24) == pytest.approx(0.97 * 20 / 24, rel=2e-3)


def test_up_gain_fails_with_the_runs_swapped():
    base, shifted = _up_period(0.97, 20), _up_period(0.97, 20, bias.SHIFT)
    with pytest.raises(ValueError):
        _up_gain(shifted, base, 20)


def test_up_gain_fails_when_the_sample_falls_with_a_later_edge():
    base, shifted = _up_period(-0.5, 20), _up_period(-0.5, 20, bias.SHIFT)
    with pytest.raises(ValueError):
        _up_gain(base, shifted, 20)


def test_up_gain_fails_on_a_step_other_than_the_planned_one():
    base, shifted = _up_period(0.97, 20), _up_period(0.97, 20, 2 * bias.SHIFT)
    with pytest.raises(ValueError):
        _up_gain(base, shifted, 20)


def test_sample_rise_reads_up_falling_not_rising():
    base = _up_period(0.97, 20)
    rise, sample, fall = bias.sample_rise(base["time"], base["v(vc)"], base["v(up)"], base["v(ckadc)"], VDD,
                                          (0.5e-9, 5.9e-9))
    assert fall == pytest.approx(1e-9 + bias.t_oc(20), abs=1e-13)
    assert sample == pytest.approx(fall + bias.CKADC_AFTER_DIV - bias.SAMPLE_LEAD, abs=1e-13)
    assert rise == pytest.approx(6 * 0.97 * DELTA, rel=1e-3)


def test_sample_rise_fails_without_a_comparator_clock():
    base = _up_period(0.97, 20)
    with pytest.raises(ValueError):
        bias.sample_rise(base["time"], base["v(vc)"], base["v(up)"], np.zeros_like(base["time"]), VDD,
                         (0.5e-9, 5.9e-9))


def test_sample_rise_fails_on_a_run_that_ends_before_the_sample():
    base = _up_period(0.97, 20, length=2.2e-9)
    with pytest.raises(ValueError):
        bias.sample_rise(base["time"], base["v(vc)"], base["v(up)"], base["v(ckadc)"], VDD, (0.5e-9, 5.9e-9))


def test_up_figures_fail_on_a_missing_waveform():
    base, shifted = _up_period(0.97, 20), _up_period(0.97, 20, bias.SHIFT)
    del shifted["v(ckadc)"]
    with pytest.raises(ValueError):
        bias.up_figures(base, shifted, VDD, measured={20: 0})


def test_up_figures_read_every_measured_code():
    base, shifted = _up_period(0.97, 20, length=5e-9), _up_period(0.97, 20, bias.SHIFT, length=5e-9)
    shift = {"time": base["time"] + bias.FIRST_EDGE - 0.5e-9}
    found = bias.up_figures(base | shift, shifted | shift, VDD, measured={20: 0})
    assert found == {"k_up_20": pytest.approx(0.97, rel=2e-3)}


def test_slope_gain_reads_the_rate_before_up_falls():
    base = _up_period(0.97, 20)
    gain = bias.slope_gain(base["time"], base["v(vc)"], base["v(up)"], base["v(vrh)"], base["v(vrl)"], VDD,
                           (0.5e-9, 5.9e-9), 20)
    assert gain == pytest.approx(0.97, rel=2e-3)
    assert bias.slope_gain(base["time"], base["v(vc)"], base["v(up)"], base["v(vrh)"], base["v(vrl)"], VDD,
                           (0.5e-9, 5.9e-9), 24) == pytest.approx(0.97 * 20 / 24, rel=2e-3)


def test_slope_gain_fails_when_vc_falls_under_up():
    base = _up_period(-0.5, 20)
    with pytest.raises(ValueError):
        bias.slope_gain(base["time"], base["v(vc)"], base["v(up)"], base["v(vrh)"], base["v(vrl)"], VDD,
                        (0.5e-9, 5.9e-9), 20)


# SIGN-OFF CUT

def test_row_cases_name_the_period_and_code_of_each_row():
    cases = bias.row_cases()
    assert set(cases) == {"k_fdc", "k_up_16", "k_up_20", "k_up_24"}
    assert cases["k_up_24"].startswith("ICP 24,") and f"period {bias.MEASURED[24]}" in cases["k_up_24"]
    assert cases["k_fdc"].startswith(f"ICP {bias.MAIN_CODE},") and "DN drop" in cases["k_fdc"]


def test_deck_steps_at_the_asked_step_and_keeps_2_ps_by_default():
    start = {"vc": 0.42}
    assert "tran 1p 4.060000e-08 0 2p" in bias.deck_text("h.sp", "n.sp", VDD, start)
    assert " 0 5p\n" in bias.deck_text("h.sp", "n.sp", VDD, start, stop=35e-9, max_step=5e-12)


def test_figures_without_the_idle_period_read_only_the_gains():
    time = np.arange(0, bias.FIRST_EDGE + 9 * bias.T_REF, 1e-12)
    waves = {"time": time, "v(vc)": np.zeros_like(time), "v(dn)": np.zeros_like(time)}
    with pytest.raises(ValueError):
        bias.figures(waves | {"v(up)": np.zeros_like(time), "v(vrh)": time, "v(vrl)": time}, VDD, idle=False)


def _wrdata(path, stop):
    time = np.linspace(0, stop, 40)
    rows = ["time v(vc)"] + [f"{t:.6e} 0.4" for t in time]
    path.write_text("\n".join(rows) + "\n")


def test_run_deck_fails_on_a_run_that_ends_short(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr, timeout):
        stdout.write("Note: Simulation executed from .control section\n")
        _wrdata(tmp_path / "bias.txt", 0.11e-9)
        return Done()
    monkeypatch.setattr(bias.subprocess, "run", fake_run)
    with pytest.raises(ValueError):
        bias.run_deck(tmp_path, "bias", "wrdata waves.txt v(VC)\n", stop=35e-9)
    assert bias.run_deck(tmp_path, "bias", "wrdata waves.txt v(VC)\n", stop=0.11e-9)["time"][-1] == \
        pytest.approx(0.11e-9)


def test_run_pair_goes_to_the_smaller_step_for_both_runs(tmp_path, monkeypatch):
    asked = []

    def fake_run_deck(workdir, name, text, stop):
        step = text.split("\ntran ")[1].split()[3]
        asked.append((name, step))
        if step != "2p":
            raise ValueError(f"{name} stopped short")
        return {"time": np.array([0.0, stop])}
    monkeypatch.setattr(bias, "run_deck", fake_run_deck)
    _base, _shifted, step = bias.run_pair(tmp_path, "h.sp", "n.sp", VDD, {"vc": 0.42}, (35e-9, 35e-9),
                                          bias.MAX_STEPS)
    assert step == 2e-12
    assert ("bias", "5p") in asked and ("bias", "4p") in asked
    assert asked.count(("bias", "2p")) == asked.count(("bias_shifted", "2p")) == 1


def test_run_pair_fails_when_no_step_reaches_the_end(tmp_path, monkeypatch):
    def fake_run_deck(workdir, name, text, stop):
        raise ValueError("stopped short")
    monkeypatch.setattr(bias, "run_deck", fake_run_deck)
    with pytest.raises(SystemExit):
        bias.run_pair(tmp_path, "h.sp", "n.sp", VDD, {"vc": 0.42}, (35e-9, 35e-9), bias.MAX_STEPS)


# PUMP BENCH CUT

def test_row_levels_are_the_trajectory_ends_and_the_middle():
    assert cp.ROW_LEVELS == (0.14, 0.32, 0.50)
    assert cp.periods(cp.ROW_LEVELS) == cp.periods()[:3]
    assert "0.5" in cp.level_pwl(cp.periods(cp.ROW_LEVELS), cp.ROW_LEVELS).split()[-1]


def test_worst_case_names_the_level_and_sign_in_both_orders():
    levels = (0.14, 0.32, 0.50)
    assert cp.worst_case([46.0, 50.0, 51.0], levels, 1) == (0.14, pytest.approx(-8.0))
    assert cp.worst_case([51.0, 50.0, 46.0], levels, 1) == (0.50, pytest.approx(-8.0))
    assert cp.worst_case([49.0, 50.0, 54.0], levels, 1) == (0.50, pytest.approx(8.0))


def _pump_figures(up, dn, levels):
    found = {f"icp_up_ua_{round(level * 100):03d}": value for level, value in zip(levels, up)}
    return found | {f"icp_dn_ua_{round(level * 100):03d}": value for level, value in zip(levels, dn)}


def test_row_case_takes_the_worse_path():
    levels = cp.ROW_LEVELS
    assert cp.row_case(_pump_figures([48.5, 47.6, 39.1], [45.0, 50.1, 51.0], levels), levels) == \
        ("up", 0.50, pytest.approx(100 * (39.1 / 47.6 - 1)))
    assert cp.row_case(_pump_figures([52.0, 51.4, 49.6], [48.8, 52.0, 52.8], levels), levels) == \
        ("dn", 0.14, pytest.approx(100 * (48.8 / 52.0 - 1)))


def test_pump_figures_fail_without_the_reference_level():
    with pytest.raises(ValueError):
        cp.figures({"time": np.zeros(3), "v(vc)": np.zeros(3)}, VDD, (0.14, 0.50))


def test_pump_deck_holds_only_the_asked_levels():
    text = cp.deck_text("h.sp", "n.sp", VDD, {"vdd": VDD}, cp.ROW_LEVELS, 5e-12)
    hold = text.split("Vset vset 0 pwl(")[1].split(")")[0].split()
    assert [float(v) for v in hold[1::2]] == [0.32, 0.32, 0.14, 0.14, 0.32, 0.32, 0.5]
    assert f"tran 1p {cp.stop_time(cp.ROW_LEVELS):.6e} 0 5p" in text
    assert f"tran 1p {cp.stop_time():.6e} 0 2p" in cp.deck_text("h.sp", "n.sp", VDD, {"vdd": VDD})


def test_run_stops_cover_the_last_drop_and_sample_and_the_idle_period_only_when_full():
    period = max(bias.MEASURED.values())
    edge = bias.FIRST_EDGE + period * bias.T_REF
    code = bias.PLAN[period][0]
    dn_fall = edge + bias.UP_START + bias.t_oc(code) + bias.DN_AFTER_DIV + bias.t_oc(code)
    sample = edge + bias.UP_START + bias.t_oc(code) + bias.SHIFT + bias.CKADC_AFTER_DIV
    (base, shifted), steps = bias.run_stops(full=False)
    assert base >= dn_fall + bias.SETTLE + 300e-12 and shifted >= sample
    assert base < bias.FIRST_EDGE + bias.IDLE * bias.T_REF and steps == bias.MAX_STEPS
    (base, shifted), steps = bias.run_stops(full=True)
    assert base > bias.FIRST_EDGE + (bias.IDLE + 0.8) * bias.T_REF and steps == (bias.FULL_STEP,)


def test_run_deck_hands_a_newton_stop_back_for_a_smaller_step_and_fails_on_others(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    def fake_run(command, cwd, stdout, stderr, timeout):
        stdout.write(log)
        return Done()
    monkeypatch.setattr(bias.subprocess, "run", fake_run)
    log = "doAnalyses: TRAN:  Timestep too small; time = 3.512e-11\ntran simulation(s) aborted\n"
    with pytest.raises(ValueError):
        bias.run_deck(tmp_path, "bias", "wrdata waves.txt v(VC)\n", stop=35e-9)
    log = "Error on line 4: unable to find definition of model pmos_rvt\n"
    with pytest.raises(SystemExit):
        bias.run_deck(tmp_path, "bias", "wrdata waves.txt v(VC)\n", stop=35e-9)


@pytest.mark.parametrize("log, table_end, outcome", [
    ("doAnalyses: TRAN:  Timestep too small; time = 3.512e-11\n", 0.11e-9, ValueError),
    ("Note: Simulation executed from .control section\n", 0.11e-9, ValueError),
    ("Error on line 4: unable to find definition of model pmos_rvt\n", None, SystemExit),
    ("Note: Simulation executed from .control section\n", 20e-9, None),
])
def test_pump_run_deck_sorts_its_failures(tmp_path, monkeypatch, log, table_end, outcome):
    class Done:
        returncode = 0 if table_end else 1

    def fake_run(command, cwd, stdout, stderr, timeout):
        stdout.write(log)
        if table_end:
            _wrdata(tmp_path / "waves.txt", table_end)
        return Done()
    monkeypatch.setattr(cp.subprocess, "run", fake_run)
    if outcome is None:
        assert cp.run_deck(tmp_path, "* cp\n", 20e-9)["time"][-1] == pytest.approx(20e-9)
    else:
        with pytest.raises(outcome):
            cp.run_deck(tmp_path, "* cp\n", 20e-9)
