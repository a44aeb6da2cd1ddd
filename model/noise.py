"""Read noise of the high-gain CDS, in electrons at the integration node."""

import math

from model.detector import BOLTZMANN, KELVIN


def ktc_v(cap_f, temp_c):
    """RMS of kT/C frozen on a capacitor."""
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / cap_f)


def sampled_ktc_e(hold_f, bus_f, share, buffer_gain, temp_c, gain_v_e):
    """kT/C of both holds and of the bus at both precharges, referred to the node.

    Each hold freezes kT/C_hold once, and each read shares it with the bus. Each
    precharge freezes kT/C_bus on the bus, of which 1 - share is left at the read.
    """
    holds = 2 * (share * buffer_gain * ktc_v(hold_f, temp_c)) ** 2
    bus = 2 * ((1 - share) * buffer_gain * ktc_v(bus_f, temp_c)) ** 2
    return math.sqrt(holds + bus) / gain_v_e


def read_noise_e(shares_e, ktc_e):
    """Quadrature sum of the continuous-time shares (from .noise, CDS-weighted)
    and the sampled kT/C."""
    return math.sqrt(sum(value**2 for value in shares_e.values()) + ktc_e**2)
