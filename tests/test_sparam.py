# ============================================================================
# test_sparam.py    Tests of the mixed-mode two-port and stability
# ============================================================================
import math

import numpy as np
import pytest

from tramp19 import sparam
from tramp19.waveform import WaveformError

ROOT2 = math.sqrt(2.0)


def network_from(matrix, points=3):
    """3-port with the same S matrix at every frequency, as wrdata columns."""
    frequency = np.linspace(1e9, 3e9, points)
    columns = {}
    for name in sparam.COLUMNS:
        _, row, column = name.split("_")
        columns[name] = np.full(points, matrix[int(row) - 1][int(column) - 1], dtype=complex)
    return frequency, sparam.three_port(frequency, columns)


# ----------------------------------------------------------------------------
# Mixed-mode conversion
# ----------------------------------------------------------------------------
# 50 ohm from inp to out and 150 ohm from inn to out, every port 50 ohm.
# Port by port, with the others terminated:
#   port 1 sees 50 + 50 || 200 = 90 ohm, so S11 = 2/7, S31 = 4/7, S21 = 1/7
#   port 2 sees 150 + 50 || 100 = 550/3 ohm, so S22 = 4/7, S32 = 2/7
#   port 3 sees 100 || 200 = 200/3 ohm, so S33 = 1/7
# and ngspice gives the same matrix for this network. With
# a_d = (a1 - a2)/sqrt(2):
#   Sdd11 = (S11 - S12 - S21 + S22)/2 = 2/7
#   Ssd   = (S31 - S32)/sqrt(2)       = sqrt(2)/7
#   Sds   = (S13 - S23)/sqrt(2)       = sqrt(2)/7
#   Sss   = S33                        = 1/7
# whereas the common-mode path gives (S31 + S32)/sqrt(2) = 6/(7 sqrt(2)).
RESISTIVE = [[2 / 7, 1 / 7, 4 / 7],
             [1 / 7, 4 / 7, 2 / 7],
             [4 / 7, 2 / 7, 1 / 7]]
RESISTIVE_MIXED = [[2 / 7, ROOT2 / 7],
                   [ROOT2 / 7, 1 / 7]]


def test_resistive_network_by_hand():
    _, network = network_from(RESISTIVE)
    two_port = sparam.mixed_two_port(network)
    assert np.allclose(two_port, RESISTIVE_MIXED, atol=1e-12)


def test_swapped_inputs_flip_sign_only():
    swapped = [[RESISTIVE[1][1], RESISTIVE[1][0], RESISTIVE[1][2]],
               [RESISTIVE[0][1], RESISTIVE[0][0], RESISTIVE[0][2]],
               [RESISTIVE[2][1], RESISTIVE[2][0], RESISTIVE[2][2]]]
    _, network = network_from(swapped)
    two_port = sparam.mixed_two_port(network)
    assert two_port[0, 1, 0] == pytest.approx(-ROOT2 / 7)
    assert two_port[0, 0, 0] == pytest.approx(2 / 7)


def test_input_through_to_output():
    # inp wired to out, inn terminated in its own 50 ohm: half the
    # available differential power reaches the load
    _, network = network_from([[0, 0, 1], [0, 0, 0], [1, 0, 0]])
    two_port = sparam.mixed_two_port(network)
    assert abs(two_port[0, 1, 0]) ** 2 == pytest.approx(0.5)
    assert two_port[0, 0, 0] == pytest.approx(0.0)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------
def test_k_and_delta_by_hand():
    # delta = 0.5 * 0.3 - 0.1 * 2 = -0.05
    # k = (1 - 0.25 - 0.09 + 0.0025) / (2 * 0.2) = 1.65625
    s = np.array([[[0.5, 0.1], [2.0, 0.3]]])
    assert abs(sparam.determinant(s)[0]) == pytest.approx(0.05)
    assert sparam.rollett_k(s)[0] == pytest.approx(1.65625)


def test_resistive_k_and_delta():
    # delta = 2/49 - 2/49 = 0, k = (1 - 4/49 - 1/49) / (4/49) = 11
    s = np.array([RESISTIVE_MIXED])
    assert sparam.rollett_k(s)[0] == pytest.approx(11.0)
    assert abs(sparam.determinant(s)[0]) == pytest.approx(0.0, abs=1e-15)


# k = 1.65625 and |delta| = 0.05 for LOW_K, k = 4.782 and |delta| = 0.08 for
# HIGH_DELTA, so each figure picks the other point
LOW_K = [[0.5, 0.1], [2.0, 0.3]]
HIGH_DELTA = [[0.2, 0.05], [2.0, 0.1]]


@pytest.mark.parametrize("points, f_kmin, f_delta", [
    ([LOW_K, HIGH_DELTA], 1e9, 2e9),
    ([HIGH_DELTA, LOW_K], 2e9, 1e9),
])
def test_worst_found_in_either_order(points, f_kmin, f_delta):
    result = sparam.stability(np.array([1e9, 2e9]), np.array(points, dtype=complex))
    assert result.k_min == pytest.approx(1.65625)
    assert result.f_kmin == f_kmin
    assert result.delta_max == pytest.approx(0.08)
    assert result.f_delta_max == f_delta


def test_unilateral_everywhere_refused():
    s = np.array([[[0.2, 0.0], [2.0, 0.1]]] * 3, dtype=complex)
    with pytest.raises(WaveformError, match="k is undefined"):
        sparam.stability(np.array([1e9, 2e9, 3e9]), s)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def test_interpolation_to_f0():
    frequency = np.array([1e9, 2e9, 3e9])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = [8.0, 12.0 + 2j, 16.0]
    at_f0 = sparam.at_frequency(frequency, s, 1.9e9)
    assert at_f0[1, 0] == pytest.approx(11.6 + 1.8j)


def test_f0_outside_sweep_refused():
    with pytest.raises(WaveformError, match="outside the sweep"):
        sparam.at_frequency(np.array([1e9, 2e9]), np.zeros((2, 2, 2), dtype=complex), 2.5e9)
