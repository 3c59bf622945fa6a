# ------------------------------------------------------------------------------------------------
# test_logic.py   Reading the logic bench and reset test logs
# ------------------------------------------------------------------------------------------------
import pytest

import logic
from todlc_sim import BenchError

GOOD = """case start_tt pass
case cal_fail pass
case r4_override_short miss: locked with the band 400 ppm short of the target
cases = 3
failures = 2
"""


def test_good_log():
    assert logic.parse_bench(GOOD) == (3, 2)


def test_all_passed():
    text = "case a pass\ncase b pass\ncases = 2\nfailures = 0\n"
    assert logic.parse_bench(text) == (2, 0)


def test_reset_count():
    assert logic.parse_reset("check enabled + 3 us  unknown bits 0\nunknown_outputs = 7\n") == 7


def test_missing_failures_line():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("failures = 2\n", ""))


def test_missing_reset_line():
    with pytest.raises(BenchError):
        logic.parse_reset("check enabled + 3 us  unknown bits 0\n")


def test_garbled_count():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("cases = 3", "cases = 3x"))


def test_garbled_case_line():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("case cal_fail pass", "case cal_fail passed"))


def test_case_count_disagrees():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("cases = 3", "cases = 4"))


def test_miss_without_failure():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("failures = 2", "failures = 0"))


def test_repeated_total():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD + "failures = 0\n")
