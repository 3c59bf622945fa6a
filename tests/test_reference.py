# ------------------------------------------------------------------------------------------------
# test_reference.py   Reference deck's period and CPU time
# ------------------------------------------------------------------------------------------------
import sys

import pytest

import reference
from todlc_sim import BenchError

LOG = """Circuit: reference ring oscillator of kit inverters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
period              =  6.123450e-08 targ=  6.51e-08 trig=  3.87e-09
Total analysis time (seconds) = 4.2
"""


def test_period_is_one_hundredth_of_the_measure():
    assert reference.period_from_log(LOG) == pytest.approx(612.345e-12)
    assert reference.period_from_log(LOG.replace("6.123450e-08", "1.2e-07")) == pytest.approx(1.2e-9)


@pytest.mark.parametrize("text", [
    "Circuit: reference ring oscillator\nTotal analysis time (seconds) = 4.2\n",
    LOG.replace("6.123450e-08", "failed"),
    LOG + "period = 6.2e-08\n",
])
def test_missing_garbled_or_doubled_period_fails(text):
    with pytest.raises(BenchError):
        reference.period_from_log(text)


@pytest.mark.parametrize("value", ["1.0e-08", "3.0e-07"])
def test_ring_that_did_not_oscillate_as_a_ring_fails(value):
    with pytest.raises(BenchError):
        reference.period_from_log(LOG.replace("6.123450e-08", value))


def test_child_cpu_time_is_measured(tmp_path):
    burn = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
    code, _, used = reference.child_cpu_seconds([sys.executable, "-c", burn], tmp_path)
    assert code == 0
    assert 0.25 < used < 0.6
    code, _, idle = reference.child_cpu_seconds([sys.executable, "-c", "pass"], tmp_path)
    assert idle < used / 2


def test_deck_is_fixed_and_ring_is_closed(tmp_path):
    text = reference.deck_text(tmp_path)
    assert text == reference.deck_text(tmp_path)
    stages = [line for line in text.splitlines() if line.startswith("x") and line.endswith(" refinv")]
    assert len(stages) == reference.STAGES
    assert f"x{reference.STAGES - 1} n{reference.STAGES - 1} n0 vdd refinv" in text
    assert str(tmp_path / "sky130A" / "libs.tech" / "combined" / "corners" / "tt.spice") in text


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError):
        reference.run(tmp_path / "run")
