# ------------------------------------------------------------------------------
# test_energy.py  supply energy per bit
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from segboostdq.energy import energy_per_bit_pj

NS   = 1e-9
TIME = np.linspace(0, 5, 51) * NS


# 2 mA from VDD and 1 mA from VDDQ at 0.7 V draw 2.1 mW, so a 2 ns window
# holds 4.2 pJ and 4 bits take 1.05 pJ each.
def test_constant_current():
    currents = [np.full(TIME.size, 2e-3), np.full(TIME.size, 1e-3)]
    result = energy_per_bit_pj(TIME, currents, [0.7, 0.7], 1.03 * NS, 3.03 * NS, 4)
    assert result == pytest.approx(1.05, rel=1e-9)


# 1 mA per ns from 1.25 to 2.75 ns carries 3 pC, so 2.1 pJ at 0.7 V.
def test_ramp_with_window_between_samples():
    current = 1e-3 * TIME / NS
    volts = np.full(TIME.size, 0.7)
    result = energy_per_bit_pj(TIME, current, volts, 1.25 * NS, 2.75 * NS, 3)
    assert result == pytest.approx(0.7, rel=1e-9)


def test_ngspice_sign_raises():
    current = np.full(TIME.size, -2e-3)
    with pytest.raises(ValueError):
        energy_per_bit_pj(TIME, current, 0.7, 1 * NS, 2 * NS, 4)


@pytest.mark.parametrize("t_start, t_stop, bits", [
    (1 * NS, 2 * NS, 0),
    (2 * NS, 2 * NS, 4),
    (3 * NS, 6 * NS, 4),
])
def test_bad_requests(t_start, t_stop, bits):
    current = np.full(TIME.size, 2e-3)
    with pytest.raises(ValueError):
        energy_per_bit_pj(TIME, current, 0.7, t_start, t_stop, bits)
