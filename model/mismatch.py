"""Column offset and gain spread from the kit's mismatch figures."""

import math

# Mismatch figures of the kit's model cards (IHP SG13G2 ngspice models, mismatch
# parameters): threshold and mobility per square root of gate area, and cap_cmim
# per square root of plate area
HV_NMOS_VT_V_UM = 0.007
HV_PMOS_VT_V_UM = 0.0045
HV_NMOS_BETA_UM = 0.005
MIM_AREA_UM = 0.01


def mim_sigma(width_um, length_um):
    """Relative sigma of one cap_cmim."""
    return MIM_AREA_UM / math.sqrt(width_um * length_um)


def vt_sigma(width_um, length_um, coefficient=HV_NMOS_VT_V_UM):
    return coefficient / math.sqrt(width_um * length_um)


def offset_sigma_v(hold_level_v, precharge_v, share, buffer_gain, hold_sigma, injection_sigma_v=0.0):
    """Output offset of the dark CDS. The bus after a read is
    share * V_hold + (1 - share) * V_pre, and a hold that is off by dC/C moves the
    share by share * (1 - share) * dC/C, so the two holds give
    sqrt(2) * share * (1 - share) * (V_hold - V_pre) * dC/C. What the switches inject
    beyond their dummies adds in quadrature, once for each sample."""
    holds = math.sqrt(2) * share * (1 - share) * abs(hold_level_v - precharge_v) * hold_sigma
    return buffer_gain * math.hypot(holds, share * math.sqrt(2) * injection_sigma_v)


def gain_sigma(share, hold_sigma, follower_sigma=0.0, node_sigma=0.0):
    """Relative sigma of the conversion gain: the signal hold's share,
    the follower gain and the node capacitance add in quadrature."""
    return math.sqrt(((1 - share) * hold_sigma) ** 2 + follower_sigma**2 + node_sigma**2)
