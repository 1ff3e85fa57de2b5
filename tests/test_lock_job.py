import io
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import lock_job  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lock_run"
CONFIG = ROOT / "signoff" / "pll.toml"


def _build(tmp_path, case, plot=True):
    """A signoff build folder holding one settling run's case, as signoff sim leaves it."""
    spec = tmp_path / "build" / "pll.sim.loop" / "spec"
    shutil.copytree(CASES / case, spec)
    if plot:
        (spec / "loop" / "tt" / "lock_transient.png").write_bytes(b"\x89PNG case")
    return tmp_path / "build"


def _main(build, tmp_path, config=CONFIG):
    plot = tmp_path / "doc" / "lock_tt.png"
    lock_job.main(["--no-run", "--config", str(config), "--build", str(build), "--plot", str(plot)])
    return plot


def _limits(tmp_path, freq_max, trail_min):
    path = tmp_path / "limits" / "lock.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f'name = "pll"\n\n[[spec]]\nname = "lock"\nfigure = "loop.freq_err_ppm"\nmax = {freq_max}\nunit = "ppm"\n\n'
                    f'[[spec]]\nname = "trail"\nfigure = "loop.min_trail_ps"\nmin = {trail_min}\nunit = "ps"\n')
    return path


# ROWS AND LIMITS

def test_lock_rows_come_from_the_locked_limits():
    rows = {row["name"]: row for row in lock_job.lock_rows(lock_job.spec_rows(CONFIG), "tt")}
    assert set(rows) >= {"lock_tt", "lock", "trail"}
    assert "agree" not in rows
    assert rows["lock"]["max"] == 200 and rows["trail"]["min"] == 150


def test_a_row_for_another_corner_is_left_out():
    rows = {row["name"] for row in lock_job.lock_rows(lock_job.spec_rows(CONFIG), "ss")}
    assert "lock_tt" not in rows and "lock" in rows


def test_a_lone_max_bounds_the_magnitude():
    row = {"max": 200}
    assert lock_job.holds(row, -14.9) and lock_job.holds(row, 199.0)
    assert not lock_job.holds(row, -412.0) and not lock_job.holds(row, 201.0)
    assert not lock_job.holds(row, float("nan"))


def test_a_min_is_a_floor():
    row = {"min": 150}
    assert lock_job.holds(row, 182.4) and not lock_job.holds(row, 120.0)


def test_no_lock_row_fails(tmp_path):
    path = tmp_path / "none.toml"
    path.write_text('[[spec]]\nname = "agree"\nfigure = "loop.tau_err_pct"\nmax = 20\n')
    with pytest.raises(lock_job.ReportError):
        lock_job.lock_rows(lock_job.spec_rows(path), "tt")


# WHOLE JOB ON RECORDED RUNS

def test_a_locked_run_passes_and_copies_the_plot(tmp_path, capsys):
    plot = _main(_build(tmp_path, "locked"), tmp_path)
    out = capsys.readouterr().out
    assert plot.read_bytes() == b"\x89PNG case"
    assert "lock_tt    loop.freq_err_ppm = -14.9 ppm" in out
    assert "trail      loop.min_trail_ps = 182.4 ps" in out
    assert "loop.lock_held = 1 " in out
    assert "loop.freq_err_16_ppm = 91.2 ppm" in out
    assert "FAILED" not in out
    assert "locked at tt" in out


def test_a_run_that_did_not_lock_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="did not lock"):
        _main(_build(tmp_path, "unlocked"), tmp_path)
    out = capsys.readouterr().out
    assert "loop.freq_err_ppm = -412 ppm" in out and "FAILED" in out
    assert (tmp_path / "doc" / "lock_tt.png").is_file()


def test_the_limit_is_read_not_fixed(tmp_path):
    with pytest.raises(SystemExit, match="did not lock"):
        _main(_build(tmp_path, "locked"), tmp_path, _limits(tmp_path, 10, 150))
    with pytest.raises(SystemExit, match="did not lock"):
        _main(_build(tmp_path / "again", "locked"), tmp_path, _limits(tmp_path, 200, 190))


def test_a_missing_report_fails(tmp_path):
    build = _build(tmp_path, "locked")
    (build / "pll.sim.loop" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="no values"):
        _main(build, tmp_path)


def test_a_report_without_the_lock_rows_fails(tmp_path):
    build = _build(tmp_path, "locked")
    (build / "pll.sim.loop" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                                "agree,tt,20.8,%,schematic\n")
    with pytest.raises(SystemExit, match="did not lock"):
        _main(build, tmp_path)


def test_an_empty_report_fails(tmp_path):
    build = _build(tmp_path, "locked")
    (build / "pll.sim.loop" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no figures"):
        _main(build, tmp_path)


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nlock,tt,locked,ppm,schematic\n",
                                  "name;value\nlock;-14.9\n",
                                  "\x00\x01garbage"])
def test_a_garbled_report_fails(tmp_path, text):
    build = _build(tmp_path, "locked")
    (build / "pll.sim.loop" / "spec" / "values.csv").write_text(text)
    with pytest.raises(SystemExit):
        _main(build, tmp_path)


def test_a_run_without_a_plot_fails(tmp_path):
    with pytest.raises(SystemExit, match="no plot"):
        _main(_build(tmp_path, "locked", plot=False), tmp_path)


# FOLLOWING THE LOG

def test_follow_prints_new_lines_and_skips_an_old_log(tmp_path, monkeypatch):
    monkeypatch.setattr(lock_job, "POLL_SECONDS", 0.05)
    log = tmp_path / "command.log"
    log.write_text("old run\n")
    os.utime(log, (time.time() - 3600, time.time() - 3600))
    since = time.time() - 1
    writer = ("import time\n"
              f"open({str(log)!r}, 'w').close()\n"
              "for i in range(3):\n"
              "    time.sleep(0.2)\n"
              f"    open({str(log)!r}, 'a').write(f'progress: {{i}} of 3\\n')\n"
              f"open({str(log)!r}, 'a').write('freq_err_ppm = -14.9')\n")
    out = io.StringIO()
    assert lock_job.follow(log, subprocess.Popen([sys.executable, "-c", writer]), since, out) == 0
    assert out.getvalue().splitlines() == ["  | progress: 0 of 3", "  | progress: 1 of 3", "  | progress: 2 of 3",
                                           "  | freq_err_ppm = -14.9"]


def test_follow_returns_the_exit_of_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lock_job, "POLL_SECONDS", 0.05)
    out = io.StringIO()
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(2)"])
    assert lock_job.follow(tmp_path / "never.log", process, time.time(), out) == 2
    assert out.getvalue() == ""
