import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import cpu_table, signoff_env  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cpu_run"
START = 1.8e9
# wall seconds of each run, set on the copied logs since git keeps no times
WALL = {("refbuf", "tt"): 18.0, ("refbuf", "ss"): 30.0, ("dco", "tt"): 252.0, ("dco", "ss"): 540.0}
TABLE = """\
| bench | tt CPU | tt wall | ss CPU | ss wall | CPU | wall |
|---|---:|---:|---:|---:|---:|---:|
| dco | 7.9 | 4.2 | 10.2 | 9.0 | 18.2 | 13.2 |
| refbuf | 0.1 | 0.3 | 0.1 | 0.5 | 0.2 | 0.8 |
| total | 8.0 | 4.5 | 10.4 | 9.5 | 18.4 | 14.0 |"""


def _run(tmp_path):
    folder = tmp_path / "pll"
    shutil.copytree(CASE, folder)
    for (bench, corner), seconds in WALL.items():
        run = folder / "spec" / bench / corner
        for log in run.glob("*.log"):
            os.utime(log.with_name(log.name + ".cmd"), (START, START))
            os.utime(log, (START + seconds, START + seconds))
    return folder


def test_a_known_run_gives_the_known_table(tmp_path, capsys):
    assert cpu_table.main([str(_run(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert out.startswith(TABLE + "\n")
    assert "took 30.0 minutes" in out


def test_only_cpu_minutes_is_read():
    assert cpu_table.cpu_minutes("minutes = 4.2\ncpu_seconds = 30\ncpu_minutes = 7.915\n") == pytest.approx(7.915)
    assert cpu_table.cpu_minutes("minutes = 4.2\n") is None


def test_a_run_without_cpu_minutes_leaves_its_totals_open(tmp_path, capsys):
    folder = _run(tmp_path)
    log = folder / "spec" / "refbuf" / "ss" / "run.log"
    log.write_text("edge_ps = 17.4988\n")
    os.utime(log, (START + 30, START + 30))
    assert cpu_table.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "| refbuf | 0.1 | 0.3 | – | 0.5 | – | 0.8 |" in captured.out
    assert "| total | 8.0 | 4.5 | – | 9.5 | – | 14.0 |" in captured.out
    assert "refbuf at ss" in captured.err


def test_a_missing_report_fails(tmp_path):
    folder = _run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(SystemExit, match="no report"):
        cpu_table.main([str(folder)])


@pytest.mark.parametrize("text", ['{"verdict": "OPEN", "checks": ', '[1, 2]', '{"checks": {"lock": {"seconds": 0}}}'])
def test_a_garbled_report_fails(tmp_path, text):
    folder = _run(tmp_path)
    (folder / "report.json").write_text(text)
    with pytest.raises(SystemExit):
        cpu_table.main([str(folder)])


def test_a_garbled_figure_fails(tmp_path):
    folder = _run(tmp_path)
    (folder / "spec" / "dco" / "tt" / "command.log").write_text("cpu_minutes = lots\n")
    with pytest.raises(SystemExit, match="not a number"):
        cpu_table.main([str(folder)])


def test_a_run_without_its_log_or_start_fails(tmp_path):
    folder = _run(tmp_path)
    (folder / "spec" / "dco" / "ss" / "command.log.cmd").unlink()
    with pytest.raises(SystemExit, match="start is unknown"):
        cpu_table.main([str(folder)])
    (folder / "spec" / "dco" / "ss" / "command.log").unlink()
    with pytest.raises(SystemExit, match="no log"):
        cpu_table.main([str(folder)])


# THE BENCHES' OWN FIGURE

def test_cpu_minutes_counts_children(capsys):
    before = signoff_env.cpu_minutes()
    os.system(f"{sys.executable} -c 'sum(range(3_000_000))'")
    assert signoff_env.cpu_minutes() > before
    signoff_env.print_cpu_minutes()
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "cpu_minutes" and float(value) >= 0


# THE BUDGET BY PART

def test_the_budget_sums_each_part_and_names_parts_not_built():
    runs = {"lock10": {"tt": (61.0, 54.0), "ss": (140.0, 90.0)}, "refbuf": {"tt": (0.2, 0.2)},
            "dco": {"tt": (9.8, 8.0)}}
    lines = cpu_table.budget_table(runs)
    assert "| lock10 | lock10 | 190 | 201.0 | over |" in lines
    assert "| block benches | dco, refbuf | 110 | 10.0 | within |" in lines
    assert "| spur | spur | 35 | – | not built, about 40 expected |" in lines
    assert lines[-1].startswith("| total, with the estimates of parts not built | | 576 | 351.0 |")


def test_a_bench_outside_the_budget_fails():
    with pytest.raises(cpu_table.ReportError, match="no CPU budget for nokit"):
        cpu_table.budget_table({"nokit": {"tt": (1.0, 1.0)}})


def test_a_part_with_an_open_run_says_so():
    lines = cpu_table.budget_table({"model": {"tt": (None, 30.0), "ss": (11.0, 12.0)}})
    assert "| model | model | 36 | 11.0 | open (a run printed no CPU minutes) |" in lines
