import numpy as np
import pytest

from bench import loop


def test_first_fdc_edge_is_the_edge_before_fdc_on():
    div = np.array([19.156e-9, 23.133e-9, 27.51e-9])
    assert loop.first_fdc_edge(div, 19.169e-9) == pytest.approx(19.156e-9)


def test_first_fdc_edge_ignores_later_edges():
    div = np.array([15.0e-9, 19.156e-9, 23.133e-9])
    assert loop.first_fdc_edge(div, 19.2e-9) == pytest.approx(19.156e-9)


def test_first_fdc_edge_fails_without_an_edge_before():
    with pytest.raises(SystemExit):
        loop.first_fdc_edge(np.array([20e-9, 24e-9]), 19.2e-9)


def test_first_fdc_edge_fails_when_fdc_on_is_far_from_any_edge():
    with pytest.raises(SystemExit):
        loop.first_fdc_edge(np.array([10e-9, 14e-9]), 19.2e-9)


def test_first_fdc_edge_may_follow_fdc_on_by_a_few_picoseconds():
    div = np.array([4.9e-12, 6.2227e-9, 10.197e-9])
    assert loop.first_fdc_edge(div, 6.2097e-9) == pytest.approx(6.2227e-9)
