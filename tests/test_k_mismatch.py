import numpy as np
import pytest

from bench import k_mismatch, sacomp_offset

NETLIST = """.subckt atc_cp VDD VSS UP
NSOURCE XP IBP VDD VDD pmos_lvt l=200n nfin=40
CWXP XP VSS 1f
NUPCAS VC UPG XP VDD pmos_slvt l=60n nfin=4
.ends atc_cp
.subckt other A
NX A A A A nmos_lvt l=20n nfin=1
.ends other
"""


def test_devices_read_names_fins_and_length_of_one_cell_only():
    assert sacomp_offset.devices(NETLIST, "atc_cp") == [("nsource", 40.0, pytest.approx(200e-9)),
                                                        ("nupcas", 4.0, pytest.approx(60e-9))]


def test_devices_fail_on_a_missing_cell_fin_count_or_length():
    with pytest.raises(ValueError):
        sacomp_offset.devices(NETLIST, "atc_bias")
    with pytest.raises(ValueError):
        sacomp_offset.devices(NETLIST.replace("nfin=4", ""), "atc_cp")
    with pytest.raises(ValueError):
        sacomp_offset.devices(NETLIST.replace("l=200n", "l=200x"), "atc_cp")


def test_draws_scale_with_gate_area():
    devices = [("a", 1.0, 20e-9), ("b", 16.0, 200e-9)] * 2000
    values = k_mismatch.draws(devices, 3).reshape(-1, 2)
    assert values[:, 0].std() == pytest.approx(0.015, rel=0.05)
    assert values[:, 1].std() == pytest.approx(0.015 / np.sqrt(160), rel=0.05)


def test_fins_only_draws_are_the_same_draws_scaled_by_fins():
    devices = [("a", 1.0, 20e-9), ("b", 16.0, 200e-9)]
    area, fins = k_mismatch.draws(devices, 17), k_mismatch.draws(devices, 17, "fins")
    assert fins[0] == area[0]
    assert fins[1] == pytest.approx(area[1] * np.sqrt(10))


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    devices = [("a", 4.0, 20e-9), ("b", 32.0, 60e-9)]
    assert np.array_equal(k_mismatch.draws(devices, 7), k_mismatch.draws(devices, 7))
    assert not np.array_equal(k_mismatch.draws(devices, 7), k_mismatch.draws(devices, 8))


def test_rule_runs_simulate_each_set_of_shifts_once():
    runs, plan = k_mismatch.rule_runs([("xcp.a", 4.0, 20e-9), ("xcp.b", 2.0, 20e-9)])
    assert len(runs) == len(k_mismatch.SEEDS)
    assert plan["area"] == plan["fins"]
    runs, plan = k_mismatch.rule_runs([("xcp.a", 4.0, 20e-9), ("xbias.nmaster", 16.0, 200e-9)])
    assert len(runs) == 2 * len(k_mismatch.SEEDS)
    assert runs[plan["area"][17]] == "17" and runs[plan["fins"][17]] == "17_fins_only"


def test_alter_lines_name_the_instance_path():
    lines = k_mismatch.alter_lines([("xcp.nsource", 40.0, 200e-9)], [0.0021])
    assert lines == ["alter @n.xcp.nsource[delvtrand]=0.0021"]


def test_with_alters_puts_the_shifts_before_the_transient_and_the_start_ahead_of_control():
    deck = "* t\nR1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    text = k_mismatch.with_alters(deck, ["alter @n.x.n1[delvtrand]=0.001"], {"a": 0.25})
    assert text.index(".ic v(a)=0.250000") < text.index(".control") < text.index("alter") < text.index("tran")


def test_with_alters_fails_without_a_control_block():
    with pytest.raises(ValueError):
        k_mismatch.with_alters("* t\nR1 a 0 1\n.end\n", [])


def test_spread_picks_the_worst_seed_in_both_orders():
    assert k_mismatch.spread({1: 0.95, 2: 0.91, 3: 0.99})[3] == 2
    assert k_mismatch.spread({1: 0.91, 2: 0.95, 3: 0.99})[3] == 1
    assert k_mismatch.spread({1: 1.04, 2: 0.96})[3] == 1
    assert k_mismatch.spread({1: 0.96, 2: 1.04})[3] == 2


def test_spread_gives_least_median_and_greatest():
    least, median, greatest, _worst = k_mismatch.spread({1: 0.95, 2: 0.91, 3: 0.99})
    assert (least, median, greatest) == (0.91, 0.95, 0.99)


def test_spread_fails_on_no_or_a_broken_gain():
    with pytest.raises(ValueError):
        k_mismatch.spread({})
    with pytest.raises(ValueError):
        k_mismatch.spread({1: 0.95, 2: float("nan")})
