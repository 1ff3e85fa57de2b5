import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import corner, temperature  # noqa: E402
from model import loop as loop_model  # noqa: E402

# A made-up ring: the period is linear in band and fine code, 1/55 of a band a fine unit,
# and band 20 at fine 32 runs at 6.05 GHz, band 21 at 5.92 GHz.
BAND_PERIOD = 1 / 5.92e9 - 1 / 6.05e9
FINE_PERIOD = BAND_PERIOD / 55
PV_SPEED = (0.5, 0.75, 1.0, 1.25)


def table(pv=2, scale=1.0, asked=None):
    def frequency(pv_code, band, fine):
        if asked is not None:
            asked.append((pv_code, band, fine))
        period = 1 / 6.05e9 + (band - 20) * BAND_PERIOD + (fine - 32) * FINE_PERIOD
        return scale * PV_SPEED[pv_code] / PV_SPEED[pv] / period
    return frequency


def test_band_search_finds_the_nearer_band_of_a_known_table():
    asked = []
    assert temperature.search_band(table(asked=asked), 2, 24.0) == 20
    assert temperature.search_band(table(), 2, 5.95e9 / temperature.F_REF) == 21
    # a binary search over 64 bands asks for six codes, all at fine 32
    assert len(asked) == 6 and {fine for _, _, fine in asked} == {32}


def test_band_search_moves_with_the_ring_speed():
    # 10 % faster: 6.0 GHz now needs more capacitance, about four bands more
    assert temperature.search_band(table(scale=1.10), 2, 24.0) in (24, 25)


def test_band_search_fails_beyond_its_end_bands():
    with pytest.raises(temperature.SearchError):
        temperature.search_band(table(scale=0.2), 2, 24.0)
    with pytest.raises(temperature.SearchError):
        temperature.search_band(table(scale=5.0), 2, 16.0)


def test_search_kdco_comes_from_fine_16_and_48():
    kdco = temperature.search_kdco_khz(table(), 2, 20)
    expected = (table()(2, 20, 16) - table()(2, 20, 48)) / 32 / 1e3
    assert kdco == pytest.approx(expected, abs=8)
    assert 2.0e3 < kdco < 2.8e3


def test_pv_choice_centres_the_range():
    # PV 2 puts band 4 far above 6.0 GHz and band 59 below 4.0 GHz at the given speeds
    frequencies = {(pv, 4): f4 for pv, f4 in enumerate((4.0e9, 5.5e9, 7.0e9, 9.0e9))}
    frequencies.update({(pv, 59): f59 for pv, f59 in enumerate((1.5e9, 2.5e9, 3.5e9, 4.6e9))})
    assert temperature.choose_pv(lambda pv, band, fine: frequencies[(pv, band)]) == 2
    frequencies[(2, 4)] = 5.0e9
    assert temperature.choose_pv(lambda pv, band, fine: frequencies[(pv, band)]) == 1


def test_gain_at_a_frequency_follows_the_period_slope():
    gain = temperature.BandGain(20, table()(2, 20, 4), table()(2, 20, 60))
    assert gain.slope == pytest.approx(FINE_PERIOD, rel=1e-9)
    assert gain.kdco(6.0e9) == pytest.approx(6.0e9 ** 2 * FINE_PERIOD, rel=1e-9)
    assert gain.kdco(gain.f_code4) > gain.kdco(gain.f_code60)


def test_a_neighbour_band_counts_only_near_a_rail():
    middle = temperature.visited_bands(table(), 2, 20, table()(2, 20, 32))
    assert [gain.band for gain in middle] == [20]
    near_rail = table()(2, 20, 4.5)
    bands = [gain.band for gain in temperature.visited_bands(table(), 2, 20, near_rail)]
    assert bands == [20, 19]


def test_worst_pair_is_picked_in_both_orders():
    pairs = {"cal_cold_run_hot": (4.9e6, 5.05e6, 1.5), "cal_hot_run_cold": (3.86e6, 3.94e6, 1.81)}
    (low, low_name), (high, high_name), (peak, peak_name) = temperature.worst(pairs)
    assert (low, low_name) == (3.86e6, "cal_hot_run_cold")
    assert (high, high_name) == (5.05e6, "cal_cold_run_hot")
    assert (peak, peak_name) == (1.81, "cal_hot_run_cold")
    swapped = {"cal_cold_run_hot": pairs["cal_hot_run_cold"], "cal_hot_run_cold": pairs["cal_cold_run_hot"]}
    (_, low_name), (_, high_name), (_, peak_name) = temperature.worst(swapped)
    assert (low_name, high_name, peak_name) == ("cal_cold_run_hot", "cal_hot_run_cold", "cal_cold_run_hot")
    with pytest.raises(ValueError):
        temperature.worst({})


def test_a_missing_temperature_end_fails():
    with pytest.raises(KeyError):
        temperature.temperature_ends({"cold": table()}, (6.0e9,))
    with pytest.raises(KeyError):
        temperature.temperature_ends({"hot": table()}, (6.0e9,))


def corner_model():
    frequencies = np.array([4e9, 5e9, 6e9])
    kdco = 2.0e6 * (frequencies / 6e9) ** 2
    return corner.CornerModel(frequencies, kdco, kdco, np.full(3, 53.0), {16: 1.0, 20: 1.0, 24: 1.0},
                              loop_model.Pump.ideal(1.0, 5e9), np.zeros(19))


def test_a_hotter_run_widens_the_loop_by_its_gain():
    cold, hot = table(scale=1.0), table(scale=0.87)
    targets = (4.0e9, 6.0e9)
    pvs, points = temperature.temperature_ends({"cold": cold, "hot": hot}, targets)
    assert pvs == {"cold": 2, "hot": 2}
    same = temperature.pair_figures(corner_model(), *points[("cold", "cold")])
    crossed = temperature.pair_figures(corner_model(), *points[("cold", "hot")])
    reverse = temperature.pair_figures(corner_model(), *points[("hot", "cold")])
    calibrated, running = points[("cold", "hot")]
    ratio = running[-1].kdco_range()[1] / (calibrated[-1].kdco_search_khz * 1e3)
    assert ratio > 1.05
    # bandwidth grows about as the run's KDCO over the calibration's
    assert crossed[1] / same[1] == pytest.approx(ratio, rel=0.1)
    assert reverse[0] < same[0] < crossed[0]
    assert reverse[2] > same[2]


@pytest.mark.parametrize("scale", [0.8, 0.87, 1.0, 1.1, 1.2])
def test_the_bench_shortcut_ends_where_the_binary_search_does(scale):
    for target in np.linspace(4.0e9, 6.0e9, 41):
        n = target / temperature.F_REF
        asked = []
        found = temperature.straddle_band(table(scale=scale, asked=asked), 2, n)
        assert found == temperature.search_band(table(scale=scale), 2, n)
        # two probes and the straddling pair, give or take a band
        assert len(asked) <= 6


def test_the_shortcut_fails_where_no_band_reaches():
    with pytest.raises(temperature.SearchError):
        temperature.straddle_band(table(scale=0.2), 2, 24.0)


def test_run_ends_carry_no_written_kdco():
    pvs, points = temperature.temperature_ends({"cold": table(), "hot": table(scale=0.87)}, (6.0e9,),
                                               temperature.straddle_band)
    calibrated, running = points[("cold", "hot")]
    assert calibrated[0].kdco_search_khz > 0 and running[0].kdco_search_khz is None
    same_calibrated, same_running = points[("hot", "hot")]
    assert same_running[0].kdco_search_khz == same_calibrated[0].kdco_search_khz
