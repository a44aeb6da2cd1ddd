"""Column offset and gain spread from the kit's mismatch figures and from mismatch samples of the block runs."""

import dataclasses
import math

import numpy as np

from model import column

# Mismatch figures of the kit's model cards (IHP SG13G2 ngspice models, mismatch
# parameters): threshold and mobility per square root of gate area, and cap_cmim
# per square root of plate area
HV_NMOS_VT_V_UM = 0.007
HV_PMOS_VT_V_UM = 0.0045
HV_NMOS_BETA_UM = 0.005
MIM_AREA_UM = 0.01

# Holds of the CDS stage, 51.6 um square cap_cmim
HOLD_SIDE_UM = 51.6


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


def gain_sigma(share, hold_sigma, node_run_sigma=0.0, reset_sigma=0.0):
    """Relative sigma of the conversion gain. The follower gain and the node's own
    capacitance come from the same samples of the node run and are correlated, so
    they enter together as the spread of the model's gain over those samples. The
    holds and the reset level are drawn apart from them and add in quadrature."""
    return math.sqrt(((1 - share) * hold_sigma) ** 2 + node_run_sigma**2 + reset_sigma**2)


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise ValueError(f"{len(values)} samples are too few for a sigma")
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


def reset_sigma(node, chain, levels_v, charge_e):
    """Spread of the high-gain frame gain over sampled reset levels. The detector's
    C(V) and the follower's slope give the gain its dependence on the level."""
    gains = [column.conversion_gain(dataclasses.replace(node, reset_v=level), chain, charge_e, "high")
             for level in levels_v]
    return relative_sigma(gains)


def sample_node(node, tables, own=True, follower=True):
    """The nominal node with one mismatch sample's own capacitance, its follower, or
    both, at the nominal reset level. The sample's tables are taken onto the
    nominal levels, so that either part can be swapped alone."""
    def table(name):
        return np.interp(node.level_v, tables["level_v"], tables[name])

    changes = {}
    if own:
        changes.update(own_high_f=table("own_high_f"), own_low_f=table("own_low_f"))
    if follower:
        changes.update(follower_gain=table("follower_gain"), transfer_in_v=np.asarray(tables["transfer_in_v"]),
                       transfer_out_v=np.asarray(tables["transfer_out_v"]))
    return dataclasses.replace(node, **changes)


def sample_gains(node, chain, samples, charge_e, own=True, follower=True):
    """High-gain frame gain of the model on each mismatch sample of the node run."""
    return np.array([column.conversion_gain(sample_node(node, tables, own, follower), chain, charge_e, "high")
                     for tables in samples])
