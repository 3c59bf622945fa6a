# ------------------------------------------------------------------------------------------------
# test_vco_ports.py   Port gains of the oscillator
# ------------------------------------------------------------------------------------------------
import pytest

import vco
from todlc_sim import BenchError


def port_runs(gain_cpo, gain_cpob, step=0.05, vds=(-0.35, 0.35)):
    out = {}
    for vd in vds:
        base = 5e9 + 150e6 * vd
        out.update({(vd, "base"): base, (vd, "cpo"): base + gain_cpo * step,
                    (vd, "cpob"): base + gain_cpob * step})
    return out


def test_gain_table_gives_each_port_its_sign():
    gains = vco.gain_table(port_runs(180e6, -120e6), (-0.35, 0.35), 0.05)
    assert gains[0.35] == pytest.approx((180e6, -120e6))
    assert gains[-0.35] == pytest.approx((180e6, -120e6))


def test_gain_table_keeps_the_ports_apart():
    gains = vco.gain_table(port_runs(-120e6, 180e6), (0.35,), 0.05)
    assert gains[0.35] == pytest.approx((-120e6, 180e6))


def test_gain_table_with_a_missing_or_broken_run_fails():
    runs = port_runs(180e6, -120e6)
    del runs[(0.35, "cpob")]
    with pytest.raises(BenchError):
        vco.gain_table(runs, (0.35,), 0.05)
    runs = port_runs(180e6, -120e6)
    runs[(0.35, "base")] = float("nan")
    with pytest.raises(BenchError):
        vco.gain_table(runs, (0.35,), 0.05)
