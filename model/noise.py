"""Read noise of the high-gain CDS in electrons at the integration node, from the
noise bench's shares re-weighted for other sampling instants."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import sici

from readout.measure import fowler_weights

EULER = 0.5772156649015329
KINDS = ("white", "flicker", "integrating")

# Side of the chain on which each share is sampled: the hold openings or the reads
SIDES = {"follower": "hold", "holds": "hold", "select": "read", "buffer": "read"}


class NoiseModelError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """One share of the read noise as the noise bench gives it for plain CDS, in
    e- rms, split by kind, with the flicker density at 1 Hz in e-^2/Hz. A frozen
    share is the same at any instants: the reset's kT/C that the reset hold misses
    against the signal hold."""

    name: str
    side: str
    white_e: float
    flicker_e: float
    flicker_1hz_e2: float
    integrating_e: float
    frozen_e: float = 0.0


@dataclass(frozen=True)
class SideInstants:
    """Reset and signal instants of the hold openings and of the reads, in s."""

    reset_holds: tuple
    signal_holds: tuple
    reset_reads: tuple
    signal_reads: tuple

    def side(self, side):
        if side == "hold":
            return self.reset_holds, self.signal_holds
        if side == "read":
            return self.reset_reads, self.signal_reads
        raise NoiseModelError(f"no side {side}")

    @classmethod
    def of(cls, instants):
        """The hold and read instants of a row's instants (benches.fowler.Instants)."""
        return cls(instants.reset_holds, instants.signal_holds, instants.reset_reads, instants.signal_reads)


def total_e(shares_e):
    """Quadrature sum of the shares."""
    return math.sqrt(sum(value**2 for value in shares_e.values()))


# Laws of each kind: variance of the Fowler sum per unit of the source

def _lags(reset_s, signal_s):
    instants, weights = fowler_weights(reset_s, signal_s)
    return np.abs(np.subtract.outer(instants, instants)), np.outer(weights, weights)


def white_law(reset_s, signal_s):
    """Samples much further apart than the noise's correlation: the sum of the
    squared weights, 2/N."""
    return float(np.sum(fowler_weights(reset_s, signal_s)[1] ** 2))


def walk_law(reset_s, signal_s):
    """A random walk of unit rate (shot noise of a current into the node): the
    CDS interval at N = 1."""
    lags, products = _lags(reset_s, signal_s)
    return float(-0.5 * np.sum(products * lags))


def flicker_lag(lag_s, band_hz):
    """Integral of (1 - cos 2 pi f lag)/f from 0 to the band edge."""
    x = 2 * np.pi * band_hz * np.asarray(lag_s, dtype=float)
    result = np.zeros_like(x)
    positive = x > 0
    result[positive] = EULER + np.log(x[positive]) - sici(x[positive])[1]
    return result


def flicker_law(reset_s, signal_s, band_hz):
    """A 1/f density of 1 e-^2/Hz at 1 Hz up to a sharp band edge."""
    lags, products = _lags(reset_s, signal_s)
    return float(-np.sum(products * flicker_lag(lags, band_hz)))


def fit_band(variance_e2, flicker_1hz_e2, reset_s, signal_s):
    """Band edge at which the 1/f density gives the variance at these instants."""
    if variance_e2 <= 0 or flicker_1hz_e2 <= 0:
        raise NoiseModelError("a flicker part needs a positive variance and density")
    low, high = 0.0, 30.0
    target = variance_e2 / flicker_1hz_e2
    if not flicker_law(reset_s, signal_s, 10**low) < target < flicker_law(reset_s, signal_s, 10**high):
        raise NoiseModelError(f"no band edge from 1 Hz to 1e30 Hz gives {target:.4g} times the density")
    for _ in range(100):
        middle = (low + high) / 2
        if flicker_law(reset_s, signal_s, 10**middle) < target:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 2)


# Shares at other instants

def parts_from_figures(figures):
    """Parts from the noise bench's figures: <share>_<kind>_e and
    <share>_flicker_1hz_e2 for each share, select_precharge_e, the bus
    precharge's kT/C, which is white as each read takes a new one, and
    noise_reset_e, the reset's kT/C left in CDS, which is frozen."""
    names = [f"{share}_{kind}_e" for share in SIDES for kind in KINDS]
    names += [f"{share}_flicker_1hz_e2" for share in SIDES] + ["select_precharge_e", "noise_reset_e"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise NoiseModelError(f"no {', '.join(missing)}")
    if any(not math.isfinite(figures[name]) or figures[name] < 0 for name in names):
        raise NoiseModelError("a share is negative or not finite")
    parts = []
    for share, side in SIDES.items():
        white = figures[f"{share}_white_e"]
        if share == "select":
            white = math.hypot(white, figures["select_precharge_e"])
        parts.append(Part(share, side, white, figures[f"{share}_flicker_e"], figures[f"{share}_flicker_1hz_e2"],
                          figures[f"{share}_integrating_e"]))
    parts.append(Part("reset", "hold", 0.0, 0.0, 0.0, 0.0, frozen_e=figures["noise_reset_e"]))
    return parts


def part_at(part, plain, instants):
    """Variance of one part, in e-^2, at other instants. `plain` holds the
    instants at which the bench gave the part."""
    before, after = plain.side(part.side), instants.side(part.side)
    variance = part.frozen_e**2 + part.white_e**2 * white_law(*after) / white_law(*before)
    variance += part.integrating_e**2 * walk_law(*after) / walk_law(*before)
    if part.flicker_e > 0:
        band = fit_band(part.flicker_e**2, part.flicker_1hz_e2, *before)
        variance += part.flicker_1hz_e2 * flicker_law(*after, band)
    return variance


def shares_at(parts, plain, instants):
    """e- rms of each share at other instants."""
    return {part.name: math.sqrt(part_at(part, plain, instants)) for part in parts}


def read_noise_at(parts, plain, instants):
    return total_e(shares_at(parts, plain, instants))
