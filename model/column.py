"""Conversion gain of the column in each range, from its block figures."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from model.detector import ELECTRON, Detector


@dataclass(frozen=True)
class Node:
    """The integration node: its own capacitance in each range and the follower,
    tabulated against the node voltage, with the detector on it."""

    level_v: np.ndarray
    own_high_f: np.ndarray
    own_low_f: np.ndarray
    follower_gain: np.ndarray
    transfer_in_v: np.ndarray
    transfer_out_v: np.ndarray
    reset_v: float
    common_v: float
    detector: Detector
    temp_c: float

    def own(self, volts, range_):
        table = self.own_high_f if range_ == "high" else self.own_low_f
        return float(np.interp(volts, self.level_v, table))

    def capacitance(self, volts, range_):
        """C(V) of the node: the detector junction plus the node's own."""
        return self.detector.capacitance(volts - self.common_v, self.temp_c) + self.own(volts, range_)

    def gain(self, volts):
        return float(np.interp(volts, self.level_v, self.follower_gain))

    def column(self, volts):
        """Column voltage for a node voltage, from the follower's DC transfer."""
        return np.interp(volts, self.transfer_in_v, self.transfer_out_v)

    def voltage(self, charge_e, range_):
        """Node voltage after charge_e electrons, from dV/dQ = -q / C(V)."""
        charge_e = np.atleast_1d(np.asarray(charge_e, dtype=float))
        top = float(np.max(charge_e))
        if top <= 0:
            return np.full_like(charge_e, self.reset_v)
        solution = solve_ivp(lambda q, v: [-ELECTRON / self.capacitance(v[0], range_)],
                             (0.0, top), [self.reset_v], t_eval=np.sort(charge_e), rtol=1e-9, atol=1e-9)
        if not solution.success:
            raise ValueError(f"node integration failed: {solution.message}")
        return np.interp(charge_e, solution.t, solution.y[0])


@dataclass(frozen=True)
class Chain:
    """From the column line to the pad: the share of a hold against the bus at a
    read, which includes the sampling, and the buffer's gain."""

    share: float
    buffer_gain: float

    @property
    def gain(self):
        return self.share * self.buffer_gain


def cds_signal_v(node, chain, charge_e, range_):
    """CDS at the output for charge_e electrons: reset read minus signal read."""
    swing = node.column(node.reset_v) - node.column(node.voltage(charge_e, range_))
    return chain.gain * swing


def conversion_gain(node, chain, charge_e, range_):
    """Large-signal gain in V/e- for a frame of charge_e electrons."""
    return float(cds_signal_v(node, chain, charge_e, range_)[0] / charge_e)


def small_signal_gain(node, chain, range_):
    """q / C(V0) times the follower, sharing and buffer gains, at the reset level."""
    return ELECTRON * node.gain(node.reset_v) * chain.gain / node.capacitance(node.reset_v, range_)


def range_ratio(node, chain):
    return small_signal_gain(node, chain, "high") / small_signal_gain(node, chain, "low")


def ramp(node, chain, photocurrent_a, charge_e, range_="low"):
    """CDS against collected charge for a constant photocurrent, with the detector's
    forward current taking back part of it once the node passes zero bias."""
    detector, temp = node.detector, node.temp_c

    def slope(_, v):
        reverse = v[0] - node.common_v
        return [(detector.forward_current(reverse, temp) - photocurrent_a) / node.capacitance(v[0], range_)]

    duration = float(np.max(charge_e)) * ELECTRON / photocurrent_a
    times = np.asarray(charge_e, dtype=float) * ELECTRON / photocurrent_a
    solution = solve_ivp(slope, (0.0, duration), [node.reset_v], t_eval=times, method="LSODA",
                         rtol=1e-8, atol=1e-9, max_step=duration / 200)
    if not solution.success:
        raise ValueError(f"ramp integration failed: {solution.message}")
    return chain.gain * (node.column(node.reset_v) - node.column(solution.y[0]))
