import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402

HARNESS = """`timescale 1ps/1fs
module twin_tb;
    logic clk_ref = 0, rst_n = 1, run = 0, qnc_en = 1, load = 0, recentre_enable = 0, reload_enable = 0;
    logic end_code = 0, hold = 0;
    logic signed [2:0] y = 0, e_hat = 0;
    logic signed [7:0] alpha = 0;
    logic [7:0] kp = 0, ki = 0;
    logic [6:0] fine_preset = 32, band_step = 0;
    logic signed [3:0] qnc;
    logic [63:0] ft;
    logic [5:0] cb;
    logic [6:0] code, fine_base;
    logic clamp, rail, recentre;
    logic signed [8:0] integ_code, recentre_code;
    logic signed [23:0] phase_qnc;
    logic signed [35:0] level_taken;
    integer file, got, vy, ve, va, vkp, vki, vpre, vload, venable, vstep, vreload, vend, vhold, vrun;
    atc_qnc differentiator (.clk_ref, .rst_n, .run(run && !hold && !end_code), .hold, .qnc_en, .e_hat,
                            .correction(qnc));
    atc_filter dut (.clk_ref, .rst_n, .run, .end_code, .hold, .y, .alpha, .qnc, .kp, .ki, .fine_preset,
                    .band_preset(6'd31), .load, .recentre_enable, .reload_enable, .band_step, .ft, .cb, .code, .clamp,
                    .rail, .fine_base, .integ_code, .phase_qnc, .recentre, .recentre_code);
    initial begin
        file = $fopen("vectors.txt", "r");
        #100 rst_n = 0;
        #1000 rst_n = 1;
        run = 1;
        while (!$feof(file)) begin
            got = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d\\n", vy, ve, va, vkp, vki, vpre, vload,
                          venable, vstep, vreload, vend, vhold, vrun);
            if (got == 13) begin
                y = vy; e_hat = ve; alpha = va; kp = vkp; ki = vki; fine_preset = vpre;
                load = vload; recentre_enable = venable; band_step = vstep; reload_enable = vreload;
                end_code = vend; hold = vhold; run = vrun;
                #1000 level_taken = dut.fine_level;
                clk_ref = 1;
                #1000 clk_ref = 0;
                $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", code, clamp, dut.phase, dut.integ, cb,
                         fine_base, level_taken, dut.shape_error, rail, recentre, dut.integ_mean, integ_code);
            end
        end
        $finish;
    end
endmodule
"""


def run_rtl(tmp_path, rows):
    (tmp_path / "vectors.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    (tmp_path / "twin_tb.sv").write_text(HARNESS)
    sources = [str(ROOT / "rtl" / name) for name in ("atc_qnc.sv", "atc_filter.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "twin_tb", "-o", "twin.vvp", "twin_tb.sv", *sources],
                   cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "twin.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    return [line.split() for line in out.stdout.splitlines() if not line.startswith(("twin_tb", "VCD"))]


def vectors(seed, recentre, restarts=False):
    """Stretches of one sign, which drive the phase and the integrator into their limits.

    Each stretch loads its own gains and preset at its first edge. With re-centring on,
    some stretches also let the loop restart one band over from a rail. With restarts,
    one period in seven reads an end code and every fifth stretch holds for six periods
    as an FDC restart does, with run low from its third.
    """
    rng = np.random.default_rng(seed)
    rows = []
    for stretch in range(40):
        bias = rng.integers(-2, 3)
        kp, ki, preset = int(rng.integers(1, 256)), int(rng.integers(1, 256)), int(rng.integers(0, 65))
        step = int(rng.integers(20, 61)) if recentre else 0
        reload = int(recentre and stretch % 3 == 2)
        for index in range(int(rng.integers(5, 60))):
            y = int(np.clip(bias + rng.integers(-1, 2), -2, 2))
            end = int(restarts and len(rows) % 7 == 3)
            hold = int(restarts and stretch % 5 == 4 and 1 <= index <= 6)
            run = int(not (hold and index >= 3))
            rows.append((y, int(rng.integers(-1, 3)), int(rng.integers(-128, 128)), kp, ki, preset,
                         int(index == 0), int(recentre), step, reload, end, hold, run))
    return rows


def settled_vectors(seed):
    """y steered to hold the phase within a cycle or two, with small gains, so that the PI
    output sits between codes and drifts slowly and the ΔΣ does the work."""
    rng = np.random.default_rng(seed)
    rows, phase = [], 0.0
    for stretch in range(6):
        kp, ki, preset = int(rng.integers(1, 24)), int(rng.integers(0, 4)), int(rng.integers(8, 57))
        alpha = int(rng.integers(-128, 128))
        for index in range(400):
            phase = 0.0 if index == 0 else phase
            y = int(np.clip(-np.floor(phase + alpha / 256 + 0.5) + rng.integers(-1, 2), -2, 2))
            phase += y + alpha / 256
            rows.append((y, int(rng.integers(-1, 3)), alpha, kp, ki, preset, int(index == 0), 0, 0, 0, 0, 0, 1))
    return rows


def replay(rows, lines):
    twin = logic.Filter(kp=0, ki=0, fine_preset=32, band_preset=31)
    steps = reloads = dithered = 0
    for (y, e_hat, alpha, kp, ki, preset, load, enable, step, reload, end, hold, run), line in zip(rows, lines):
        twin.kp, twin.ki, twin.fine_preset = kp, ki, preset
        twin.recentre_enable, twin.band_step, twin.reload_enable = bool(enable), step, bool(reload)
        band = twin.band
        twin.step(y, e_hat, alpha, run=bool(run), load=bool(load), end_code=bool(end), hold=bool(hold))
        steps += twin.recentred
        reloads += twin.recentred and twin.integ == 0 and twin.phase == 0 and abs(twin.band - band) == 1
        plain = (twin.level + (1 << (logic.FINE_FRAC - 1))) >> logic.FINE_FRAC
        dithered += 0 < twin.code < logic.FINE_MAX and twin.code != plain
        assert [twin.code, int(twin.clamped), twin.phase, twin.integ, twin.band, twin.fine_base, twin.level,
                twin.shape_error, int(twin.rail), int(twin.recentred), twin.integ_mean, twin.integ_code] == \
            [int(value) for value in line]
    return steps, reloads, dithered


@pytest.mark.parametrize("recentre", [False, True])
def test_twin_matches_the_rtl_edge_by_edge(tmp_path, recentre):
    rows = vectors(11, recentre)
    lines = run_rtl(tmp_path, rows)
    assert len(lines) == len(rows)
    steps, reloads, dithered = replay(rows, lines)
    assert (steps > 10) == recentre
    assert (reloads > 0) == recentre


@pytest.mark.parametrize("recentre", [False, True])
def test_twin_matches_the_rtl_through_end_codes_and_restarts(tmp_path, recentre):
    rows = vectors(13, recentre, restarts=True)
    lines = run_rtl(tmp_path, rows)
    assert len(lines) == len(rows)
    assert sum(row[10] for row in rows) > 50 and sum(row[11] for row in rows) > 20
    steps, reloads, dithered = replay(rows, lines)
    assert (steps > 5) == recentre


def test_twin_matches_the_rtl_delta_sigma_between_codes(tmp_path):
    rows = settled_vectors(12)
    lines = run_rtl(tmp_path, rows)
    assert len(lines) == len(rows)
    steps, reloads, dithered = replay(rows, lines)
    assert steps == reloads == 0
    # the shaped code leaves the rounded output in a good share of the periods
    assert dithered > len(rows) // 10
