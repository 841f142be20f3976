"""Inputs for the model tests: bench log excerpts and synthetic responses."""

import numpy as np

# the figures a blocks log must hold, as ngspice echoes them
BLOCKS_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
noise_amp_4k_v = 0.000350719
noise_ufb_4k_v = 0.000238129
noise_xfer_4k_v = 0.000365417
c_mdac_first_f = 2.5359e-13
c_mdac_second_f = 2.5359e-13
c_mdac_total_f = 6.4020e-13
c_s2d_first_f = 2.6e-13
c_s2d_second_f = 2.6e-13
c_s2d_total_f = 5.3e-13
Note: Simulation executed from .control section
"""
BLOCK_FIGURES = ["noise_amp_4k_v", "noise_ufb_4k_v", "noise_xfer_4k_v", "c_mdac_first_f", "c_mdac_second_f",
                 "c_mdac_total_f", "c_s2d_first_f", "c_s2d_second_f", "c_s2d_total_f"]

# one figure dropped, and one that ngspice printed as nan
BLOCKS_LOG_MISSING = BLOCKS_LOG.replace("noise_ufb_4k_v = 0.000238129\n", "")
BLOCKS_LOG_GARBLED = BLOCKS_LOG.replace("c_s2d_total_f = 5.3e-13", "c_s2d_total_f = nan")

PARAMETERS_UNKNOWN = "TAU_AMP_4K 1e-6\nTAU_SETTLE 1e-6\n"
PARAMETERS_UNREADABLE = "TAU_AMP_4K one microsecond\n"


def single_pole(tau, frequency):
    """Node impedance of a unity-feedback state: 1 / (1 + j w tau)."""
    return 1 / (1 + 2j * np.pi * frequency * tau)


def integrator_pole(tau, frequency, capacitance=250e-15):
    """Capacitive feedback state driven by a current: -1 / (j w C (1 + j w tau))."""
    omega = 2 * np.pi * frequency
    return -1 / (1j * omega * capacitance * (1 + 1j * omega * tau))

# parameter files as the bench writes them, and two that it never would
PARAMETERS_FITTED = """\
VREFP 0.75
G1_4K 9.98271929e-05
G3_4K 2.84461489e-05
G5_4K 1.26011544e-05
TRIP_SIGN -0.000461426
"""
PARAMETERS_NO_VALUE = "G1_4K 9.98e-05\nG3_4K\n"
PARAMETERS_NOT_A_NUMBER = "G1_4K 9.98e-05\nG3_4K nan\n"
