# ============================================================================
# sparam.py    Mixed-mode two-port and stability from a 3-port sweep
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np
import skrf

from .waveform import WaveformError

Z0_SINGLE = 50.0
Z0_DIFF   = 100.0
Z0_COMMON = 25.0

# wrdata column order of the .sp bench, S_i_j being the wave out of port i
# for a wave into port j
COLUMNS = ("S_1_1", "S_2_1", "S_3_1",
           "S_1_2", "S_2_2", "S_3_2",
           "S_1_3", "S_2_3", "S_3_3")


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------
def three_port(frequency, columns):
    """Single-ended 3-port (1 inp, 2 inn, 3 out) from the wrdata columns."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((frequency.size, 3, 3), dtype=complex)
    for name in COLUMNS:
        _, row, column = name.split("_")
        s[:, int(row) - 1, int(column) - 1] = columns[name]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0_SINGLE)


def mixed_two_port(network):
    """Two-port from the differential input (ports 1 and 2) to port 3.

    se2gmm with one pair turns ports 1 and 2 into the differential mode
    (v1 - v2) and the common mode, and keeps port 3 single-ended, in that
    order."""
    if network.nports != 3:
        raise WaveformError(f"expected a 3-port, got {network.nports} ports")
    mixed = network.copy()
    mixed.se2gmm(p=1, z0_mm=np.array([Z0_DIFF, Z0_COMMON]))

    # refuse a conversion whose reference impedances came out otherwise
    expected = np.array([Z0_DIFF, Z0_COMMON, Z0_SINGLE])
    if not np.allclose(mixed.z0, expected[np.newaxis, :]):
        raise WaveformError(f"mixed-mode reference impedances are {mixed.z0[0]}, "
                            f"expected {expected}")
    return mixed.s[:, [0, 2]][:, :, [0, 2]]


# ----------------------------------------------------------------------------
# Figures of a two-port
# ----------------------------------------------------------------------------
def determinant(s):
    s = np.asarray(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett k for each frequency. A zero S12 S21 gives infinity."""
    s = np.asarray(s)
    loop = np.abs(s[..., 0, 1] * s[..., 1, 0])
    top = 1.0 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2 + np.abs(determinant(s)) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = top / (2.0 * loop)
    return np.where(loop > 0, k, np.inf)


def at_frequency(frequency, s, f0):
    """Two-port interpolated linearly in frequency, real and imaginary parts."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise WaveformError(f"f0 {f0:.6g} Hz lies outside the sweep "
                            f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    result = np.empty((2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            values = s[:, row, column]
            result[row, column] = (np.interp(f0, frequency, values.real)
                                   + 1j * np.interp(f0, frequency, values.imag))
    return result


def db20(value):
    magnitude = abs(value)
    if not magnitude > 0:
        raise WaveformError("zero magnitude has no value in dB")
    return 20.0 * math.log10(magnitude)


@dataclass(frozen=True)
class Stability:
    k_min: float
    f_kmin: float
    delta_max: float
    f_delta_max: float


def stability(frequency, s):
    """Least Rollett k and greatest |det S| over the whole sweep."""
    frequency = np.asarray(frequency, dtype=float)
    k = rollett_k(s)
    delta = np.abs(determinant(s))
    if not np.all(np.isfinite(delta)) or np.any(np.isnan(k)):
        raise WaveformError("S-parameters give a non-finite k or determinant")
    if np.all(np.isinf(k)):
        raise WaveformError("S12 S21 is zero at every frequency, k is undefined")
    least = int(np.argmin(k))
    greatest = int(np.argmax(delta))
    return Stability(float(k[least]), float(frequency[least]),
                     float(delta[greatest]), float(frequency[greatest]))
