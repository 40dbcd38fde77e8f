# ------------------------------------------------------------------------------
# test_engine.py    alter commands for PWL sources and the load; one circuit a simulator
# ------------------------------------------------------------------------------
import subprocess
import sys

import pytest

from cornereffort.engine import EngineError, alter_lines


# ==============================================================================
# Alter commands
# ==============================================================================
def test_clock_source_and_load():
    params = {"clk_n_t0": 0, "clk_n_v0": 1.8, "clk_n_t1": 1e-9, "clk_n_v1": 0, "load": 1e-15}
    assert sorted(alter_lines(params)) == ["alter @vclk_n[pwl] = [ 0 1.8 1e-09 0 ]",
                                           "alter cload = 1e-15"]


def test_pin_with_underscores():
    params = {"reset_b_t0": 0, "reset_b_v0": 1.8, "reset_b_t1": 2e-9, "reset_b_v1": 0}
    assert alter_lines(params) == ["alter @vreset_b[pwl] = [ 0 1.8 2e-09 0 ]"]


def test_missing_voltage_fails():
    params = {"clk_t0": 0, "clk_v0": 0, "clk_t1": 1e-9}
    with pytest.raises(EngineError, match=r"source vclk: PWL corners are not complete pairs"):
        alter_lines(params)


def test_unknown_parameter_fails():
    with pytest.raises(EngineError, match="'vdd' is neither a PWL corner nor the load"):
        alter_lines({"vdd": 1.8, "load": 1e-15})


# ==============================================================================
# One circuit a simulator
# ==============================================================================
SECOND_LOAD = """
import sys
from cornereffort.engine import Engine, EngineError
deck = "* rc\\nv1 a 0 dc 1\\nr1 a b 1k\\nc1 b 0 1p\\n.end"
engine = Engine(sys.argv[1])
engine.load(deck)
print("first load", engine.loads, engine.load_seconds > 0)
try:
    engine.load(deck)
except EngineError as error:
    print(error)
"""


def test_second_load_refused(tmp_path):
    # libngspice is one instance a process, so the engine runs in a child
    done = subprocess.run([sys.executable, "-c", SECOND_LOAD, str(tmp_path / "ngspice.log")],
                          capture_output=True, text=True, check=True)
    assert done.stdout.splitlines() == [
        "first load 1 True",
        "this libngspice already holds a circuit: every circuit is loaded into a fresh "
        "simulator, one process each"]
