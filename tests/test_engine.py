# ------------------------------------------------------------------------------
# test_engine.py    alter commands for PWL sources and the load
# ------------------------------------------------------------------------------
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
