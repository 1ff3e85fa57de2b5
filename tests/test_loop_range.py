import argparse
import json
from pathlib import Path

import pytest

from bench import loop, loops, loops_table

CASES = Path(__file__).parent / "cases" / "loops"


# POINT AND MODULI

@pytest.mark.parametrize("nint, alpha, moduli, base", [
    (16, 0.44921875, (16,), 7),    # N = 16.45
    (18, -0.44921875, (18,), 9),   # N = 17.55
    (20, 0.125, (20,), 11),        # the sign-off run
    (24, -0.44921875, (24,), 15),  # N = 23.55
    (16, 0.0, (16,), 7),
    (24, 0.0, (24,), 15),
])
def test_the_divider_fit_takes_the_point_s_own_nint(nint, alpha, moduli, base):
    assert loop.fit_moduli(nint, alpha) == (moduli, base)


@pytest.mark.parametrize("nint, alpha", [(15, 0.45), (16, -0.45), (24, 0.45), (25, -0.45), (12, 0.0)])
def test_a_point_outside_4_to_6_ghz_fails_and_names_the_range(nint, alpha):
    with pytest.raises(SystemExit, match="outside 16 to 24"):
        loop.fit_moduli(nint, alpha)


# ARGUMENTS

def test_no_arguments_give_the_sign_off_point(monkeypatch):
    monkeypatch.delenv(loop.ARGS_VARIABLE, raising=False)
    args = loop.parse_args(["loop"])
    assert (args.nint, args.alpha, args.n, args.fine_offset, args.single) == (20, 32, 20.125, 3, False)
    assert args.n == loop.N_TARGET


def test_a_point_reads_nint_alpha_and_its_options():
    args = loop.parse_args(["loop", "--nint", "16", "--alpha", "0.45", "--fine-offset", "0", "--single"])
    assert (args.nint, args.alpha, args.fine_offset, args.single) == (16, 115, 0, True)
    assert args.n == pytest.approx(16.44921875)
    args = loop.parse_args(["loop", "--nint", "24", "--alpha", "-0.45", "--single"])
    assert (args.alpha, args.n) == (-115, pytest.approx(23.55078125))


def test_the_arguments_may_come_from_the_environment(monkeypatch):
    monkeypatch.setattr("sys.argv", ["loop.py", "loop"])
    monkeypatch.setenv(loop.ARGS_VARIABLE, "--nint 18 --alpha -0.45 --single")
    args = loop.parse_args()
    assert (args.nint, args.alpha, args.single) == (18, -115, True)


@pytest.mark.parametrize("argv", [
    ["loop", "--nint", "16.45"],                          # N for Nint
    ["loop", "--nint", "1x6", "--single"],                # garbled Nint
    ["loop", "--nint", "16", "--alpha", "0.4.5", "--single"],  # garbled alpha
    ["loop", "--nint", "16", "--alpha", "nan", "--single"],
    ["loop", "--nint", "16", "--alpha", "0.5", "--single"],   # past the register
    ["loop", "--nint", "17", "--alpha", "-0.6", "--single"],
    ["loop", "--nint", "26", "--alpha", "0.25", "--single"],  # outside the range
    ["loop", "--nint", "16", "--alpha", "0.45"],          # a pair off ICP 20
    ["loop", "--cycles", "0"],
    ["loop", "--fine-offset", "-1"],
    ["lock10", "--nint", "16", "--alpha", "0.45"],
    ["lock10", "--single"],
    ["loop", "--gear"],                                   # gear only for the + run alone
])
def test_a_garbled_or_unusable_point_fails(argv):
    with pytest.raises(SystemExit):
        loop.parse_args(argv)


def test_the_preset_offset_follows_its_argument():
    assert loop.fine_offset(20, 0) == 0
    assert loop.fine_offset(40, 2) == -2
    assert loop.fine_offset(20) == loop.FINE_OFFSET


def test_the_default_deck_is_the_sign_off_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    bias = {"vdd": 0.7, "xbias.n1": 0.31234, "vmid": 0.35, "vc": 0.342}
    deck, _, _ = loop.write_settle_deck(tmp_path, 0.7, header, Path("/cells.spice"), "settle_top.vvp",
                                        loop.stop_time(loop.LOOP_CYCLES), bias, loop.STEP_PS)
    text = deck.read_text().replace(str(header), "$HEADER").replace(str(loop.ROOT), "$ROOT")
    assert text == (CASES / "settle_default.sp").read_text()


def test_gear_takes_the_cold_run_s_options_on_a_warm_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    bias = {"vmid": 0.35}
    deck, _, _ = loop.write_settle_deck(tmp_path, 0.7, header, Path("/cells.spice"), "settle_top.vvp", 20e-9,
                                        bias, loop.STEP_PS, gear=True)
    text = deck.read_text()
    assert ".option method=gear chgtol=1e-16\n" in text and "method=trap" not in text
    assert f"set xtrtol={loop.GEAR_TRTOL}" in text and loop.GEAR_TRTOL == 7
    header.write_text(".temp -40\n")
    deck, _, _ = loop.write_settle_deck(tmp_path, 0.7, header, Path("/cells.spice"), "settle_top.vvp", 20e-9,
                                        bias, loop.STEP_PS, gear=True)
    assert loop.SETTLE_COLD_OPTIONS in deck.read_text()


def test_points_of_make_loops_parse_and_cover_the_range():
    assert loops.parse_point("16+0.45") == (16, 0.45)
    assert loops.parse_point("24-0.45") == (24, -0.45)
    n = sorted(nint + alpha for nint, alpha in loops.POINTS)
    assert len(n) == 6 and n[0] == pytest.approx(16.45) and n[-1] == pytest.approx(23.55)
    for text in ("16.45", "x+0.45", "16+abc", "26+0.1", "+0.45"):
        with pytest.raises((SystemExit, argparse.ArgumentTypeError)):
            loops.parse_point(text)
    assert loops.bench_args(16, 0.45) == "--nint 16 --alpha 0.45 --fine-offset 0 --single --gear"


# TABLE

def _run(folder, name, record, log=None, ngspice=None):
    point = folder / name
    (point / "signoff/spec/loop/tt/late").mkdir(parents=True)
    if record is not None:
        (point / loops.RECORD).write_text(json.dumps(record))
    if log is not None:
        (point / "signoff/spec/loop/tt/command.log").write_text(log)
    if ngspice is not None:
        (point / "signoff/spec/loop/tt/late/loop.log").write_text(ngspice)
        (point / "signoff/spec/loop/tt/late/loop.sp").write_text("* deck\n.option method=trap chgtol=1e-16\n")
    return point


def _record(nint, alpha, code=0):
    return {"nint": nint, "alpha": alpha, "commit": "abc123", "corner": "tt", "exit": code, "minutes": 52.0,
            "command": f"LOOP_ARGS='{loops.bench_args(nint, alpha)}' signoff sim signoff/pll.toml loop --corner tt"}


def test_table_from_a_recorded_run_and_a_stop(tmp_path):
    _run(tmp_path, "N23.55", _record(24, -0.45), (CASES / "command_ran.log").read_text())
    _run(tmp_path, "N16.45", _record(16, 0.45, 1), (CASES / "command_stopped.log").read_text(),
         (CASES / "ngspice_stopped.log").read_text())
    text = loops_table.table(tmp_path)
    assert text.startswith("<!-- Generated by bench/loops_table.py")
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| 1") or line.startswith("| 2")}
    assert set(lines) == {"16.4492", "17.5508", "19.4492", "20.5508", "22.4492", "23.5508"}
    ran = lines["23.5508"]
    assert "| -0.450 |" in ran
    assert "+61.3 / 143.9" in ran and "| 801 |" in ran and "0.198 to 0.466" in ran
    assert "cycle 64, holds" in ran and "| no deck | 48.7 |" in ran and "`abc123`" in ran
    stopped = lines["16.4492"]
    assert "stopped: ngspice failed on loop.sp (exit 1)" in stopped
    assert "timestep too small at 18.900 ns (2.5 reference cycles after the step)" in stopped
    assert ", node xpd.reset" in stopped and "| trap | 21.4 |" in stopped
    for name in ("17.5508", "19.4492", "20.5508", "22.4492"):
        assert "| not run |" in lines[name]
    columns = {line.count("|") for line in text.splitlines() if line.startswith("| ")}
    assert columns == {10}


def test_a_point_run_twice_shows_both_runs_in_order(tmp_path):
    _run(tmp_path, "N16.45", _record(16, 0.45) | {"started": "2026-01-01 11:00:00 UTC"},
         (CASES / "command_ran.log").read_text().replace("23.550781", "16.449219"))
    _run(tmp_path, "N16.45-trap", _record(16, 0.45, 1) | {"started": "2026-01-01 10:00:00 UTC"},
         (CASES / "command_stopped.log").read_text(), (CASES / "ngspice_stopped.log").read_text())
    lines = [line for line in loops_table.table(tmp_path).splitlines() if line.startswith("| 16.4492")]
    assert len(lines) == 2
    assert "stopped" in lines[0] and "+61.3 / 143.9" in lines[1]


def test_table_tells_a_worst_window_apart_from_the_mean(tmp_path):
    log = (CASES / "command_ran.log").read_text()
    log = log.replace("freq_err_signed_ppm = 61.3", "freq_err_signed_ppm = -143.9")
    log = log.replace("freq_err_16_ppm = 143.9", "freq_err_16_ppm = 61.3")
    _run(tmp_path, "N23.55", _record(24, -0.45), log)
    assert "-143.9 / 61.3" in loops_table.table(tmp_path)


@pytest.mark.parametrize("change", [
    lambda log: log.replace("freq_err_16_ppm = 143.9", "freq_err_16_ppm = 1x3.9"),    # garbled value
    lambda log: log.replace("min_trail_ps = 801.2\n", ""),                           # figure missing, no stop
    lambda log: log + "vc_min_v = 0.2\n",                                            # printed twice
    lambda log: log.replace("n_target = 23.550781", "n_target = 20.125"),           # another point's log
])
def test_table_refuses_a_garbled_output(tmp_path, change):
    _run(tmp_path, "N23.55", _record(24, -0.45), change((CASES / "command_ran.log").read_text()))
    with pytest.raises(loops_table.TableError):
        loops_table.table(tmp_path)


def test_a_run_is_closed_by_its_record_or_by_signoff_s_summary(tmp_path):
    record = _record(24, -0.45) | {"exit": None}
    point = _run(tmp_path, "N23.55", record, (CASES / "command_ran.log").read_text())
    text = loops_table.table(tmp_path)
    assert "still running" in text
    assert {line.count("|") for line in text.splitlines() if line.startswith("| ")} == {10}
    (point / "signoff.log").write_text("row lock, 1 of 1 runs\nNot a sign-off. Schematic of atc_refbuf\n")
    assert "+61.3 / 143.9" in loops_table.table(tmp_path)


def test_table_refuses_missing_output(tmp_path):
    with pytest.raises(loops_table.TableError):
        loops_table.table(tmp_path / "none")
    with pytest.raises(loops_table.TableError):
        loops_table.table(tmp_path)                                   # no run at all
    _run(tmp_path, "N23.55", _record(24, -0.45))                      # ended, no bench log
    with pytest.raises(loops_table.TableError):
        loops_table.table(tmp_path)


def test_table_refuses_a_run_without_its_record(tmp_path):
    _run(tmp_path, "N23.55", None, (CASES / "command_ran.log").read_text())
    (tmp_path / "N23.55" / loops.RECORD).write_text("{not json")
    with pytest.raises(loops_table.TableError):
        loops_table.table(tmp_path)


def test_table_generator_fails_on_the_command_line(tmp_path):
    with pytest.raises(SystemExit, match="loops table"):
        loops_table.main([str(tmp_path / "none"), str(tmp_path / "table.md")])
    assert not (tmp_path / "table.md").exists()


def test_table_reads_the_recorded_run_at_n_23_55(tmp_path):
    # the bench's own output of the first `make loops` run at N = 23.55 on trap
    _run(tmp_path, "N23.55", _record(24, -0.45), (CASES / "command_n23.55.log").read_text())
    ran = [line for line in loops_table.table(tmp_path).splitlines() if line.startswith("| 23.5508")]
    assert len(ran) == 1
    assert "| +73.5 / 174.5 | 638 | 0.213 to 0.478 | cycle 78, holds | no deck | 47.6 |" in ran[0]
