import numpy as np
import pytest

from model import power

VDD = 1.2


def test_sst_power_at_the_four_levels():
    # outer codes: vdd / 200 ohm through the load; inner: x = 1/3 adds 2 x (1 - x) vdd^2 / 50
    assert power.sst_power([0, 21, 42, 63], VDD) == pytest.approx([7.2e-3, 13.6e-3, 13.6e-3, 7.2e-3])
    assert power.sst_power(31.5, VDD) == pytest.approx(14.4e-3)


def test_sst_power_follows_source_and_load():
    assert power.sst_power(63, VDD, r_source=25.0) == pytest.approx(1.44 / 150)
    assert power.sst_power(63, VDD, r_load=200.0) == pytest.approx(1.44 / 300)
    assert power.sst_power(21, VDD, r_source=100.0, r_load=100.0) == pytest.approx(
        1.44 * (4 / 9 / 100 + 1 / 9 / 300))


def test_sst_floor_weights_each_code_by_its_time():
    assert power.sst_floor([0, 21, 42, 63], [1, 1, 1, 1], VDD) == pytest.approx(10.4e-3)
    assert power.sst_floor([0, 21, 42, 63], [1, 3, 0, 0], VDD) == pytest.approx(12.0e-3)
    assert power.sst_floor([21, 0], [3, 1], VDD) == pytest.approx(12.0e-3)


def test_cml_floor_at_the_sst_swing():
    swing = power.sst_peak_swing(VDD)
    assert swing == pytest.approx(0.6)
    # 24 mA of tail gives 0.6 V across 100 ohm beside two 50 ohm back-terminations
    assert power.cml_floor(VDD, swing) == pytest.approx(28.8e-3)
    assert power.cml_floor(VDD, swing, r_source=100.0) == pytest.approx(1.2 * 0.6 * 300 / 1e4)


def test_window_weights():
    weights = power.window_weights(1e-9, 0.4e-9, 5, 1.2e-9, 2.2e-9)
    assert weights == pytest.approx([0.2e-9, 0.4e-9, 0.4e-9, 0.0, 0.0], abs=1e-15)


@pytest.mark.parametrize("codes", [[], [64], [-1], [np.nan], [0, 70]])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        power.sst_power(codes, VDD)


@pytest.mark.parametrize("weights", [[1, 1], [1, -1, 1], [0, 0, 0], [1, np.nan, 1]])
def test_bad_weights_fail(weights):
    with pytest.raises(ValueError):
        power.sst_floor([0, 21, 63], weights, VDD)


@pytest.mark.parametrize("args", [(0.0, 0.6), (1.2, 0.0), (1.2, -0.6), (np.nan, 0.6)])
def test_bad_cml_inputs_fail(args):
    with pytest.raises(ValueError):
        power.cml_floor(*args)


def test_bad_supply_and_resistors_fail():
    with pytest.raises(ValueError):
        power.sst_power(21, 0.0)
    with pytest.raises(ValueError):
        power.sst_power(21, VDD, r_source=0.0)
    with pytest.raises(ValueError):
        power.sst_peak_swing(VDD, r_load=-100.0)


@pytest.mark.parametrize("window", [(0.9e-9, 2e-9), (1.2e-9, 3.1e-9), (2e-9, 1.5e-9)])
def test_window_outside_the_codes_fails(window):
    with pytest.raises(ValueError):
        power.window_weights(1e-9, 0.4e-9, 5, *window)
