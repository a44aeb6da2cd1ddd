"""High-gain read noise estimate from the noise deck's spectra and the reset capture, for plain CDS and Fowler-N."""

from pathlib import Path

import numpy as np

from benches.fowler import row_instants
from benches.sequence import row_timing
from model import noise as noise_model
from readout import measure, report

SAMPLE_TILE = "xsample_tile"
BUFFER = ".xread_buffer."
BUFFER_OUTPUT = (".xread_buffer.xdrv.", ".xread_buffer.xsrc.", ".xread_buffer.xrz.", ".xread_buffer.xcc.")
FIGURES = ("c0_ff", "sample_gain", "read_cap_pf", "bus_cap_pf", "buffer_gain", "rppd_ohm", "rppd_psd",
           "node_pedestal_mv", "node_leak_fa")
FOWLER_READS = (4, 8)
FLICKER_ENDINGS = ("_flicker", "_1overf")

# Share of the read noise left to the reference current and vpre together, split
# equally in power
SUPPLY_SHARE_E = 1.5

# Above this many times the inverse of the shortest lag between samples, the
# sampling weight is replaced by its mean. The spectra change by under 2% over one
# period of the weight there.
WEIGHT_MEAN_FROM = 100


class NoiseError(ValueError):
    pass


# Rawfiles

def raw_table(path, complex_values=False):
    """Names and values of an ASCII rawfile; complex values come as 're,im'."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path}: not an ASCII rawfile") from None
    if ("Flags: complex" in lines) != complex_values:
        raise NoiseError(f"{path}: {'real' if complex_values else 'complex'} values")
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise NoiseError(f"{path}: {len(fields)} values for {points} points of {count} vectors")
    # every point begins with its index
    values = [field for index, field in enumerate(fields) if index % (count + 1)]
    try:
        if complex_values:
            pairs = np.array([field.split(",") for field in values], dtype=float)
            table = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(points, count)
        else:
            table = np.array(values, dtype=float).reshape(points, count)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)) or names[0] != "frequency":
        raise NoiseError(f"{path}: garbled values")
    return names, table


def load_raw(path):
    """Frequency and the list of (name, density in V/sqrt(Hz)) of a noise rawfile.
    Names repeat in ngspice's noise plots, so they stay a list."""
    names, table = raw_table(path)
    return table[:, 0], list(zip(names[1:], table[:, 1:].T))


def load_transfer(path):
    """Frequency and the complex transfer to each node of an AC rawfile."""
    names, table = raw_table(path, complex_values=True)
    freq = table[:, 0].real
    return freq, {name: values for name, values in zip(names[1:], table[:, 1:].T)}


# Grouping

def total_psd(vectors):
    return next(values for name, values in vectors if name == "onoise_spectrum") ** 2


def generators(vectors):
    """Device vectors: every onoise vector but the output spectrum."""
    return [(name, values) for name, values in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]


def group_psd(vectors, key):
    """Sum of the device totals whose instance path contains `key`. A device
    total is a vector that no other vector of the group extends by '_'."""
    group = [(name, values) for name, values in generators(vectors) if key in name]
    names = [name for name, _ in group]
    totals = [values for name, values in group
              if not any(other != name and name.startswith(other + "_") for other in names)]
    if not totals:
        raise NoiseError(f"no noise generators under {key}")
    return np.sum(np.square(totals), axis=0)


def flicker_psd(vectors, key):
    flicker = [values for name, values in vectors if key in name and name.endswith("_flicker")]
    if not flicker:
        raise NoiseError(f"no flicker generators under {key}")
    return np.sum(np.square(flicker), axis=0)


def check_sum(freq, vectors):
    """Device totals must add up to the output spectrum, or the grouping is wrong."""
    everything = np.trapezoid(group_psd(vectors, ""), freq)
    total = np.trapezoid(total_psd(vectors), freq)
    if abs(everything - total) > 0.01 * total:
        raise NoiseError(f"device noise adds up to {everything / total:.3f} of the output spectrum")


def kinds(freq, vectors):
    """Each generator leaf (a vector that no other extends by '_') as flicker, as
    integrating (a current into a floating node, falling as 1/f^2 over the first
    decade) or as white. Returns (name, kind, psd) for every leaf."""
    names = [name for name, _ in generators(vectors)]
    decade = np.searchsorted(freq, 10 * freq[0])
    if decade >= len(freq):
        raise NoiseError("the spectrum spans less than a decade")
    found = []
    for name, values in generators(vectors):
        if any(other != name and other.startswith(name + "_") for other in names):
            continue
        psd = values**2
        if name.endswith(FLICKER_ENDINGS):
            kind = "flicker"
        elif psd[0] > 0 and psd[decade] < psd[0] * (freq[0] / freq[decade]) ** 1.5:
            kind = "integrating"
        else:
            kind = "white"
        found.append((name, kind, psd))
    leaves = np.trapezoid(np.sum([psd for *_, psd in found], axis=0), freq)
    total = np.trapezoid(total_psd(vectors), freq)
    if abs(leaves - total) > 0.01 * total:
        raise NoiseError(f"noise generators add up to {leaves / total:.3f} of the output spectrum")
    return found


def split(freq, vectors, groups):
    """PSD of each group by kind. `groups` maps a name to the keys of its
    instance paths, and the longest key that a leaf contains picks its group. The
    group whose keys are None takes every leaf that no key matches."""
    result = {name: {kind: np.zeros_like(freq) for kind in ("white", "flicker", "integrating")} for name in groups}
    matched = {name: False for name in groups if groups[name]}
    rest = next(name for name, keys in groups.items() if keys is None)
    for leaf, kind, psd in kinds(freq, vectors):
        matches = [(len(key), name) for name, keys in groups.items() if keys for key in keys if key in leaf]
        longest = max((length for length, _ in matches), default=0)
        owners = {name for length, name in matches if length == longest}
        if len(owners) > 1:
            raise NoiseError(f"{leaf} is in groups {sorted(owners)}")
        owner = owners.pop() if owners else rest
        matched[owner] = True
        result[owner][kind] = result[owner][kind] + psd
    missing = [name for name, seen in matched.items() if not seen]
    if missing:
        raise NoiseError(f"no noise generators in {missing}")
    return result


# Weighting

def resample(freq, psd, grid):
    floor = 1e-60
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, floor))))


def cds_rms(freq, psd, interval):
    """CDS-weighted RMS on a uniform grid fine enough for the weight."""
    grid = np.arange(freq[0], freq[-1], 1 / (40 * interval))
    return measure.cds_noise_rms(grid, resample(freq, psd, grid), interval)


def weight_grids(freq, instants):
    """A uniform grid fine enough for the weight of these instants, and a
    logarithmic one from where the weight is taken at its mean."""
    lags = np.diff(np.unique(instants))
    if len(lags) == 0:
        raise NoiseError("one instant is no weighting")
    span, shortest = lags.sum(), lags.min()
    split_at = min(freq[-1], WEIGHT_MEAN_FROM / shortest)
    fine = np.arange(freq[0], split_at, 1 / (40 * span))
    coarse = np.geomspace(split_at, freq[-1], 2000) if split_at < freq[-1] else np.array([])
    return fine, coarse


def sampled_rms(freq, psd, reset_s, signal_s):
    """RMS of a spectrum sampled at the reset and signal instants of a Fowler CDS."""
    instants, weights = measure.fowler_weights(reset_s, signal_s)
    fine, coarse = weight_grids(freq, instants)
    variance = measure.fowler_noise_rms(fine, resample(freq, psd, fine), reset_s, signal_s) ** 2
    if len(coarse):
        variance += np.sum(weights**2) * np.trapezoid(resample(freq, psd, coarse), coarse)
    return float(np.sqrt(variance))


def frozen_rms(freq, psd):
    """RMS of a spectrum frozen on a capacitor when its switch opens."""
    grid = np.geomspace(freq[0], freq[-1], 4000)
    return float(np.sqrt(np.trapezoid(resample(freq, psd, grid), grid)))


def transfer_on(freq, transfer, grid):
    """Complex transfer on a new grid: magnitude log-log, phase linear in log f."""
    magnitude = resample(freq, np.abs(transfer), grid)
    phase = np.interp(np.log(grid), np.log(freq), np.unwrap(np.angle(transfer)))
    return magnitude * np.exp(1j * phase)


def supply_sensitivity(freq, paths, shape=None):
    """e- rms per unit of spectral density of one source that reaches the CDS by
    several paths at once. Each path is (transfer in e- per unit, reset instants,
    signal instants). The paths add coherently, as one source drives them all.
    `shape` is the density against frequency, relative to its value; white by default."""
    instants = np.concatenate([np.concatenate([reset, signal]) for _, reset, signal in paths])
    fine, coarse = weight_grids(freq, instants)
    total = np.zeros_like(fine, dtype=complex)
    for transfer, reset, signal in paths:
        total += transfer_on(freq, transfer, fine) * measure.sampling_sum(fine, *measure.fowler_weights(reset, signal))
    density = np.ones_like(fine) if shape is None else shape(fine)
    variance = np.trapezoid(np.abs(total) ** 2 * density, fine)
    if len(coarse):
        # the paths' instants differ, so their cross terms average out here
        if len(np.unique(instants)) != len(instants):
            raise NoiseError("two paths share an instant")
        density = np.ones_like(coarse) if shape is None else shape(coarse)
        for transfer, reset, signal in paths:
            mean = np.sum(measure.fowler_weights(reset, signal)[1] ** 2)
            variance += mean * np.trapezoid(np.abs(transfer_on(freq, transfer, coarse)) ** 2 * density, coarse)
    return float(np.sqrt(variance))


# Netlist

def tile_devices(netlist):
    """Lines of the pixel_tile subcircuit, lower case and split."""
    lines = Path(netlist).read_text().lower().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "pixel_tile"])
    except StopIteration:
        raise NoiseError(f"{netlist}: no pixel_tile subcircuit") from None
    devices = []
    for line in lines[start + 1:]:
        fields = line.split()
        if fields[:1] == [".ends"]:
            break
        devices.append(fields)
    return devices


def one_key(netlist, found, what):
    if len(found) != 1:
        raise NoiseError(f"{netlist}: {len(found)} {what} on int11 of pixel_tile")
    return found[0]


def follower_key(netlist):
    """Instance path of pixel (1,1)'s follower in the sampling tile. The extracted
    tile renumbers its devices, so the follower is found as the NMOS whose gate is
    the pixel's integration node."""
    found = []
    for fields in tile_devices(netlist):
        if len(fields) > 5 and fields[0].startswith("x") and fields[5] == "sg13_hv_nmos" and fields[2] == "int11":
            found.append(f".{SAMPLE_TILE}.{fields[0]}.")
        if fields[:1] == ["xp11"] and fields[-1] == "tile_pixel":
            found.append(f".{SAMPLE_TILE}.xp11.xfollow.")
    return one_key(netlist, found, "followers")


def reset_key(netlist):
    """Instance path of pixel (1,1)'s reset PMOS: the one whose channel joins
    int11 to vrst."""
    found = []
    for fields in tile_devices(netlist):
        if len(fields) > 5 and fields[0].startswith("x") and fields[5] == "sg13_hv_pmos" \
                and {fields[1], fields[3]} == {"int11", "vrst"}:
            found.append(f".{SAMPLE_TILE}.{fields[0]}.")
        if fields[:1] == ["xp11"] and fields[-1] == "tile_pixel":
            found.append(f".{SAMPLE_TILE}.xp11.xreset.")
    return one_key(netlist, found, "reset devices")


def deck_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseError(f"the deck printed no {missing}")
    return figures


# Estimate

class Bench:
    """Spectra of one noise run, grouped by device and kind, in V^2/Hz at the
    reset hold (sampling) and at the pad (read)."""

    def __init__(self, run, start, figures, follower_at, reset_at, reset_residual_e):
        self.freq, sample = load_raw(run / f"noise_sample_{start}.raw")
        self.read_freq, read = load_raw(run / f"noise_read_{start}.raw")
        precharge_freq, precharge = load_raw(run / "noise_precharge.raw")
        for spectrum_freq, vectors in ((self.freq, sample), (self.read_freq, read), (precharge_freq, precharge)):
            check_sum(spectrum_freq, vectors)

        # gains from node charge to the hold and to the output
        self.hold_v_per_e = measure.ELECTRON * figures["sample_gain"] / (figures["c0_ff"] * 1e-15)
        self.share = (figures["read_cap_pf"] - figures["bus_cap_pf"]) / figures["read_cap_pf"]
        self.out_v_per_e = self.hold_v_per_e * self.share * figures["buffer_gain"]
        self.buffer_gain = figures["buffer_gain"]

        # sampling configuration at the reset hold
        # The holds are everything else sampled there. Switches are the rest:
        # row select, the shr switch, the range switch and the other pixels.
        follower = group_psd(sample, follower_at)
        flicker = flicker_psd(sample, follower_at)
        self.sample = {"follower_thermal": follower - flicker, "follower_flicker": flicker}
        self.sample_kinds = split(self.freq, sample, {
            "follower": [follower_at], "load": [".xsample_load."], "bias": [".xbias."],
            "dark": [".xsample_detector."], "reset": [reset_at], "switches": None})
        for name in ("load", "bias", "dark", "reset", "switches"):
            self.sample[f"holds_{name}"] = sum(self.sample_kinds[name].values())

        # read configuration at the pad
        self.read_kinds = split(self.read_freq, read, {
            "buffer_input": [BUFFER], "buffer_output": list(BUFFER_OUTPUT), "vbp": [".xbias."],
            "package": ["rread_package"], "switch": None})
        self.read = {name: sum(self.read_kinds[group].values()) for name, group in (
            ("buffer_input", "buffer_input"), ("buffer_output", "buffer_output"), ("select_switch", "switch"),
            ("select_vbp", "vbp"), ("select_package", "package"))}

        # the bus precharge frozen before each read, at the pad
        self.precharge_v = frozen_rms(precharge_freq, total_psd(precharge)) * (1 - self.share) * self.buffer_gain

        # The reset's kT/C that the reset hold misses against the signal hold. The capture
        # run times the first reset sample alone, and its share is kept for Fowler rows too.
        self.reset_residual_e = reset_residual_e

    def parts(self, weigh_hold, weigh_read, reads):
        """Every part in e- rms, given the weighting of the hold and of the read
        spectra and the samples in a group. The precharge is a new kT/C at each read."""
        parts = {name: weigh_hold(self.freq, psd) / self.hold_v_per_e for name, psd in self.sample.items()}
        parts |= {name: weigh_read(self.read_freq, psd) / self.out_v_per_e for name, psd in self.read.items()}
        parts["select_precharge"] = np.sqrt(2 / reads) * self.precharge_v / self.out_v_per_e
        parts["reset"] = self.reset_residual_e
        return parts

    def kinds_e(self, weigh_hold, weigh_read):
        """The white, flicker and integrating parts of each share, in e- rms."""
        sides = (("follower", self.sample_kinds, ["follower"], weigh_hold, self.freq, self.hold_v_per_e),
                 ("holds", self.sample_kinds, ["load", "bias", "dark", "reset", "switches"], weigh_hold,
                  self.freq, self.hold_v_per_e),
                 ("select", self.read_kinds, ["vbp", "package", "switch"], weigh_read, self.read_freq,
                  self.out_v_per_e),
                 ("buffer", self.read_kinds, ["buffer_input", "buffer_output"], weigh_read, self.read_freq,
                  self.out_v_per_e))
        result = {}
        for share, table, names, weigh, freq, v_per_e in sides:
            for kind in ("white", "flicker", "integrating"):
                psd = sum(table[name][kind] for name in names)
                result[f"{share}_{kind}_e"] = weigh(freq, psd) / v_per_e if np.any(psd > 0) else 0.0
            # flicker density at 1 Hz from the first decade
            flicker = sum(table[name]["flicker"] for name in names)
            low = freq <= 10 * freq[0]
            result[f"{share}_flicker_1hz_e2"] = float(np.mean(flicker[low] * freq[low])) / v_per_e**2
        return result


def shares(parts):
    """The six shares and the total from the parts, in e- rms."""
    def quadrature(prefix):
        return float(np.sqrt(sum(value**2 for name, value in parts.items() if name.startswith(prefix))))

    result = {"follower_thermal": parts["follower_thermal"], "follower_flicker": parts["follower_flicker"],
              "holds": quadrature("holds_"), "select": quadrature("select_"), "buffer": quadrature("buffer_"),
              "reset": parts["reset"]}
    return float(np.sqrt(sum(value**2 for value in result.values()))), result


def plain_weights(timing):
    def hold(freq, psd):
        return cds_rms(freq, psd, timing.cds_interval_s)

    def read(freq, psd):
        return cds_rms(freq, psd, timing.read_interval_s)

    return hold, read


def fowler_weights(instants):
    def hold(freq, psd):
        return sampled_rms(freq, psd, instants.reset_holds, instants.signal_holds)

    def read(freq, psd):
        return sampled_rms(freq, psd, instants.reset_reads, instants.signal_reads)

    return hold, read


def supply_paths(bench, transfer, instants):
    """Paths of one source to the CDS in e- per unit: the reset hold in the
    sampling configuration, the pad in the read configuration, and the bus at
    each precharge, of which 1 - share reaches the pad."""
    return [(transfer["v(xsample_cds.hr)"] / bench.hold_v_per_e, instants.reset_holds, instants.signal_holds),
            (transfer["v(read_pad)"] / bench.out_v_per_e, instants.reset_reads, instants.signal_reads),
            (transfer["v(precharge_bus)"] * (1 - bench.share) * bench.buffer_gain / bench.out_v_per_e,
             instants.reset_precharges, instants.signal_precharges)]


def report_fowler(bench, timing):
    """Fowler-N figures, each with its shares and parts, and the instants used.
    Returns the instants and total of each N."""
    print("# Fowler rows from the sequencer's trace with reads = 1 to 3")
    results = {}
    for reads in FOWLER_READS:
        instants = row_instants(row_timing(reads=reads.bit_length() - 1))
        name = f"fowler{reads}"
        for label, group in (("reset holds", instants.reset_holds), ("signal holds", instants.signal_holds),
                             ("reset reads", instants.reset_reads), ("signal reads", instants.signal_reads)):
            print(f"# {name} {label} (us): {' '.join(f'{1e6 * value:g}' for value in group)}")
        report.figure(f"{name}_hold_spacing_us", instants.spacing_us(instants.reset_holds, instants.signal_holds))
        report.figure(f"{name}_read_spacing_us", instants.spacing_us(instants.reset_reads, instants.signal_reads))
        parts = bench.parts(*fowler_weights(instants), reads)
        total, result = shares(parts)
        report.figure(f"read_noise_{name}_e", total)
        for share, value in result.items():
            report.figure(f"{name}_{share}_e", value)
        for part, value in parts.items():
            if part not in result:
                report.figure(f"{name}_{part}_e", value)
        results[reads] = (instants, total)
    return results


def report_model(bench, timing, plain, fowler):
    """Kinds of each share for the model, and the model's Fowler figures from
    them against the bench's."""
    kinds = bench.kinds_e(*plain_weights(timing))
    for name, value in kinds.items():
        report.figure(name, value)
    parts = noise_model.parts_from_figures(kinds | {"select_precharge_e": plain["select_precharge"],
                                                     "noise_reset_e": plain["reset"]})
    one = noise_model.SideInstants.of(row_instants(timing))
    for reads, (instants, bench_total) in fowler.items():
        model_total = noise_model.read_noise_at(parts, one, noise_model.SideInstants.of(instants))
        report.figure(f"model_fowler{reads}_e", model_total)
        report.figure(f"model_fowler{reads}_agreement_pct", 100 * (model_total - bench_total) / bench_total)


def report_supplies(run, bench, timing, fowler):
    """Read noise per unit of white density on iref (pA/sqrt(Hz)) and on vpre
    (nV/sqrt(Hz)), per unit of 1/f density given at 1 kHz, and the white density
    each may carry."""
    print(f"# iref and vpre together within {SUPPLY_SHARE_E} e-, split equally in power")
    sources = (("iref", load_transfer(run / "transfer_iref.raw"), 1e-12, "pa"),
               ("vpre", load_transfer(run / "transfer_vpre.raw"), 1e-9, "nv"))
    cases = (("plain", row_instants(timing)), *((f"fowler{reads}", instants) for reads, (instants, _) in fowler.items()))
    for source, (freq, transfer), unit, unit_name in sources:
        allowed = []
        for case, instants in cases:
            paths = supply_paths(bench, transfer, instants)
            white = unit * supply_sensitivity(freq, paths)
            report.figure(f"{source}_{case}_e_per_{unit_name}", white)
            report.figure(f"{source}_{case}_flicker_1khz_e_per_{unit_name}",
                          unit * supply_sensitivity(freq, paths, lambda grid: 1e3 / grid))
            allowed.append(SUPPLY_SHARE_E / np.sqrt(2) / white)
            report.figure(f"{source}_{case}_allowed_{unit_name}", allowed[-1])
        report.figure(f"{source}_allowed_{unit_name}", min(allowed))


def estimate(run, log, netlist, temp_c, capture):
    """Every figure of the noise bench from the deck's log and spectra in `run` and
    the capture run at the same corner."""
    figures = deck_figures(log)

    # rppd must make its thermal noise, or the buffer share reads low
    temp_k = temp_c + 273.15
    rppd_ratio = figures["rppd_psd"] / (4 * measure.BOLTZMANN * temp_k * figures["rppd_ohm"])
    if not 0.95 < rppd_ratio < 1.05:
        raise NoiseError(f"rppd noise is {rppd_ratio:.3f} of 4kTR")

    follower_at, reset_at = follower_key(netlist), reset_key(netlist)
    timing = row_timing()
    reset_residual_e = capture.residual_e(temp_c)
    bench = Bench(run, "10hz", figures, follower_at, reset_at, reset_residual_e)
    high_start = Bench(run, "100hz", figures, follower_at, reset_at, reset_residual_e)

    # An estimate: ngspice has no periodic noise analysis, so the sampled circuit is
    # solved as its sampling and read configurations, each weighted by the sampling
    # instants of the CDS.
    print("# read_noise_e and the Fowler figures are estimates from .noise plus sampled kT/C")
    plain = bench.parts(*plain_weights(timing), 1)
    total, result = shares(plain)
    high_start_total, _ = shares(high_start.parts(*plain_weights(timing), 1))
    report.figure("read_noise_e", total)
    for name, value in result.items():
        report.figure(f"noise_{name}_e", value)
    for name, value in plain.items():
        if name not in result:
            report.figure(f"{name}_e", value)
    report.figure("noise_low_start_check_pct", 100 * abs(high_start_total - total) / total)
    report.figure("chain_gain_uv_e", bench.out_v_per_e * 1e6)
    report.figure("rppd_noise_ratio", rppd_ratio)
    report.figure("node_pedestal_mv", figures["node_pedestal_mv"])
    report.figure("reset_capture_ratio", capture.ratio)
    report.figure("reset_residual_share_pct", 100 * capture.residual_share)
    report.figure("node_release_ff", 1e15 * capture.node_f)
    report.figure("reset_ktc_e", capture.ktc_e(temp_c))
    report.figure("node_leak_fa", figures["node_leak_fa"])
    report.figure("cds_interval_us", 1e6 * timing.cds_interval_s)
    report.figure("read_interval_us", 1e6 * timing.read_interval_s)

    # the sampled weighting at one sample a group must give the plain figure
    one_total, _ = shares(bench.parts(*fowler_weights(row_instants(timing)), 1))
    report.figure("fowler1_check_pct", 100 * abs(one_total - total) / total)
    if abs(one_total - total) > 0.01 * total:
        raise NoiseError(f"the sampled weighting gives {one_total:.3f} e- at one sample a group, CDS {total:.3f} e-")

    fowler = report_fowler(bench, timing)
    report_model(bench, timing, plain, fowler)
    report_supplies(run, bench, timing, fowler)
