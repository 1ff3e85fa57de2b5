import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import sacomp_offset  # noqa: E402

NETLIST = """* two cells
.subckt other A B
NOTHER A B VSS VSS nmos_lvt l=20n nfin=99
.ends other
.subckt atc_sacomp VDD VSS CK INP INN Q QB
NINP DRAINP INP TAIL VSS nmos_lvt l=20n nfin=48 $ pair
NLATP LATP LATN DRAINP VSS nmos_lvt l=20n nfin=6
CWINP INP VSS {0.15f*wfac}
.ends atc_sacomp
"""


# DEVICE LIST

def test_devices_of_the_named_cell_only():
    assert sacomp_offset.devices(NETLIST, "atc_sacomp") == [("ninp", 48.0, 20e-9), ("nlatp", 6.0, 20e-9)]


@pytest.mark.parametrize("length", ["200n", "0.2u", "2e-7", "200nm", "0.2U", "2.0E-7"])
def test_device_length_in_any_unit(length):
    netlist = NETLIST.replace("NLATP LATP LATN DRAINP VSS nmos_lvt l=20n", "NLATP LATP LATN DRAINP VSS nmos_lvt l=" + length)
    assert sacomp_offset.devices(netlist, "atc_sacomp")[1][2] == pytest.approx(200e-9, rel=1e-12)


def test_device_continued_on_a_plus_line_and_comments_ignored():
    netlist = NETLIST.replace("nmos_lvt l=20n nfin=48 $ pair", "nmos_lvt $ nfin=2 l=1u\n+ l=60n nfin=48")
    assert sacomp_offset.devices(netlist, "atc_sacomp")[0] == ("ninp", 48.0, pytest.approx(60e-9))


def test_fingers_and_multiplier_count_as_fins():
    netlist = NETLIST.replace("l=20n nfin=6", "l=20n nfin=6 nf=2 m=3")
    assert sacomp_offset.devices(netlist, "atc_sacomp")[1] == ("nlatp", 36.0, 20e-9)


@pytest.mark.parametrize("garbled", ["l=20n nfin=6 l=40n", "l={lmin} nfin=6", "l=20 nfin=6", "l=20n nfin=six",
                                     "nfin=6", "l= nfin=6", "l=20n nfin=0", "l=-20n nfin=6"])
def test_garbled_device_line_fails(garbled):
    with pytest.raises(ValueError):
        sacomp_offset.devices(NETLIST.replace("l=20n nfin=6", garbled), "atc_sacomp")


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        sacomp_offset.devices(NETLIST.replace("nfin=6", ""), "atc_sacomp")


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        sacomp_offset.devices(NETLIST, "atc_missing")


# SHIFTS

def test_sigma_of_a_minimum_device_and_of_a_long_master():
    assert sacomp_offset.threshold_sigma(1, 20e-9) == pytest.approx(15e-3)
    assert sacomp_offset.threshold_sigma(16, 200e-9) == pytest.approx(1.186e-3, abs=0.001e-3)
    assert sacomp_offset.threshold_sigma(16, 200e-9, "fins") == pytest.approx(3.75e-3)
    assert sacomp_offset.threshold_sigma(4, 20e-9) == pytest.approx(7.5e-3)


def test_unknown_rule_fails():
    with pytest.raises(ValueError):
        sacomp_offset.threshold_sigma(1, 20e-9, "length")


def test_shift_sigma_falls_as_root_of_fins():
    narrow = sacomp_offset.shifts([("a", 4.0, 20e-9)] * 2000, 3)
    wide = sacomp_offset.shifts([("a", 16.0, 20e-9)] * 2000, 3)
    assert wide == pytest.approx(narrow / 2)
    assert narrow.std() == pytest.approx(0.015 / 2, rel=0.05)


def test_both_rules_scale_the_same_draws():
    devices = [("short", 4.0, 20e-9), ("long", 16.0, 200e-9)]
    area, fins = sacomp_offset.shifts(devices, 5), sacomp_offset.shifts(devices, 5, "fins")
    assert area[0] == fins[0]
    assert area[1] == pytest.approx(fins[1] / np.sqrt(10))


def test_shifts_repeat_for_a_seed():
    devices = [("a", 4.0, 20e-9), ("b", 48.0, 20e-9)]
    assert np.array_equal(sacomp_offset.shifts(devices, 7), sacomp_offset.shifts(devices, 7))
    assert not np.array_equal(sacomp_offset.shifts(devices, 7), sacomp_offset.shifts(devices, 8))


def test_alter_lines_name_every_device():
    lines = sacomp_offset.alter_lines([("ninp", 48.0, 20e-9), ("nlatp", 6.0, 20e-9)], [0.002, -0.001])
    assert lines.splitlines() == ["alter @n.xdut.ninp[delvtrand]=0.002",
                                  "alter @n.xdut.nlatp[delvtrand]=-0.001"]


# SEARCH

def decisions_at(threshold, calls):
    def decide(workdir, header, netlist, alters, seed, differential, vmid):
        calls.append((differential, vmid))
        return differential > threshold
    return decide


@pytest.mark.parametrize("threshold", [0.0033, -0.0071])
def test_search_finds_a_known_threshold_at_its_common_mode(monkeypatch, threshold):
    calls = []
    monkeypatch.setattr(sacomp_offset, "decide", decisions_at(threshold, calls))
    found = sacomp_offset.offset(None, "", "", "", 1, 0.35)
    assert found == pytest.approx(threshold, abs=0.1e-3)
    assert len(calls) == sacomp_offset.ITERATIONS
    assert {vmid for _, vmid in calls} == {0.35}


def test_search_near_a_known_offset_takes_fewer_runs(monkeypatch):
    calls = []
    monkeypatch.setattr(sacomp_offset, "decide", decisions_at(-0.0052, calls))
    found = sacomp_offset.offset(None, "", "", "", 1, 0.47, near=-0.0061)
    assert found == pytest.approx(-0.0052, abs=0.13e-3)
    assert len(calls) == sacomp_offset.NEAR_ITERATIONS


@pytest.mark.parametrize("threshold", [0.0021, -0.0143])
def test_search_near_a_wrong_guess_falls_back_to_the_span(monkeypatch, threshold):
    calls = []
    monkeypatch.setattr(sacomp_offset, "decide", decisions_at(threshold, calls))
    found = sacomp_offset.offset(None, "", "", "", 1, 0.47, near=-0.0061)
    assert found == pytest.approx(threshold, abs=0.1e-3)
    assert len(calls) == sacomp_offset.NEAR_ITERATIONS + sacomp_offset.ITERATIONS


@pytest.mark.parametrize("threshold", [0.05, -0.05])
def test_search_outside_the_span_fails(monkeypatch, threshold):
    monkeypatch.setattr(sacomp_offset, "decide", decisions_at(threshold, []))
    with pytest.raises(RuntimeError):
        sacomp_offset.offset(None, "", "", "", 1, 0.42)


# COMMON MODES

def test_common_modes_are_the_end_and_middle_taps(monkeypatch):
    monkeypatch.setitem(sacomp_offset.LADDER, "tt", (0.32, 0.032))
    modes = sacomp_offset.common_modes("tt")
    assert modes["low"] == pytest.approx(0.328)
    assert modes["mid"] == pytest.approx(0.40)
    assert modes["high"] == pytest.approx(0.472)


def test_corner_without_a_ladder_fails():
    with pytest.raises(ValueError):
        sacomp_offset.common_modes("nokit")


# READING

def fake_run(stdout, returncode=0):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


def test_reading_q_high_means_inp_above(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run("reading = 0.70 0.01\n"))
    assert sacomp_offset.decide(tmp_path, "h", "n", "", 1, 0.001, 0.42)
    monkeypatch.setattr(subprocess, "run", fake_run("reading = 0.01 0.70\n"))
    assert not sacomp_offset.decide(tmp_path, "h", "n", "", 1, 0.001, 0.42)


def test_deck_puts_the_inputs_about_the_common_mode(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run("reading = 0.70 0.01\n"))
    sacomp_offset.decide(tmp_path, "h", "n", "", 4, 0.002, 0.35)
    deck = (tmp_path / "offset_seed04.sp").read_text()
    assert "VINP inpsource 0 0.3510000" in deck
    assert "VINN innsource 0 0.3490000" in deck


@pytest.mark.parametrize("stdout, returncode", [("offset: no reading\n", 0),
                                                ("reading = 0.70\n", 0),
                                                ("reading = 0.70 0.01\n", 1)])
def test_garbled_or_failed_run_fails(monkeypatch, tmp_path, stdout, returncode):
    monkeypatch.setattr(subprocess, "run", fake_run(stdout, returncode))
    with pytest.raises(RuntimeError):
        sacomp_offset.decide(tmp_path, "h", "n", "", 1, 0.001, 0.42)


# SUMMARY

def test_summary_known_sigma_and_largest_in_both_orders():
    for values in ([1.0, -3.0, 1.0, -1.0], [-1.0, 1.0, -3.0, 1.0]):
        sigma, mean, largest = sacomp_offset.summary(values)
        assert sigma == pytest.approx(np.sqrt(11.0 / 3.0))
        assert mean == pytest.approx(-0.5)
        assert largest == 3.0


@pytest.mark.parametrize("values", [[], [2.0], [1.0, float("nan")]])
def test_summary_of_too_few_or_bad_offsets_fails(values):
    with pytest.raises(ValueError):
        sacomp_offset.summary(values)


# RULES

def fake_measure(calls):
    def measure(alters, seed):
        calls.append(seed)
        value = 1e-3 * seed + 1e-4 * len(calls)
        return {"low": value, "mid": value + 1e-4, "high": value - 1e-4}
    return measure


def test_minimum_length_seeds_are_measured_once_for_both_rules():
    calls = []
    tables = sacomp_offset.rule_tables([("a", 4.0, 20e-9), ("b", 2.0, 20e-9)], fake_measure(calls))
    assert calls == list(sacomp_offset.SEEDS)
    assert tables["area"] == tables["fins"]


def test_long_devices_are_measured_under_each_rule():
    calls = []
    tables = sacomp_offset.rule_tables([("a", 4.0, 20e-9), ("b", 16.0, 200e-9)], fake_measure(calls))
    assert calls == [seed for seed in sacomp_offset.SEEDS for _ in range(2)]
    assert tables["area"]["mid"][0] != tables["fins"]["mid"][0]
    assert len(tables["fins"]["low"]) == len(sacomp_offset.SEEDS)


def test_report_gives_the_row_figure_and_the_fins_only_bound(capsys):
    table = {"low": [1e-3, -1e-3], "mid": [3e-3, -3e-3], "high": [0.0, 2e-3]}
    sacomp_offset.report(table, {"low": 0.3, "mid": 0.4, "high": 0.5}, "_fins_only")
    words = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(words["offset_sigma_mv_fins_only"]) == pytest.approx(6 / np.sqrt(2), abs=1e-3)
    assert float(words["offset_max_mv_fins_only"]) == pytest.approx(3.0)
    assert "offset_sigma_mv" not in words
