#!/usr/bin/env python3
# Noise figure estimate with harmonic folding

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves
import window
from waves import MeasureError, progress

BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0
GENERATOR_OHM = 50.0
RESISTOR_TOLERANCE = 0.05
STEP = 0.01e-12

# device groups by their top instance in benches/noise.sp, the rest on the RF side
INSTANCES = {"rrf": "generator", "xrfbalun": "balun", "xbias": "bias", "rreference": "bias",
             "xcore": "switch", "xfollowp": "hold", "xfollowm": "hold", "xholdp": "hold", "xholdm": "hold"}
TERMINATIONS = ("xrtp", "xrtm")


@dataclass
class Raw:
    path: Path
    names: list
    values: np.ndarray

    def column(self, name):
        matches = [index for index, candidate in enumerate(self.names) if candidate == name]
        if len(matches) != 1:
            raise MeasureError(f"{self.path}: expected one vector '{name}', found {len(matches)}")
        return self.values[:, matches[0]]


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise MeasureError(f"{path}: no 'Values:' section, not an ASCII raw file")

    # parse header
    lines = header.split("\n")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)\s*$", header, re.MULTILINE)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.MULTILINE)[1])
        first = lines.index("Variables:") + 1
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    names = []
    for line in lines[first:first + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[2])
    if len(names) != count or count < 2 or points < 1:
        raise MeasureError(f"{path}: {len(names)} of {count} variables, {points} points")

    # parse values, each point an index followed by one token per variable
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} value tokens, expected {points * (count + 1)}")
    table = np.empty((points, count), dtype=complex)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is labelled '{row[0]}'")
        try:
            table[point] = [complex(*map(float, token.split(","))) for token in row[1:]]
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: point {point} holds a value that is not a number") from None
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: a value is not finite")
    flags = re.search(r"^Flags:(.*)$", header, re.MULTILINE)
    if flags is None:
        raise MeasureError(f"{path}: header lacks its flags")
    if "complex" not in flags[1]:
        table = table.real
    return Raw(path, names, table)


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError:
        raise MeasureError(f"{path}: a .param value is not a number") from None


def need(params, name, path):
    if name not in params:
        raise MeasureError(f"{path}: no '.param {name} = value' line")
    return params[name]


def group_of(device):
    parts = device.split(".")
    top = parts[0] if len(parts) == 1 else parts[1]
    if top == "xbias" and len(parts) > 2 and parts[2] in TERMINATIONS:
        return "termination"
    return INSTANCES.get(top, "other")


def device_totals(names):
    # ngspice lists each device's total, then its parts under the total's name plus a suffix
    devices = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = []
    for name in sorted(devices):
        cuts = [match.start() for match in re.finditer(r"[_ ]", name)]
        if not any(name[:cut] in devices for cut in cuts):
            totals.append(name)
    return totals


def grouped(raw):
    frequency = raw.column("frequency").real
    total = raw.column("onoise_spectrum").real
    groups = {}
    for name in device_totals(raw.names):
        group = group_of(name[len("onoise_"):])
        groups[group] = groups.get(group, 0) + raw.column(name).real

    # the device shares must add up to the total
    summed = sum(groups.values())
    if not np.allclose(summed, total, rtol=0.01, atol=0):
        worst = int(np.argmax(np.abs(summed - total)))
        raise MeasureError(f"{raw.path}: device shares add up to {summed[worst]:.4g} against the total "
                           f"{total[worst]:.4g} at {frequency[worst]:.6g} Hz")
    return frequency, {name: np.asarray(values, dtype=float) for name, values in groups.items()}


@dataclass
class Bands:
    harmonic: np.ndarray
    frequency: np.ndarray
    upper: np.ndarray

    @property
    def signal(self):
        return int(np.nonzero(self.upper & (self.harmonic == 3))[0][0])


def make_bands(lo_freq, if_freq, harmonics):
    upper = np.arange(0, harmonics + 1)
    lower = np.arange(1, harmonics + 1)
    return Bands(np.concatenate((upper, lower)),
                 np.concatenate((upper * lo_freq + if_freq, lower * lo_freq - if_freq)),
                 np.concatenate((np.ones(upper.size, bool), np.zeros(lower.size, bool))))


def check_frequencies(path, found, expected):
    if found.size != expected.size or not np.allclose(found, expected, rtol=1e-6, atol=1.0):
        raise MeasureError(f"{path}: {found.size} frequencies that are not the {expected.size} "
                           f"bands m fLO +/- fIF of the arguments")


# Estimate model
#
# ngspice has no periodic noise analysis and its devices are silent in transient, so
# the figure is an estimate built from a .noise run of the window-open state, on
# these assumptions:
#  1. During a window the hold nodes take the short-circuit current of the window-open
#     state scaled by the instantaneous conductance, a(t) = g(t)/g(open). This holds
#     while the switch resistance dominates the source impedance.
#  2. The series pair conducts like two resistors in series, each proportional to its
#     gate's overdrive above the replica turn-on level von (rectangle option: a = 1
#     over the window width W).
#  3. Each hold node moves by a few % per window, so it integrates the charge of every
#     window, and the IF hold voltage is the charge flow over the hold admittance.
#  4. The P window samples the RF side with a plus sign and the M window, half a period
#     later through the crossed paths, with a minus sign. RF-side noise at
#     m fLO +/- fIF therefore folds only for odd m. The hold nodes discharge with the
#     same sign in both windows, so noise on the hold nodes folds only for even m.
#  5. Switch channel noise is white in time with power 4kTg(t), so its amplitude
#     follows sqrt(a(t)). The P and M switches are separate devices, so they fold
#     at every m and add in power.
#  6. Noise that the follower's input pair kicks back into the hold nodes is hold-side
#     noise. Between windows it sees the closed hold admittance, and during a window
#     it drives the open conductance like the hold voltage itself (the even bands).
#     At the IF it is part of the follower's own noise, which is taken with each hold
#     loaded by the windows' average conductance, because the kickback and the
#     follower's output noise come from the same devices and are correlated.
#  7. The generator and the bench balun are the source, at 290 K. Every other device
#     stays at the circuit temperature.
#  8. The gate buses are held by ideal sources, so the noise of the last drivers and
#     of the gate bias resistors is left out, as is the servo input on the hold nodes.
#     The M window is taken as the mirror image of the P window.


class ShapeAperture:
    """Conduction a(t) of the series pair over one LO period, one row per window."""

    name = "conduction shape"

    def __init__(self, offsets, shapes):
        self.offsets = offsets
        self.shapes = shapes
        self.conduction_s = float(np.mean(np.trapezoid(shapes, offsets, axis=1)))
        self.square_s = float(np.mean(np.trapezoid(shapes ** 2, offsets, axis=1)))
        self.peak = float(shapes.max())
        conducting = offsets[(shapes > 0).any(axis=0)]
        self.span_s = float(conducting[-1] - conducting[0]) if conducting.size else 0.0

    def _power(self, shapes, frequency):
        phase = np.exp(-2j * np.pi * np.outer(frequency, self.offsets))
        transforms = np.trapezoid(shapes[:, None, :] * phase[None, :, :], self.offsets, axis=2)
        return np.mean(np.abs(transforms) ** 2, axis=0)

    def power(self, frequency):
        return self._power(self.shapes, np.asarray(frequency, dtype=float))

    def switch_power(self, frequency):
        return self._power(np.sqrt(self.shapes), np.asarray(frequency, dtype=float))


class RectangleAperture:
    name = "rectangle"

    def __init__(self, width):
        self.conduction_s = self.square_s = self.span_s = width
        self.peak = 1.0
        self.width = width

    def power(self, frequency):
        return (self.width * np.sinc(np.asarray(frequency, dtype=float) * self.width)) ** 2

    switch_power = power


def conduction_shape(record, gates, von, tops, lo_period, periods):
    time = record["time"]
    first = waves.trace(record, gates[0])
    second = waves.trace(record, gates[1])
    start, stop = window.last_periods(record, lo_period, periods)

    # series pair of overdrive-proportional conductances, 1 at the forced levels
    def series(one, two):
        one = np.clip(one - von, 0, None)
        two = np.clip(two - von, 0, None)
        total = one + two
        return np.divide(one * two, total, out=np.zeros_like(total), where=total > 0)

    if min(tops) <= von:
        raise MeasureError(f"forced gate levels {tops} do not exceed the turn-on level {von:.4g} V")
    full = float(series(np.array(tops[0]), np.array(tops[1])))

    # one period around each window that lies wholly inside the span
    intervals = [(begin, end) for begin, end in
                 window.on_intervals(time, np.minimum(first, second), von, start, stop)
                 if begin > start and end < stop]
    if not intervals:
        raise MeasureError(f"{record.path}: no conduction window inside the last {periods} LO periods")
    longest = max(end - begin for begin, end in intervals)
    offsets = np.arange(-lo_period / 2, lo_period / 2 + STEP / 2, STEP)
    shapes = []
    for begin, end in intervals:
        centre = (begin + end) / 2
        if end - begin < longest / 2 or centre - lo_period / 2 < time[0] or centre + lo_period / 2 > time[-1]:
            continue
        grid = centre + offsets
        shapes.append(series(np.interp(grid, time, first), np.interp(grid, time, second)) / full)
    if not shapes:
        raise MeasureError(f"{record.path}: no whole LO period around a conduction window")
    return ShapeAperture(offsets, np.array(shapes))


@dataclass
class Fold:
    terms: dict
    signal: float
    remainder: float

    @property
    def factor(self):
        return 1 + (sum(self.terms.values()) + self.remainder) / self.signal

    @property
    def figure_db(self):
        return 10 * math.log10(self.factor)


def fold(bands, spectra, aperture, lo_period, source_scale=1.0, hold_gain=None, follower=0.0):
    """Charge-flow noise into the hold nodes at the IF, in A^2/Hz, split into terms."""
    if not 0 < aperture.span_s < lo_period / 2:
        raise MeasureError(f"conduction spans {aperture.span_s * 1e12:.4g} ps, not within half an LO period")
    odd = bands.harmonic % 2 == 1
    even = (bands.harmonic % 2 == 0) & (bands.harmonic > 0)
    direct = bands.harmonic == 0
    zero = np.zeros(bands.frequency.size)
    hold_gain = np.ones(bands.frequency.size) if hold_gain is None else hold_gain
    power = aperture.power(bands.frequency)
    switch_power = aperture.switch_power(bands.frequency)

    # band weights: alternating windows, separate switches, hold discharge
    rf_weight = np.where(odd, (2 / lo_period) ** 2 * power, 0.0)
    switch_weight = 2 * switch_power / lo_period ** 2
    hold_weight = np.where(even, (2 / lo_period) ** 2 * power * hold_gain, 0.0)

    def spectrum(name):
        return spectra.get(name, zero)

    source = (spectrum("generator") + spectrum("balun")) * source_scale
    signal = float(rf_weight[bands.signal] * source[bands.signal])
    if not signal > 0:
        raise MeasureError("the source puts no noise into the signal band, so there is no figure")
    terms = {
        "source_other": float(np.sum(rf_weight * source)) - signal,
        "termination": float(np.sum(rf_weight * spectrum("termination"))),
        "bias": float(np.sum(rf_weight * spectrum("bias"))),
        "other": float(np.sum(rf_weight * spectrum("other"))),
        "switch": float(np.sum(switch_weight * spectrum("switch"))),
        "hold": float(np.sum(hold_weight * spectrum("hold"))),
        "follower": float(follower),
    }

    # Beyond the last harmonic each group is held at its top-band level, and the
    # aperture's unsummed share comes from Parseval, because the window is shorter
    # than half a period: sum over all m = T int a^2, over odd or even m = T/2 int a^2.
    top = bands.harmonic == bands.harmonic.max()

    def last(values):
        return float(np.mean(values[top]))

    rf_left = max(0.0, lo_period / 2 * aperture.square_s - float(np.sum(np.where(odd, power, 0))))
    switch_left = max(0.0, lo_period * aperture.conduction_s - float(np.sum(switch_power)))
    hold_left = max(0.0, lo_period / 2 * aperture.square_s - float(np.sum(np.where(even | direct, power, 0))))
    rf_top = last(source) + sum(last(spectrum(name)) for name in ("termination", "bias", "other"))
    remainder = ((2 / lo_period) ** 2 * (rf_left * rf_top + hold_left * last(spectrum("hold") * hold_gain))
                 + 2 / lo_period ** 2 * switch_left * last(spectrum("switch")))
    return Fold(terms, signal, remainder)


def resistor_ratio(folder, name, kelvin):
    raw = read_raw(folder / f"noise_{name}.raw")
    ohm = window.read_level(folder / "noise_hold.txt", f"{name}_ohm")
    ratio = float(raw.column("onoise_spectrum").real[0]) / (4 * BOLTZMANN * kelvin * ohm)
    progress(f"{name}: {ratio:.4f} of 4kTR at {ohm:.5g} ohm")
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise MeasureError(f"{name} makes {ratio:.3g} of its thermal noise in .noise, so no noise "
                           f"figure from this run can be trusted")
    return ratio


def band_spectra(folder, bands):
    upper, upper_groups = grouped(read_raw(folder / "noise_upper.raw"))
    lower, lower_groups = grouped(read_raw(folder / "noise_lower.raw"))
    check_frequencies(folder / "noise_upper.raw", upper, bands.frequency[bands.upper])
    check_frequencies(folder / "noise_lower.raw", lower, bands.frequency[~bands.upper])
    spectra = {}
    for name in set(upper_groups) | set(lower_groups):
        spectra[name] = np.concatenate((upper_groups.get(name, np.zeros(upper.size)),
                                        lower_groups.get(name, np.zeros(lower.size))))
    return spectra


def hold_admittance(folder, bands):
    parts = []
    for side, mask in (("upper", bands.upper), ("lower", ~bands.upper)):
        raw = read_raw(folder / f"hold_{side}.raw")
        check_frequencies(raw.path, raw.column("frequency").real, bands.frequency[mask])
        names = [name for name in raw.names if name != "frequency"]
        if len(names) != 1 or raw.values.dtype != complex:
            raise MeasureError(f"{raw.path}: expected one complex admittance vector")
        parts.append(raw.column(names[0]))
    admittance = np.concatenate(parts)
    if not (admittance.imag > 0).all():
        raise MeasureError("the closed hold admittance is not capacitive in every band")
    return admittance


def read_load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: rows are not pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasureError(f"{path}: expected at least two rows of conductance and noise")
    if not (np.isfinite(table).all() and (table > 0).all() and (np.diff(table[:, 0]) > 0).all()):
        raise MeasureError(f"{path}: conductances must rise and every value must be positive")
    return table[:, 0], table[:, 1]


def loaded_noise(load, siemens):
    conductance, noise = load
    if not conductance[0] <= siemens <= conductance[-1]:
        raise MeasureError(f"average window conductance {siemens * 1e6:.4g} uS is outside the follower "
                           f"load grid of {conductance[0] * 1e6:.4g} to {conductance[-1] * 1e6:.4g} uS")
    return float(np.exp(np.interp(math.log(siemens), np.log(conductance), np.log(noise))))


def estimate(bands, aperture, lo_period, kelvin, open_siemens, admittance, follower_load,
             follower_gain, spectra, balun_loss_db):
    # hold: average window conductance beside the closed hold admittance at the IF
    average = 2 / lo_period * open_siemens * aperture.conduction_s
    hold_if = average + admittance[0]
    hold_gain = open_siemens ** 2 / np.abs(admittance) ** 2
    follower_input = loaded_noise(follower_load, average) / follower_gain ** 2
    follower = follower_input * abs(hold_if) ** 2
    result = fold(bands, spectra, aperture, lo_period, STANDARD_KELVIN / kelvin, hold_gain, follower)

    # conversion gain of the same model, to set against the conversion bench
    transfer = math.sqrt(spectra["generator"][bands.signal] / (4 * BOLTZMANN * kelvin * GENERATOR_OHM))
    signal = bands.frequency[bands.signal:bands.signal + 1]
    flow = 2 / lo_period * math.sqrt(aperture.power(signal)[0]) * transfer
    available = math.sqrt(100 / (4 * GENERATOR_OHM) * 10 ** (-balun_loss_db / 10))
    gain_db = 20 * math.log10(flow / abs(hold_if) * follower_gain / available)
    return result, average, gain_db, follower_input


def report(label, result):
    shares = ", ".join(f"{name} {value / result.signal:.3g}" for name, value in result.terms.items())
    progress(f"{label}: noise factor {result.factor:.4g} = 1 (source in band) + {shares}, "
             f"remainder {result.remainder / result.signal:.3g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Single-sideband noise figure estimate from window-open .noise and harmonic folding.")
    parser.add_argument("rundir")
    parser.add_argument("--lo-freq", type=float, required=True, metavar="HZ")
    parser.add_argument("--if-freq", type=float, required=True, metavar="HZ")
    parser.add_argument("--harmonics", type=int, required=True)
    parser.add_argument("--temp", type=float, required=True, metavar="CELSIUS")
    parser.add_argument("--balun-loss-db", type=float, required=True)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--gates", nargs=2, default=["xdut.g1p", "xdut.g2p"], metavar=("G1P", "G2P"))
    parser.add_argument("--aperture", choices=["shape", "rectangle"], default="shape")
    args = parser.parse_args(argv)
    if args.harmonics < 3 or args.periods < 2:
        raise MeasureError("--harmonics must reach the third and --periods must be at least 2")
    folder = Path(args.rundir)
    lo_period = 1 / args.lo_freq
    kelvin = args.temp + 273.15

    # kit resistors first, since a silent resistor voids every other number
    figures = {"rppd_noise_ratio": resistor_ratio(folder, "rppd", kelvin),
               "rhigh_noise_ratio": resistor_ratio(folder, "rhigh", kelvin)}

    # window from the LO run
    record = waves.read_wrdata(folder / "window_noise.txt")
    von = window.read_level(folder / "von_noise.txt", "von")
    levels = read_params(folder / "noise_levels.inc")
    tops = [need(levels, name, folder / "noise_levels.inc") for name in ("g1p_top", "g2p_top")]
    width = window.pair_window(record, *args.gates, von, lo_period, args.periods, with_edges=False).main_s
    shape = conduction_shape(record, args.gates, von, tops, lo_period, args.periods)
    progress(f"window {width * 1e12:.2f} ps above von {von:.4f} V, conduction {shape.conduction_s * 1e12:.3f} ps "
             f"at peak {shape.peak:.3f} of the forced levels {tops[0]:.4f} and {tops[1]:.4f} V")

    # window-open noise, hold admittance and follower
    bands = make_bands(args.lo_freq, args.if_freq, args.harmonics)
    spectra = band_spectra(folder, bands)
    if spectra.get("generator") is None:
        raise MeasureError(f"{folder / 'noise_upper.raw'}: no generator contribution (rrf)")
    admittance = hold_admittance(folder, bands)
    open_siemens = window.read_level(folder / "noise_hold.txt", "open_siemens")
    if not open_siemens > 0:
        raise MeasureError(f"open window conductance {open_siemens:.4g} S is not positive")
    follower = read_raw(folder / "noise_follower.raw")
    check_frequencies(follower.path, follower.column("frequency").real[:1], bands.frequency[:1])
    shorted = float(follower.column("inoise_spectrum").real[0])
    follower_gain = math.sqrt(float(follower.column("onoise_spectrum").real[0]) / shorted)
    follower_load = read_load(folder / "noise_follower_load.txt")
    progress(f"{bands.frequency.size} bands to harmonic {args.harmonics}, open window "
             f"{open_siemens * 1e3:.4g} mS, closed hold {admittance[0].imag / (2 * math.pi * args.if_freq) * 1e15:.4g} fF "
             f"at the IF, follower {math.sqrt(shorted) * 1e9:.4g} nV/rtHz with the hold held, gain {follower_gain:.4f}")

    # fold with the chosen aperture and with the other one beside it
    apertures = {"shape": shape, "rectangle": RectangleAperture(width)}
    chosen = apertures.pop(args.aperture)
    other = next(iter(apertures.values()))

    def run(aperture):
        return estimate(bands, aperture, lo_period, kelvin, open_siemens, admittance, follower_load,
                        follower_gain, spectra, args.balun_loss_db)

    result, average, gain_db, follower_input = run(chosen)
    report(chosen.name, result)
    beside = run(other)[0]
    report(other.name, beside)
    progress(f"follower {math.sqrt(follower_input) * 1e9:.4g} nV/rtHz with each hold loaded by "
             f"{average * 1e6:.4g} uS, model conversion gain {gain_db:.2f} dB")
    progress(f"single-sideband noise figure estimate ({chosen.name} aperture): {result.figure_db:.2f} dB, "
             f"with the {other.name} aperture {beside.figure_db:.2f} dB; ngspice has no periodic noise "
             f"analysis, so this is an estimate from the window-open state")

    figures.update({
        "nf_ssb_db": result.figure_db,
        f"nf_ssb_{other.name.split()[0]}_db": beside.figure_db,
        "window_ps": width * 1e12,
        "conduction_ps": chosen.conduction_s * 1e12,
        "harmonics": args.harmonics,
        "gain_estimate_db": gain_db,
        "average_conductance_us": average * 1e6,
        "follower_nv": math.sqrt(follower_input) * 1e9,
        "remainder_factor": result.remainder / result.signal,
    })
    figures.update({f"{name}_factor": value / result.signal for name, value in result.terms.items()})
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
