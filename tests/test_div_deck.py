import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "bench" / "div.sp"


def schedules(text):
    """(counts, periods simulated) of each pass-2 schedule in the deck, full sweep first."""
    found = re.findall(r"set wants = \(([\d ]+)\)\s+let tstop2 = t1 \+ (\d+)\*per", text)
    if len(found) != 2:
        raise ValueError(f"{len(found)} pass-2 schedules in the deck, not 2")
    return [([int(count) for count in counts.split()], int(periods)) for counts, periods in found]


def test_each_schedule_runs_to_its_last_divider_edge():
    for counts, periods in schedules(DECK.read_text()):
        assert sum(counts) == periods


def test_sign_off_schedule_holds_both_range_ends():
    (full, _), (short, _) = schedules(DECK.read_text())
    assert short == [8, 31]
    assert min(full) == short[0] and max(full) == short[1]


def test_a_garbled_deck_fails():
    text = DECK.read_text().replace("set wants = ( 8 31 )", "set wants = 8 31")
    with pytest.raises(ValueError):
        schedules(text)
