# ------------------------------------------------------------------------------------------------
# test_coil_q.py   Coil Q tool on known networks and bad logs
# ------------------------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from todlc_sim import BenchError

TOOL = Path(__file__).resolve().parent.parent / "tools" / "coil_q.py"


def tool():
    spec = importlib.util.spec_from_file_location("coil_q", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


coil_q = tool()


def network(tmp_path, first, second, name="rl.spice"):
    """A coil-shaped subcircuit whose two halves are given as element lines."""
    path = tmp_path / name
    path.write_text("\n".join([".subckt test_coil END1 END2 TAP SUB", first, second,
                               ".ends test_coil", ""]))
    return path


def rl(tmp_path, half_ohm, name="rl.spice"):
    return network(tmp_path, f"l1 END1 m1 0.8n\nr1 m1 TAP {half_ohm}",
                   f"l2 END2 m2 0.8n\nr2 m2 TAP {half_ohm}", name)


def measured(tmp_path, path, folder="run"):
    return coil_q.coil_q("", path, tmp_path / folder, subcircuit="test_coil")


# ------------------------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------------------------
def test_series_rl_known_answer(tmp_path):
    # 1.6 nH and 2 ohm end to end
    expected = 2 * math.pi * 5e9 * 1.6e-9 / 2.0
    assert measured(tmp_path, rl(tmp_path, 1.0)) == pytest.approx(expected, rel=1e-3)


def test_twice_the_loss_halves_q(tmp_path):
    low = measured(tmp_path, rl(tmp_path, 1.0, "low.spice"), "low")
    high = measured(tmp_path, rl(tmp_path, 2.0, "high.spice"), "high")
    assert high == pytest.approx(2 * math.pi * 5e9 * 1.6e-9 / 4.0, rel=1e-3)
    assert low / high == pytest.approx(2.0, rel=1e-3)


def test_unequal_halves_add(tmp_path):
    # 0.5 and 1.5 ohm give the same 2 ohm in either order
    path = network(tmp_path, "l1 END1 m1 0.8n\nr1 m1 TAP 0.5", "l2 END2 m2 0.8n\nr2 m2 TAP 1.5")
    swapped = network(tmp_path, "l1 END1 m1 0.8n\nr1 m1 TAP 1.5",
                      "l2 END2 m2 0.8n\nr2 m2 TAP 0.5", "swapped.spice")
    expected = 2 * math.pi * 5e9 * 1.6e-9 / 2.0
    assert measured(tmp_path, path, "a") == pytest.approx(expected, rel=1e-3)
    assert measured(tmp_path, swapped, "b") == pytest.approx(expected, rel=1e-3)


def test_capacitive_network_fails(tmp_path):
    path = network(tmp_path, "c1 END1 m1 1p\nr1 m1 TAP 1", "c2 END2 m2 1p\nr2 m2 TAP 1")
    with pytest.raises(BenchError, match="not inductive"):
        measured(tmp_path, path)


def test_lossless_network_fails(tmp_path):
    path = network(tmp_path, "l1 END1 TAP 0.8n", "l2 END2 TAP 0.8n")
    with pytest.raises(BenchError, match="positive loss"):
        measured(tmp_path, path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing netlist"):
        measured(tmp_path, tmp_path / "none.spice")


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError):
        coil_q.coil_q("", rl(tmp_path, 1.0), tmp_path / "run", subcircuit="no_such_coil")


# ------------------------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------------------------
LOG = "Reference value :  5.00000e+09\ncoil_hz = 5E+09\ncoil_re = 4.5\ncoil_im = 51.3\n"


def test_log_known_answer():
    assert coil_q.parse(LOG) == (4.5, 51.3)
    assert coil_q.quality(*coil_q.parse(LOG)) == pytest.approx(11.4)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("coil_im = 51.3\n", ""),
    lambda text: text.replace("coil_re = 4.5\n", ""),
    lambda text: text.replace("coil_hz = 5E+09\n", ""),
    lambda text: text.replace("4.5", "4.5x"),
    lambda text: text.replace("coil_re = 4.5", "coil_re = nan"),
    lambda text: text.replace("coil_re = 4.5", "coil_re 4.5"),
    lambda text: text + "coil_im = 51.3\n",
    lambda text: text.replace("5E+09", "4.6E+09"),
    lambda text: text + "Error: no such vector zdiff\n",
    lambda text: "",
])
def test_garbled_log_fails(edit):
    with pytest.raises(BenchError):
        coil_q.parse(edit(LOG))


def test_garbled_frequency_argument_fails():
    with pytest.raises(BenchError, match="in GHz"):
        coil_q.main(["five"])
