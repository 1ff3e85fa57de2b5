import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import temperature as temperature_bench  # noqa: E402

# A made-up ring as in test_model_temperature: band 20 at fine 32 runs at 6.05 GHz at
# 25 C, 1/55 of a band a fine unit, PV 2 the middle setting; it slows 0.1 % a degree.
BAND_PERIOD = 1 / 5.92e9 - 1 / 6.05e9
PV_SPEED = (0.5, 0.75, 1.0, 1.25)


def ring(pv, band, fine, temperature):
    period = 1 / 6.05e9 + (band - 20) * BAND_PERIOD + (fine - 32) * BAND_PERIOD / 55
    return PV_SPEED[pv] / PV_SPEED[2] / period * (1 - 1e-3 * (temperature - 25))


@pytest.fixture
def swept(monkeypatch):
    runs = []

    def sweep(points, header, netlist, workdir, guess=None, temperature=None):
        runs.append((temperature, list(points), [guess(*point) for point in points]))
        return [(ring(*point, temperature), 1e-4) for point in points]

    monkeypatch.setattr(temperature_bench.dco_bench, "sweep", sweep)
    return runs


def corner_codes(temperature):
    codes = {}
    for pv in range(4):
        for band in (4, 59):
            codes[(pv, band, 32)] = ring(pv, band, 32, temperature)
    probes = {pv: (codes[(pv, 4, 32)], codes[(pv, 59, 32)]) for pv in range(4)}
    return probes, codes


def test_an_end_at_the_corner_temperature_takes_the_corner_probes(swept, tmp_path):
    probes, codes = corner_codes(125)
    plain = temperature_bench.measure_ends("h", "n", tmp_path)
    swept.clear()
    shared = temperature_bench.measure_ends("h", "n", tmp_path, prior=probes, corner_temperature=125)
    assert shared[:2] == plain[:2]
    assert shared[4] == len(codes) and plain[4] == 0
    assert shared[2] == plain[2] - len(codes)
    hot = [point for temperature, points, _ in swept if temperature == 125 for point in points]
    assert hot and not set(hot) & set(codes)
    # the cold end still measures its own probes
    cold = {point for temperature, points, _ in swept if temperature == -40 for point in points}
    assert set(codes) <= cold


def test_no_reuse_at_another_temperature(swept, tmp_path):
    probes, codes = corner_codes(25)
    found = temperature_bench.measure_ends("h", "n", tmp_path, prior=probes, corner_temperature=25)
    assert found[4] == 0
    measured = {point for _, points, _ in swept for point in points}
    assert set(codes) <= measured


def test_the_corner_probes_size_each_end_below_its_frequency(swept, tmp_path):
    probes, _ = corner_codes(25)
    temperature_bench.measure_ends("h", "n", tmp_path, prior=probes)
    probed = 0
    for temperature, points, guesses in swept:
        for point, guess in zip(points, guesses):
            assert guess < ring(*point, temperature)
            if point[1:] in ((4, 32), (59, 32)):
                # the floor guess lies at half the ring or less; the prior sizes the dwell nearer
                assert guess > 0.75 * ring(*point, temperature)
                probed += 1
    assert probed == 16


def test_the_guess_scales_the_prior_by_end():
    probes, _ = corner_codes(25)
    cold = temperature_bench.Oscillator("cold", "h", "n", ".", prior=probes)
    hot = temperature_bench.Oscillator("hot", "h", "n", ".", prior=probes)
    bare = temperature_bench.Oscillator("hot", "h", "n", ".")
    assert cold.guess(2, 20, 32) == pytest.approx(ring(2, 20, 32, 25), rel=1e-9)
    assert hot.guess(2, 20, 32) == pytest.approx(0.75 * ring(2, 20, 32, 25), rel=1e-9)
    assert bare.guess(2, 20, 32) < hot.guess(2, 20, 32)
    with pytest.raises(KeyError):
        temperature_bench.Oscillator("warm", "h", "n", ".")
