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
    logic clk_ref = 0, rst_n = 1, run = 0, qnc_en = 1, load = 0, recentre_enable = 0;
    logic signed [2:0] y = 0, e_hat = 0;
    logic signed [7:0] alpha = 0;
    logic [7:0] kp = 0, ki = 0;
    logic [6:0] fine_preset = 32, band_step = 0;
    logic signed [3:0] qnc;
    logic [63:0] ft;
    logic [5:0] cb;
    logic [6:0] code, fine_base;
    logic clamp, recentre;
    logic signed [8:0] integ_code, recentre_code;
    logic signed [23:0] phase_qnc;
    integer file, got, vy, ve, va, vkp, vki, vpre, vload, venable, vstep;
    atc_qnc differentiator (.clk_ref, .rst_n, .run, .qnc_en, .e_hat, .correction(qnc));
    atc_filter dut (.clk_ref, .rst_n, .run, .y, .alpha, .qnc, .kp, .ki, .fine_preset,
                    .band_preset(6'd31), .load, .recentre_enable, .reload_enable(1'b0), .band_step, .ft, .cb, .code, .clamp,
                    .fine_base, .integ_code, .phase_qnc, .recentre, .recentre_code);
    initial begin
        file = $fopen("vectors.txt", "r");
        #100 rst_n = 0;
        #1000 rst_n = 1;
        run = 1;
        while (!$feof(file)) begin
            got = $fscanf(file, "%d %d %d %d %d %d %d %d %d\\n", vy, ve, va, vkp, vki, vpre, vload, venable,
                          vstep);
            if (got == 9) begin
                y = vy; e_hat = ve; alpha = va; kp = vkp; ki = vki; fine_preset = vpre;
                load = vload; recentre_enable = venable; band_step = vstep;
                #1000 clk_ref = 1;
                #1000 clk_ref = 0;
                $display("%0d %0d %0d %0d %0d %0d", code, clamp, dut.phase, dut.integ, cb, fine_base);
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


def vectors(seed, recentre):
    """Stretches of one sign, which drive the phase and the integrator into their limits.

    Each stretch loads its own gains and preset at its first edge.
    """
    rng = np.random.default_rng(seed)
    rows = []
    for stretch in range(40):
        bias = rng.integers(-2, 3)
        kp, ki, preset = int(rng.integers(1, 256)), int(rng.integers(1, 256)), int(rng.integers(0, 65))
        step = int(rng.integers(20, 61)) if recentre else 0
        for index in range(int(rng.integers(5, 60))):
            y = int(np.clip(bias + rng.integers(-1, 2), -2, 2))
            rows.append((y, int(rng.integers(-1, 3)), int(rng.integers(-128, 128)), kp, ki, preset,
                         int(index == 0), int(recentre), step))
    return rows


@pytest.mark.parametrize("recentre", [False, True])
def test_twin_matches_the_rtl_edge_by_edge(tmp_path, recentre):
    rows = vectors(11, recentre)
    lines = run_rtl(tmp_path, rows)
    assert len(lines) == len(rows)

    twin = logic.Filter(kp=0, ki=0, fine_preset=32, band_preset=31)
    steps = 0
    for (y, e_hat, alpha, kp, ki, preset, load, enable, step), line in zip(rows, lines):
        twin.kp, twin.ki, twin.fine_preset = kp, ki, preset
        twin.recentre_enable, twin.band_step = bool(enable), step
        twin.step(y, e_hat, alpha, load=bool(load))
        steps += twin.recentred
        assert [twin.code, int(twin.clamped), twin.phase, twin.integ, twin.band, twin.fine_base] == \
            [int(value) for value in line]
    assert (steps > 10) == recentre
